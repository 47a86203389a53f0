* A stand-in for ctl_timing in the tests of benches/register.sp. D4 rises after the strobe to high x VDD
* when ONE4 arrives before the step edge, to 0.5 VDD for the window steps after it, and to low x VDD later.
.subckt ctl_timing CLK VALID4 VALID3 VALID2 VALID1 ONE4 ONE3 ONE2 ONE1 ONE0 ZERO0 RST_B ASSIST_B SAMPLE
+ SAMPLE_B HOLD CLEAR STROBE4 STROBE3 STROBE2 STROBE1 STROBE0 D4 D3 D2 D1 D0 DONE VDD VSS
Eck ck VSS ZERO0 VSS 1
Rbit xbit4_s VSS 1k
Bd4 D4 VSS V = v(VDD) * ({arrival} < {edge} ? {high} : ({arrival} < {edge} + {window} ? 0.5 : {low}))
+ * min(max((time - 11n) / 1n, 0), 1)
Rrst RST_B VSS 1k
Rassist ASSIST_B VSS 1k
Rsample SAMPLE VSS 1k
Rsample_b SAMPLE_B VSS 1k
Rhold HOLD VSS 1k
Rclear CLEAR VSS 1k
Rstrobe4 STROBE4 VSS 1k
Rstrobe3 STROBE3 VSS 1k
Rstrobe2 STROBE2 VSS 1k
Rstrobe1 STROBE1 VSS 1k
Rstrobe0 STROBE0 VSS 1k
Rd3 D3 VSS 1k
Rd2 D2 VSS 1k
Rd1 D1 VSS 1k
Rd0 D0 VSS 1k
Rdone DONE VSS 1k
.ends
