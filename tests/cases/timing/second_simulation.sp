* ctl_adc5 at ss, 125 C, 2.7 V, input 15.5 LSB, written apart from benches/conversion.py to check its t_conv
.lib cornerMOShv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp 125
.include ../../../build/netlist/ctl_adc5.spice
.include ../../../build/netlist/ctl_slice4.spice
.include ../../../build/netlist/ctl_slice3.spice
.include ../../../build/netlist/ctl_slice2.spice
.include ../../../build/netlist/ctl_slice1.spice
.include ../../../build/netlist/ctl_slice0.spice
.param vdd=2.7
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vsource SOURCE 0 {vdd * 15.5 / 32}
Rsource SOURCE VIN 1k
Vclk CLK 0 PULSE({vdd} 0 1n 100p 100p 99.9n 200n)
Xdut VIN CLK D4 D3 D2 D1 D0 DONE VDD VSS ctl_adc5
Cd4 D4 0 100f
Cd3 D3 0 100f
Cd2 D2 0 100f
Cd1 D1 0 100f
Cd0 D0 0 100f
Cdone DONE 0 100f

* code 15 is 01111, so the register starts at 10000
.ic v(xdut.xtiming.xbit4.s)=0 v(xdut.xtiming.xbit3.s)={vdd} v(xdut.xtiming.xbit2.s)={vdd}
.ic v(xdut.xtiming.xbit1.s)={vdd} v(xdut.xtiming.xbit0.s)={vdd}

.control
set num_threads=1
tran 0.05n 40n
meas tran sampled WHEN v(clk)=1.35 FALL=1
meas tran d4_settled WHEN v(d4)=0.27 FALL=LAST
meas tran d0_settled WHEN v(d0)=2.43 RISE=LAST
meas tran done_rise WHEN v(done)=1.35 RISE=1
let t_conv_ns = (max(d4_settled, d0_settled) - sampled) * 1e9
print t_conv_ns
.endc
.end
