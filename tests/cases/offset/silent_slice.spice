* Written for tests/test_offset_bench.py: a ctl_slice0 stand-in that never decides, with both rails low.
.subckt ctl_slice0 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE CLEAR Z4 Z3 Z2 Z1 ONE ZERO VALID VDD VSS
Rone ONE VSS 1k
Rzero ZERO VSS 1k
Rvalid VALID VSS 1k
.ends
