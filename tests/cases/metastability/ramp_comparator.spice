* Written for tests/test_metastability_deck.py: a comparator stand-in whose losing output falls
* linearly, 1 V per ns, while STROBE is high, with the trip point {offset}. VALID rises when the
* outputs differ by {split_one} of VDD after a ONE decision and {split_zero} after a ZERO one.
* Within {blind} of the trip point it decides against the sense, and {stuck} = 1 holds
* VALID high. Each output goes through 1 kOhm into the bench's load, so that no step is ideal.
.subckt ctl_comparator INP INN STROBE OUTP OUTN ONE ZERO VALID VDD VSS
Gramp VSS RAMP cur = v(STROBE) > v(VDD) / 2 ? (v(RAMP) < v(VDD) ? 1m : 0) : -0.1 * v(RAMP)
Cramp RAMP VSS 1p
Rramp RAMP VSS 1g
Bsense SENSE VSS V = (v(INP) - v(INN) - {offset} > {blind}) || (v(INP) - v(INN) - {offset} < 0 && v(INP) - v(INN) - {offset} > -{blind}) ? 1 : 0
Rsense SENSE SENSED 1k
Csense SENSED VSS 10f
Bsplit SPLIT VSS V = min(v(RAMP), v(VDD)) / v(VDD)
Boutp OUTPI VSS V = v(VDD) * (1 - v(SPLIT) * (1 - v(SENSED)))
Boutn OUTNI VSS V = v(VDD) * (1 - v(SPLIT) * v(SENSED))
Routp OUTPI OUTP 1k
Routn OUTNI OUTN 1k
Coutp OUTP VSS 10f
Coutn OUTN VSS 10f
Bone ONEI VSS V = v(SENSED) > 0.5 && v(SPLIT) > {split_one} ? v(VDD) : 0
Bzero ZEROI VSS V = v(SENSED) < 0.5 && v(SPLIT) > {split_zero} ? v(VDD) : 0
Bvalid VALIDI VSS V = max(v(ONEI), v(ZEROI)) + {stuck} * v(VDD)
Rone ONEI ONE 1k
Rzero ZEROI ZERO 1k
Rvalid VALIDI VALID 1k
.ends
