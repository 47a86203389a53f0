* ctl_adc5 at tt, 27 C, 3.3 V on the power bench's ramp of 16 conversions, with one supply for each part of the converter
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../../../build/netlist/ctl_adc5.spice
.include ../../../build/netlist/ctl_slice4.spice
.include ../../../build/netlist/ctl_slice3.spice
.include ../../../build/netlist/ctl_slice2.spice
.include ../../../build/netlist/ctl_slice1.spice
.include ../../../build/netlist/ctl_slice0.spice

.subckt part_slice4 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE CLEAR ONE ZERO VALID VDD_RESET VDD_SAMPLER VDD_CT VDD_CJ VDD_COMPARATOR VDD_LATCH VSS
Xrow P N BA BT VSS ctl_row4
Xreset P N RST_B SAMPLE_B ASSIST_B VDD_RESET ctl_top_reset
Xsampler VIN BA SAMPLE SAMPLE_B HOLD VDD_SAMPLER VSS ctl_sampler
Xclear_b CLEAR CLEAR_B VDD_CT VSS ctl_inv
Xdriver_T CLEAR_B BT VDD_CT VSS ctl_bit_driver
Xcomparator N P STROBE OUTP OUTN SET_ONE SET_ZERO VALID VDD_COMPARATOR VSS ctl_comparator
Xlatch SET_ONE SET_ZERO CLEAR ONE ZERO VDD_LATCH VSS ctl_bit_latch
.ends

.subckt part_slice3 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE CLEAR Z4 ONE ZERO VALID VDD_RESET VDD_SAMPLER VDD_CT VDD_CJ VDD_COMPARATOR VDD_LATCH VSS
Xrow P N BA B4 BT VSS ctl_row3
Xreset P N RST_B SAMPLE_B ASSIST_B VDD_RESET ctl_top_reset
Xsampler VIN BA SAMPLE SAMPLE_B HOLD VDD_SAMPLER VSS ctl_sampler
Xclear_b CLEAR CLEAR_B VDD_CT VSS ctl_inv
Xdriver_T CLEAR_B BT VDD_CT VSS ctl_bit_driver
Xdriver_4 Z4 B4 VDD_CJ VSS ctl_bit_driver
Xcomparator N P STROBE OUTP OUTN SET_ONE SET_ZERO VALID VDD_COMPARATOR VSS ctl_comparator
Xlatch SET_ONE SET_ZERO CLEAR ONE ZERO VDD_LATCH VSS ctl_bit_latch
.ends

.subckt part_slice2 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE CLEAR Z4 Z3 ONE ZERO VALID VDD_RESET VDD_SAMPLER VDD_CT VDD_CJ VDD_COMPARATOR VDD_LATCH VSS
Xrow P N BA B4 B3 BT VSS ctl_row2
Xreset P N RST_B SAMPLE_B ASSIST_B VDD_RESET ctl_top_reset
Xsampler VIN BA SAMPLE SAMPLE_B HOLD VDD_SAMPLER VSS ctl_sampler
Xclear_b CLEAR CLEAR_B VDD_CT VSS ctl_inv
Xdriver_T CLEAR_B BT VDD_CT VSS ctl_bit_driver
Xdriver_4 Z4 B4 VDD_CJ VSS ctl_bit_driver
Xdriver_3 Z3 B3 VDD_CJ VSS ctl_bit_driver
Xcomparator N P STROBE OUTP OUTN SET_ONE SET_ZERO VALID VDD_COMPARATOR VSS ctl_comparator
Xlatch SET_ONE SET_ZERO CLEAR ONE ZERO VDD_LATCH VSS ctl_bit_latch
.ends

.subckt part_slice1 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE CLEAR Z4 Z3 Z2 ONE ZERO VALID VDD_RESET VDD_SAMPLER VDD_CT VDD_CJ VDD_COMPARATOR VDD_LATCH VSS
Xrow P N BA B4 B3 B2 BT VSS ctl_row1
Xreset P N RST_B SAMPLE_B ASSIST_B VDD_RESET ctl_top_reset
Xsampler VIN BA SAMPLE SAMPLE_B HOLD VDD_SAMPLER VSS ctl_sampler
Xclear_b CLEAR CLEAR_B VDD_CT VSS ctl_inv
Xdriver_T CLEAR_B BT VDD_CT VSS ctl_bit_driver
Xdriver_4 Z4 B4 VDD_CJ VSS ctl_bit_driver
Xdriver_3 Z3 B3 VDD_CJ VSS ctl_bit_driver
Xdriver_2 Z2 B2 VDD_CJ VSS ctl_bit_driver
Xcomparator N P STROBE OUTP OUTN SET_ONE SET_ZERO VALID VDD_COMPARATOR VSS ctl_comparator
Xlatch SET_ONE SET_ZERO CLEAR ONE ZERO VDD_LATCH VSS ctl_bit_latch
.ends

.subckt part_slice0 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE CLEAR Z4 Z3 Z2 Z1 ONE ZERO VALID VDD_RESET VDD_SAMPLER VDD_CT VDD_CJ VDD_COMPARATOR VDD_LATCH VSS
Xrow P N BA B4 B3 B2 B1 BT VSS ctl_row0
Xreset P N RST_B SAMPLE_B ASSIST_B VDD_RESET ctl_top_reset
Xsampler VIN BA SAMPLE SAMPLE_B HOLD VDD_SAMPLER VSS ctl_sampler
Xclear_b CLEAR CLEAR_B VDD_CT VSS ctl_inv
Xdriver_T CLEAR_B BT VDD_CT VSS ctl_bit_driver
Xdriver_4 Z4 B4 VDD_CJ VSS ctl_bit_driver
Xdriver_3 Z3 B3 VDD_CJ VSS ctl_bit_driver
Xdriver_2 Z2 B2 VDD_CJ VSS ctl_bit_driver
Xdriver_1 Z1 B1 VDD_CJ VSS ctl_bit_driver
Xcomparator N P STROBE OUTP OUTN SET_ONE SET_ZERO VALID VDD_COMPARATOR VSS ctl_comparator
Xlatch SET_ONE SET_ZERO CLEAR ONE ZERO VDD_LATCH VSS ctl_bit_latch
.ends

