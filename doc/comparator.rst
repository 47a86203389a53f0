ctl_comparator
==============

ctl_comparator is the clocked comparator of each converter row. It is a StrongARM latch with an NMOS input pair, isolation devices between the pair and the regeneration nodes, and PMOS precharge, followed by a metastability filter, two output buffers and a valid gate. All devices are sg13_hv_nmos and sg13_hv_pmos. The schematic is xschem/ctl_comparator.sch, and the layout generator reads the device names, nets and sizes from its netlist.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - INP
     - input
     - positive input, the row's P node
   * - INN
     - input
     - negative input, the row's N node
   * - STROBE
     - input
     - high evaluates, low resets
   * - OUTP
     - output
     - latch output, high in reset, stays high when INP is above INN
   * - OUTN
     - output
     - latch output, high in reset, stays high when INN is above INP
   * - ONE
     - output
     - asserted when INP was above INN, low in reset
   * - ZERO
     - output
     - asserted when INN was above INP, low in reset
   * - VALID
     - output
     - ONE or ZERO, low in reset
   * - VDD
     - supply
     - 2.7 to 3.6 V
   * - VSS
     - supply
     - ground and substrate

The subcircuit's ports are in the order of this table.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - drain, gate, source
     - W / L, fingers
   * - MT
     - tail, always on
     - TAIL, VDD, VSS
     - 4 um / 0.5 um, 2
   * - M1, M2
     - input pair
     - DINP, INP, TAIL and DINN, INN, TAIL
     - 16 um / 1 um, 4
   * - MI1, MI2
     - isolation
     - RINP, STROBE, DINP and RINN, STROBE, DINN
     - 16 um / 1 um, 4
   * - MN1, MN2
     - cross-coupled NMOS
     - OUTN, OUTP, RINP and OUTP, OUTN, RINN
     - 4 um / 1 um, 1
   * - MP1, MP2
     - cross-coupled PMOS
     - OUTN, OUTP, VDD and OUTP, OUTN, VDD
     - 4 um / 0.75 um, 1
   * - MR1, MR2
     - precharge of OUTN and OUTP
     - OUTN, STROBE, VDD and OUTP, STROBE, VDD
     - 1 um / 0.5 um, 1
   * - MR3, MR4
     - precharge of RINP and RINN
     - RINP, STROBE, VDD and RINN, STROBE, VDD
     - 1 um / 0.5 um, 1
   * - MF1, MF3
     - filter pull-up
     - FONE, OUTN, OUTP and FZERO, OUTP, OUTN
     - 1 um / 0.5 um, 1
   * - MF2, MF4
     - filter pull-down
     - FONE, OUTN, VSS and FZERO, OUTP, VSS
     - 2 um / 0.5 um, 1
   * - MB1N, MB1P to MB4N, MB4P
     - buffers FONE to ONEB to ONE and FZERO to ZEROB to ZERO
     - inverters
     - NMOS 1 um / 0.5 um, PMOS 2 um / 0.5 um
   * - MV1P, MV2P
     - valid gate, parallel PMOS
     - VALID, ONEB, VDD and VALID, ZEROB, VDD
     - 2 um / 0.5 um, 1
   * - MV1N, MV2N
     - valid gate, series NMOS
     - VALID, ONEB, NV and NV, ZEROB, VSS
     - 0.5 um / 0.5 um, 1

Every NMOS body is on VSS and every PMOS body on VDD.

The sizes of the input pair, the isolation devices and the latch trade the offset against the decision time and the kickback, as the page Hand calculations describes in its section Sizing.

Normal operation
----------------

MT has its gate on VDD and conducts at all times. STROBE switches MI1, MI2 and the precharge devices MR1 to MR4. While STROBE is low, MR1 to MR4 hold OUTP, OUTN, RINP and RINN at VDD and MI1, MI2 are off, so MT holds TAIL, and through the input pair DINP and DINN, at VSS. No static current flows in reset, because MI1 and MI2 are off. FONE and FZERO are low, so ONE, ZERO and VALID are low. The isolation devices keep the input pair off the regeneration nodes during reset, which reduces the kickback into the row's capacitor nodes, and the input devices are discharged through the tail, after "Design and Implementation of Flash ADC for Low Power Applications", Section II.A.

