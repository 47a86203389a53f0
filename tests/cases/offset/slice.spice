* Written for tests/test_offset_bench.py: a ctl_slice0 stand-in that raises ONE for VIN above
* {threshold} and ZERO otherwise while STROBE is high. It decides only when CLEAR is low, the
* top plates are released and not joined to the CA plates, the input switch is open, HOLD is high
* and Z4 to Z1 stand at {z4} {z3} {z2} {z1}, and only when no phase has been out of order since the
* operating point.
.subckt ctl_slice0 VIN RST_B ASSIST_B SAMPLE SAMPLE_B HOLD STROBE CLEAR Z4 Z3 Z2 Z1 ONE ZERO VALID VDD VSS
Bhigh HIGH VSS V = v(VDD) / 2
Bheld HELD VSS V = v(RST_B) > v(HIGH) && v(ASSIST_B) > v(HIGH) && v(SAMPLE) < v(HIGH) && v(SAMPLE_B) > v(HIGH) && v(HOLD) > v(HIGH) && v(CLEAR) < v(HIGH) ? 1 : 0
Bupper UPPER VSS V = (v(Z4) > v(HIGH)) == {z4} && (v(Z3) > v(HIGH)) == {z3} && (v(Z2) > v(HIGH)) == {z2} && (v(Z1) > v(HIGH)) == {z1} ? 1 : 0

* Charge ORDER while the top plates are reset with the input switch open, while the input
* switch is closed with HOLD, a Z input or STROBE high, or while STROBE is high before the
* rest is held. It leaks away only over microseconds.
Gorder VSS ORDER cur = (v(RST_B) < v(HIGH) && (v(SAMPLE) < v(HIGH) || v(SAMPLE_B) > v(HIGH))) || ((v(SAMPLE) > v(HIGH) || v(SAMPLE_B) < v(HIGH)) && (v(HOLD) > v(HIGH) || v(Z4) > v(HIGH) || v(Z3) > v(HIGH) || v(Z2) > v(HIGH) || v(Z1) > v(HIGH) || v(STROBE) > v(HIGH))) || (v(STROBE) > v(HIGH) && (v(HELD) < 0.5 || v(UPPER) < 0.5)) ? 1m : 0
Corder ORDER VSS 1p
Rorder ORDER VSS 1meg

Bready READY VSS V = v(STROBE) > v(HIGH) && v(HELD) > 0.5 && v(UPPER) > 0.5 && v(ORDER) < 0.05 ? 1 : 0
Bone ONE VSS V = v(READY) > 0.5 && v(VIN) > {threshold} ? v(VDD) : 0
Bzero ZERO VSS V = v(READY) > 0.5 && v(VIN) <= {threshold} ? v(VDD) : 0
Bvalid VALID VSS V = max(v(ONE), v(ZERO))
.ends
