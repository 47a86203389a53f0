ctl_timing output register setup time, by bisection on the arrival of D4 before the register's strobe, and its clock-to-output time

* ZERO0 rises at 10 ns and clocks the register through the DONE path; ONE4 rises at 10 ns + arrival/100 ns.
* Keep arrival a whole number, because alterparam rounds the value it carries to six digits.
.param arrival=0

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 PULSE({vdd} 0 1n 100p 100p 99.9n 200n)
Vzero ZERO0 0 PULSE(0 {vdd} 10n 200p 200p 50n 100n)
Vone ONE4 0 PULSE(0 {vdd} {10n + arrival * 10p} 200p 200p 50n 100n)
Xdut CLK VSS VSS VSS VSS ONE4 VSS VSS VSS VSS ZERO0 RST_B ASSIST_B SAMPLE SAMPLE_B HOLD CLEAR
+ STROBE4 STROBE3 STROBE2 STROBE1 STROBE0 D4 D3 D2 D1 D0 DONE VDD VSS ctl_timing

* rated load on every output of the code and on DONE
Cd4 D4 0 100f
Cd3 D3 0 100f
Cd2 D2 0 100f
Cd1 D1 0 100f
Cd0 D0 0 100f
Cdone DONE 0 100f

* the register holds 0 in D4 before the strobe
.ic v(xdut.xbit4.s)={vdd}

.control
set num_threads=1
set numdgt=8

* arrival in steps of 10 ps after ZERO0, from 2 ns before it to 3 ns after
let early = -200
let late = 300
let arrival = early
let runs = 0
let most_runs = 14
let early_found = 0
let late_found = 0

while runs < most_runs
  alterparam arrival = $&arrival
  reset
  tran 20p 16n
  meas tran strobe WHEN v(xdut.ck)=vdd/2 RISE=1
  meas tran data WHEN v(one4)=vdd/2 RISE=1
  meas tran output WHEN v(d4)=0.9*vdd RISE=1
  let last = length(time) - 1
  let supply = v(vdd)[last]
  let level = v(d4)[last] / supply
  set run = $curplot
  setplot const
  let level = {$run}.level
  let strobe = {$run}.strobe
  let data = {$run}.data
  let output = {$run}.output
  destroy $run
  let runs = runs + 1
  if level > 0.9
    let captured = 1
  else
    let captured = 0
    * an arrival so close to the strobe that D4 is still between its rails when the run ends counts
    * as missed, which can only lengthen the setup time
    if level >= 0.1
      echo run $&runs arrival $&arrival undecided, D4 at $&level of VDD
    end
  end
  echo run $&runs arrival $&arrival captured $&captured

  * both ends first: the early one must capture, the late one must not
  if early_found = 0
    if captured = 0
      echo error: D4 missed ONE4 arriving 2 ns before ZERO0
      quit 1
    end
    let early_found = 1
    let setup_early = strobe - data
    let clock_to_output = output - strobe
    let arrival = late
    continue
  end
  if late_found = 0
    if captured = 1
      echo error: D4 took ONE4 arriving 3 ns after ZERO0
      quit 1
    end
    let late_found = 1
  else
    if captured = 1
      let early = arrival
      let setup_early = strobe - data
    else
      let late = arrival
    end
  end
  if late - early <= 1
    break
  end
  let arrival = floor((early + late) / 2)
end

if late - early > 1
  echo error: the bisection stopped after $&runs runs between $&early and $&late
  quit 1
end
let setup_ns = setup_early * 1e9
let clock_to_output_ns = clock_to_output * 1e9
print setup_ns
print clock_to_output_ns
.endc