When STROBE rises, MR1 to MR4 turn off and MI1, MI2 join DINP and DINN to the precharged nodes RINP and RINN. The pair then discharges DINP and DINN, and through MI1, MI2 the nodes RINP, RINN, OUTN and OUTP. Both outputs first fall together. The side whose input is higher discharges faster, the cross-coupled pairs regenerate the difference, and one output returns to VDD while the other falls to VSS. With INP above INN, OUTN falls and ONE rises; otherwise OUTP falls and ZERO rises. VALID then rises. The decision holds until STROBE falls.

Metastability filter
--------------------

With an input within microvolts of the threshold, both outputs linger together near mid-supply before they part. A gate that detects either output low would assert VALID in that interval with nothing decided, and the ripple chain would start the next row on an undecided bit.

MF1 and MF2 form an inverter from OUTN to FONE whose pull-up source is OUTP instead of VDD, and MF3, MF4 the mirror image from OUTP to FZERO. FONE rises only when OUTP is above OUTN by more than a PMOS threshold and OUTN is low enough for MF1 to overcome MF2. While the outputs are together, MF1 and MF3 have no gate drive and MF2, MF4 hold FONE and FZERO low, so neither rail and not VALID can assert. VALID is the NAND of ONEB and ZEROB, taken after the filter, and is never derived from a latch that follows the comparator.

The filter nodes are coupled to the regeneration nodes through MF1 to MF4, so a difference in load between FONE and FZERO, or between ONEB and ZEROB, moves the threshold. The series stack of the valid gate loads ONEB and ZEROB unequally. MF2 and MF4 are therefore wide enough to hold FONE and FZERO firmly low while both outputs fall, and MV1N, MV2N are small, so that the comparator decides a 1 uV input right at every corner. MV1N and MV2N only pull VALID low in reset, which is not timed. In the layout, FONE and FZERO, ONEB and ZEROB, and ONE and ZERO are drawn as mirror images with equal loads.

Netlist
-------

The netlist is written with

    xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1' -o build/netlist -N ctl_comparator.spice xschem/ctl_comparator.sch

Without top_is_subckt, xschem comments out the .subckt and .ends lines of the top-level schematic. The port order comes from the symbol xschem/ctl_comparator.sym.

Verification
------------

The metastability testbench first finds the comparator's own trip point, the differential input at a common mode of VDD/2 where the decision changes sense, by bisection from -10 mV to +10 mV to 0.08 uV. It then places six cases at 1 uV, 10 uV and 1 mV either side of that point. The trip point is taken first because the extracted layout has a systematic offset of 0.6 to 1.7 mV, which would swamp a microvolt input about VDD/2. Every run is a ZERO decision at -1 mV followed by the strobe under test, so each case sees the same history. Each strobe lasts 10 ns, the reset between them 5 ns, and the rails ONE, ZERO and VALID carry 10 fF each. A bisection step that is still undecided at the end of its strobe lies within far less than a microvolt of the trip point and ends the search there. It prints these figures.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - split_at_valid
     - smallest abs(V(OUTP) - V(OUTN)) / VDD at the moment VALID rises through VDD/2
   * - split_at_either_low
     - largest abs(V(OUTP) - V(OUTN)) / VDD at the moment the lower output falls through VDD/2, where a detector of either output low would assert
   * - trip_mv
     - the trip point that the cases are placed about
   * - delay_1uv_ns, delay_10uv_ns, delay_1mv_ns
     - longest time from STROBE to VALID, both through VDD/2, at each input size
   * - decisions_right
     - 1 when every case decided the sense of its input about the trip point, and OUTP and OUTN were high and ONE, ZERO and VALID low before every strobe

The specification rows split_at_valid and decisions_right judge the first and the last figure at both supplies of every corner. The operating point at the start of each run converges without gmin stepping or ngspice's transient fallback, because MT holds TAIL, DINP and DINN at VSS while STROBE is low, and signoff prints no note for these runs. The note that signoff printed before, that an operating point converged only by the transient fallback, came from the first comparator, whose MT had its gate on STROBE: TAIL, DINP and DINN then had no DC path in reset and settled at 0.515 V on leakage alone. A ``signoff sim`` of the metastability bench at ff_cold and 2.7 V on the commit before "Hold the comparator's tail on and stiffen the bottom-plate switches, which removes the slice's systematic offset" shows gmin and source stepping failing in all 26 runs, and the same bench at that commit and after it shows no fallback at any corner or supply.

