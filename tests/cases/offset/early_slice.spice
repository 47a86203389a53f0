* Written for tests/test_offset_bench.py: a ctl_slice0 stand-in whose rails decide VIN against
* {threshold} as soon as CLEAR falls, without waiting for STROBE.
.subckt ctl_slice0 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE CLEAR Z4 Z3 Z2 Z1 ONE ZERO VALID VDD VSS
Bone ONE VSS V = v(CLEAR) < v(VDD) / 2 && v(VIN) > {threshold} ? v(VDD) : 0
Bzero ZERO VSS V = v(CLEAR) < v(VDD) / 2 && v(VIN) <= {threshold} ? v(VDD) : 0
Bvalid VALID VSS V = max(v(ONE), v(ZERO))
.ends
