ctl_comparator kickback into the row-0 capacitance

.param vdiff=0
.param row_capacitance={62 * 7.65f}

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vsetp SETP 0 {vdd/2 + vdiff/2}
Vsetn SETN 0 {vdd/2 - vdiff/2}
* inputs held on the row-0 capacitance from 0.5 ns
Vtrack TRACK 0 PULSE(1 0 0.5n 50p 50p 100n 200n)
Sp SETP INP TRACK 0 track_switch
Sn SETN INN TRACK 0 track_switch
.model track_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15
Cp INP VSS {row_capacitance}
Cn INN VSS {row_capacitance}
Vstrobe STROBE 0 PULSE(0 {vdd} 1n 100p 100p 100n 200n)
Xdut INP INN STROBE OUTP OUTN ONE ZERO VALID VDD VSS ctl_comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let drive = 2m
let sign = 1
foreach sense plus minus
  let vdiff = sign * drive
  alterparam vdiff = $&vdiff
  reset
  tran 10p 10n
  wrdata kickback_{$sense}.txt v(strobe) v(inp) v(inn) v(one) v(zero) v(vdd)
  destroy all
  let sign = -1
end
.endc
