* Written for tests/test_offset_bench.py: a ctl_slice0 stand-in that raises both rails while STROBE is high.
.subckt ctl_slice0 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE CLEAR Z4 Z3 Z2 Z1 ONE ZERO VALID VDD VSS
Bone ONE VSS V = v(STROBE) > v(VDD) / 2 ? v(VDD) : 0
Bzero ZERO VSS V = v(STROBE) > v(VDD) / 2 ? v(VDD) : 0
Bvalid VALID VSS V = v(ONE)
.ends
