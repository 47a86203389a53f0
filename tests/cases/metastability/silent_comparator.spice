* Written for tests/test_metastability_deck.py: a comparator stand-in that never decides.
.subckt ctl_comparator INP INN STROBE OUTP OUTN ONE ZERO VALID VDD VSS
Boutp OUTP VSS V = v(VDD)
Boutn OUTN VSS V = v(VDD)
Bone ONE VSS V = 0
Bzero ZERO VSS V = 0
Bvalid VALID VSS V = 0
.ends