Pre-layout figures
------------------

The figures below come from the schematic netlist. The rows at 2.7 V and 3.6 V were made by ``signoff sim -j 3 signoff/ctl_adc5.toml metastability --schematic``, and the row at 3.3 V by ``signoff sim -j 3 signoff/ctl_adc5.toml metastability --schematic --corner tt --at vdd=3.3``.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD
     - split_at_valid
     - split_at_either_low
     - delay_1uv_ns
     - delay_10uv_ns
     - delay_1mv_ns
     - decisions_right
   * - tt, 27 C
     - 2.7 V
     - 0.911
     - 0.0212
     - 3.16
     - 2.80
     - 2.09
     - 1
   * - tt, 27 C
     - 3.3 V
     - 0.902
     - 0.0171
     - 2.39
     - 2.12
     - 1.60
     - 1
   * - tt, 27 C
     - 3.6 V
     - 0.898
     - 0.0159
     - 2.16
     - 1.92
     - 1.45
     - 1
   * - ss, 125 C
     - 2.7 V
     - 0.906
     - 0.0260
     - 4.42
     - 3.92
     - 2.92
     - 1
   * - ss, 125 C
     - 3.6 V
     - 0.893
     - 0.0199
     - 3.09
     - 2.75
     - 2.07
     - 1
   * - ff, -40 C
     - 2.7 V
     - 0.912
     - 0.0183
     - 2.36
     - 2.10
     - 1.57
     - 1
   * - ff, -40 C
     - 3.6 V
     - 0.900
     - 0.0137
     - 1.61
     - 1.43
     - 1.08
     - 1

VALID rises only once the outputs differ by more than 89 % of VDD, while a detector of either output low would assert with a difference of at most 2.6 % of VDD, and of less than 5.1e-5 of VDD in the 1 uV cases (the values printed for each case as split_at_low). The slowest decision, 4.42 ns at ss, 125 C, 2.7 V with 1 uV, is within the 6 ns that the plan's timing table (Architecture, section Timing) gives each decision down to 10 uV at that corner.

Extracted figures
-----------------

The figures below come from the extracted layout, made by ``signoff sim -j 3 signoff/ctl_adc5.toml metastability``.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD
     - split_at_valid
     - split_at_either_low
     - delay_1uv_ns
     - delay_10uv_ns
     - delay_1mv_ns
     - decisions_right
   * - tt, 27 C
     - 2.7 V
     - 0.945
     - 0.0201
     - 5.43
     - 4.83
     - 3.64
     - 1
   * - tt, 27 C
     - 3.6 V
     - 0.937
     - 0.0137
     - 3.72
     - 3.33
     - 2.53
     - 1
   * - ss, 125 C
     - 2.7 V
     - 0.943
     - 0.0220
     - 7.74
     - 6.89
     - 5.18
     - 1
   * - ss, 125 C
     - 3.6 V
     - 0.934
     - 0.0154
     - 5.43
     - 4.84
     - 3.68
     - 1
   * - ff, -40 C
     - 2.7 V
     - 0.944
     - 0.0188
     - 3.98
     - 3.54
     - 2.67
     - 1
   * - ff, -40 C
     - 3.6 V
     - 0.937
     - 0.0129
     - 2.72
     - 2.43
     - 1.86
     - 1

The extracted layout decides 1.7 to 1.8 times as slowly as the schematic. At ss, 125 C, 2.7 V it takes 6.89 ns with 10 uV, which is 0.89 ns over the 6 ns that the plan's timing table gives each decision, and 7.74 ns with 1 uV. The five rows' share of the 80 ns design target is 70 ns, of which the plan expects about 39 ns to be used, so the excess is taken from that margin. The page ctl_timing, in its section Budget of the conversion, puts the converter's schematic at 35.9 ns from CLK fall to DONE at that corner and about 44 ns with the decisions of the extracted comparator.
