* Comparator that never decides: both outputs stay high and both rails low.
.subckt ctl_comparator INP INN STROBE OUTP OUTN ONE ZERO VALID VDD VSS
Voutp OUTP VDD 0
Voutn OUTN VDD 0
Rone ONE VSS 1k
Rzero ZERO VSS 1k
Rvalid VALID VSS 1k
.ends