.subckt part_adc5 VIN CLK D4 D3 D2 D1 D0 DONE VDD_RESET VDD_SAMPLER VDD_CT VDD_CJ VDD_COMPARATOR VDD_LATCH VDD_TIMING VSS
Xslice4 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE4 CLEAR ONE4 ZERO4 VALID4 VDD_RESET VDD_SAMPLER VDD_CT VDD_CJ VDD_COMPARATOR VDD_LATCH VSS part_slice4
Xslice3 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE3 CLEAR ZERO4 ONE3 ZERO3 VALID3 VDD_RESET VDD_SAMPLER VDD_CT VDD_CJ VDD_COMPARATOR VDD_LATCH VSS part_slice3
Xslice2 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE2 CLEAR ZERO4 ZERO3 ONE2 ZERO2 VALID2 VDD_RESET VDD_SAMPLER VDD_CT VDD_CJ VDD_COMPARATOR VDD_LATCH VSS part_slice2
Xslice1 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE1 CLEAR ZERO4 ZERO3 ZERO2 ONE1 ZERO1 VALID1 VDD_RESET VDD_SAMPLER VDD_CT VDD_CJ VDD_COMPARATOR VDD_LATCH VSS part_slice1
Xslice0 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE0 CLEAR ZERO4 ZERO3 ZERO2 ZERO1 ONE0 ZERO0 VALID0 VDD_RESET VDD_SAMPLER VDD_CT VDD_CJ VDD_COMPARATOR VDD_LATCH VSS part_slice0
Xtiming CLK VALID4 VALID3 VALID2 VALID1 ONE4 ONE3 ONE2 ONE1 ONE0 ZERO0 RST_B ASSIST_B SAMPLE SAMPLE_B HOLD CLEAR STROBE4 STROBE3 STROBE2 STROBE1 STROBE0 D4 D3 D2 D1 D0 DONE VDD_TIMING VSS ctl_timing
.ends

.param vdd=3.3
Vdd_reset VDD_RESET 0 {vdd}
Vdd_sampler VDD_SAMPLER 0 {vdd}
Vdd_ct VDD_CT 0 {vdd}
Vdd_cj VDD_CJ 0 {vdd}
Vdd_comparator VDD_COMPARATOR 0 {vdd}
Vdd_latch VDD_LATCH 0 {vdd}
Vdd_timing VDD_TIMING 0 {vdd}
Vss VSS 0 0
Vsource SOURCE 0 PWL(0n 0.1546875 1.05n 0.1546875 201.05n 0.5671875 401.05n 0.9796875 601.05n 1.3921875 801.05n 1.8046875 1001.05n 2.2171875 1201.05n 2.6296875 1401.05n 3.0421875 1601.05n 3.2484375 1801.05n 2.8359375 2001.05n 2.4234375 2201.05n 2.0109375 2401.05n 1.5984375 2601.05n 1.1859375 2801.05n 0.7734375 3001.05n 0.3609375 3201n 0.1546875)
Rsource SOURCE VIN 1k
Vclk CLK 0 PULSE(3.3 0 1.0n 0.1n 0.1n 99.9n 200.0n)
Cload_D4 D4 0 100f
Cload_D3 D3 0 100f
Cload_D2 D2 0 100f
Cload_D1 D1 0 100f
Cload_D0 D0 0 100f
Cload_DONE DONE 0 100f
Xdut VIN CLK D4 D3 D2 D1 D0 DONE VDD_RESET VDD_SAMPLER VDD_CT VDD_CJ VDD_COMPARATOR VDD_LATCH VDD_TIMING VSS part_adc5

.options method=gear

.control
set num_threads=1
tran 0.1n 3201n 0 2n
meas tran reset_charge INTEG i(vdd_reset) FROM=1n TO=3201n
meas tran sampler_charge INTEG i(vdd_sampler) FROM=1n TO=3201n
meas tran ct_charge INTEG i(vdd_ct) FROM=1n TO=3201n
meas tran cj_charge INTEG i(vdd_cj) FROM=1n TO=3201n
meas tran comparator_charge INTEG i(vdd_comparator) FROM=1n TO=3201n
meas tran latch_charge INTEG i(vdd_latch) FROM=1n TO=3201n
meas tran timing_charge INTEG i(vdd_timing) FROM=1n TO=3201n
let total_charge = reset_charge + sampler_charge + ct_charge + cj_charge + comparator_charge + latch_charge + timing_charge
let reset_ua = -reset_charge / 3.2e-6 * 1e6
print reset_ua
let sampler_ua = -sampler_charge / 3.2e-6 * 1e6
print sampler_ua
let ct_ua = -ct_charge / 3.2e-6 * 1e6
print ct_ua
let cj_ua = -cj_charge / 3.2e-6 * 1e6
print cj_ua
let comparator_ua = -comparator_charge / 3.2e-6 * 1e6
print comparator_ua
let latch_ua = -latch_charge / 3.2e-6 * 1e6
print latch_ua
let timing_ua = -timing_charge / 3.2e-6 * 1e6
print timing_ua
let total_ua = -total_charge / 3.2e-6 * 1e6
print total_ua
.endc
.end
