ctl_timing
==========

ctl_timing is not built yet. This page holds the rules that its design must follow, so that they are not lost before it is drawn. The cell is listed in signoff/pending as unbuilt:ctl_timing:cell.

Function
--------

ctl_timing makes the non-overlapping top-plate and bottom-plate phases from CLK, fires comparator 4 a fixed delay after the bottom plates have switched and comparator k a fixed delay after comparator k+1 has asserted VALID, and holds the output code in a register.

Phases of the slices
--------------------

The slices take RST_B, SAMPLE, SAMPLE_B, HOLD, CLEAR and STROBE, as the page Bit slices gives them in its section Circuit. At the sampling edge RST_B rises first, then SAMPLE falls and SAMPLE_B rises, then HOLD rises and CLEAR falls. At the start of track HOLD falls before SAMPLE rises, so that VIN is never joined to VSS through the sampler. The offset bench of ctl_slice0 fires STROBE 6 ns after HOLD, twice the 3.05 ns in which the first sampler, with a hold switch a quarter as wide as now, brought BA within 1/64 LSB of VSS at ss, 125 C, 2.7 V into 250 fF, in a plain ngspice transient of ctl_sampler alone that the project does not keep.

Output register and DONE
------------------------

The register is clocked by an internal strobe, never by the DONE pin. The strobe rises once either rail of bit latch 0 is asserted, after a copy of the D0 path and the register's setup time. The DONE pin rises after the strobe by more than the register's slowest clock-to-output time with D[4:0] and DONE at their rated load, so a user register clocked by DONE stores the new code.

The timing bench loads D[4:0] and DONE with the rated load and fails unless every bit of D[4:0] has settled to its final level when DONE rises. That case stands in signoff/pending as unbuilt:ctl_timing:code_before_done until the bench exists.

Metastable inputs
-----------------

The comparators assert VALID only once their outputs clearly differ, as the page ctl_comparator describes in its section on the metastability filter. The timing bench adds cases with an input within microvolts of each row's threshold and checks the code against ctl/model.py. They stand in signoff/pending as unbuilt:ctl_adc5:metastable_rows.
