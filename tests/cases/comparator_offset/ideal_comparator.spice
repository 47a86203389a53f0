* Ideal comparator with the offset {offset}: ONE when V(INP) - V(INN) > {offset} while STROBE is high.
.subckt ctl_comparator INP INN STROBE OUTP OUTN ONE ZERO VALID VDD VSS
Bone ONE VSS V = (v(STROBE) > v(VDD) / 2) && (v(INP) - v(INN) > {offset}) ? v(VDD) : 0
Bzero ZERO VSS V = (v(STROBE) > v(VDD) / 2) && (v(INP) - v(INN) <= {offset}) ? v(VDD) : 0
Boutp OUTP VSS V = v(VDD) - v(ZERO)
Boutn OUTN VSS V = v(VDD) - v(ONE)
Bvalid VALID VSS V = max(v(ONE), v(ZERO))
.ends
