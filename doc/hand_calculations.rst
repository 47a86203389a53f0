Hand calculations
=================

This page compares the offset and kickback figures of ctl_comparator with estimates made by hand from the kit's device parameters. The simulated figures come from the schematic netlist of ctl_comparator, whose core has the sizes below, and each names the command that made it.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - W / L
   * - MT
     - tail, gate STROBE
     - 4 um / 0.5 um, 2 fingers
   * - M1, M2
     - input pair, gates INP and INN, drains DINP and DINN
     - 8 um / 1 um, 4 fingers
   * - MI1, MI2
     - isolation, gate STROBE, between DINP, DINN and the regeneration nodes RINP, RINN
     - 4 um / 0.5 um, 2 fingers
   * - MN1, MN2, MP1, MP2
     - cross-coupled latch
     - 2 um / 0.5 um
   * - MR1 to MR4
     - precharge of OUTN, OUTP, RINP and RINN
     - 1 um / 0.5 um

Comparator offset
-----------------

Kit mismatch parameters
~~~~~~~~~~~~~~~~~~~~~~~

The kit's hv MOS corner library (cornerMOShv.lib) loads its mismatch parameters in the section mos_tt_mismatch and in the other sections whose names end in _mismatch. The values are set in sg13g2_moshv_mismatch.lib, which these sections include, and the subcircuit sg13_hv_nmos draws its threshold shift delvto with a standard deviation of sg13g2_hv_nmos_delvto_mm / sqrt(m W L), with W and L in um. The parameters of the hv NMOS are these.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - meaning
   * - sg13g2_hv_nmos_delvto_mm
     - 0.007
     - threshold coefficient A_VT, 7 mV um
   * - sg13g2_hv_nmos_factuo_mm
     - 0.005
     - relative mobility, 0.5 % um
   * - sg13g2_hv_nmos_dl_mm, sg13g2_hv_nmos_dw_mm
     - 3 nm
     - length and width, absolute and not scaled with area

Pelgrom estimate of the input pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each input device has sigma(VT) = 7 mV um / sqrt(8 um x 1 um) = 2.47 mV, so the pair has sigma(dVT) = sqrt(2) x 2.47 mV = 3.50 mV.

The current factor of each device varies by 0.18 % from the mobility term, 0.30 % from 3 nm on the 1 um length and 0.04 % from 3 nm on the 8 um width, 0.35 % together, so the pair has sigma(dbeta/beta) = 0.50 %. It is referred to the input as Vov/2 x dbeta/beta. At the start of the integration the tail node rises to 0.19 V at 2.7 V and 0.33 V at 3.6 V and VT is 0.65 V, so the overdrive at a common mode of VDD/2 is 0.5 V and 0.82 V. That adds 1.24 mV and 2.03 mV.

.. list-table::
   :header-rows: 1

   * - supply
     - threshold term
     - current-factor term
     - input pair, hand
   * - 2.7 V
     - 3.50 mV
     - 1.24 mV
     - 3.71 mV
   * - 3.6 V
     - 3.50 mV
     - 2.03 mV
     - 4.05 mV

Simulated offset
~~~~~~~~~~~~~~~~

The comparator_offset bench finds the offset of one mismatch sample by bisection on the differential input at a common mode of VDD/2. Each step is one STROBE cycle, and the search runs from -40 mV to +40 mV until the bracket is 0.05 mV wide or narrower, which takes 13 steps. The row comparator_offset takes the sigma over 40 fixed-seed samples, which fixes a sigma to about 11 %.

To compare with the hand estimate, the same command was run on copies of the schematic netlist in which every device outside one group carries mm_ok=0, the kit's instance switch that removes its mismatch. The 40 samples are the same draws in every run.

.. list-table::
   :header-rows: 1

   * - devices with mismatch
     - sigma at 2.7 V
     - sigma at 3.6 V
   * - input pair M1, M2
     - 2.84 mV
     - 3.20 mV
   * - latch MN1, MN2, MP1, MP2
     - 3.63 mV
     - 6.50 mV
   * - isolation MI1, MI2
     - 1.03 mV
     - 2.61 mV
   * - precharge MR1 to MR4
     - 0.56 mV
     - 1.12 mV
   * - metastability filter and buffers
     - 0.64 mV
     - 1.37 mV
   * - all devices
     - 4.94 mV
     - 8.23 mV

Command: ``signoff sim signoff/ctl_adc5.toml comparator_offset --schematic --samples 40``, at tt.

The input pair alone reads 23 % and 21 % below the hand estimate. The difference lies in the 40 seeds, not in the bench. The threshold shifts that these seeds draw for M1 and M2, read as @n.xdut.xm1.nsg13_hv_nmos[delvto] from an operating point of each sample's run deck, have a difference of sigma 2.57 mV, because over these 40 seeds the two draws correlate with r = 0.48. Over the seeds 1 to 200 the same difference has sigma 3.33 mV and r = 0.14. The drawn current factors have sigma(dbeta/beta) = 0.45 %. With the drawn values in place of the population values the hand estimate is 2.81 mV at 2.7 V and 3.16 mV at 3.6 V, within 1 % of the simulation. A fit of the 40 offsets against the drawn dVT and dbeta/beta has a slope on dVT of 1.01 at 2.7 V and 1.04 at 3.6 V, and its slope on dbeta/beta gives an overdrive of 0.52 V and 0.80 V, close to the hand values.

The comparator as drawn misses the comparator_offset row at 3.6 V and uses most of it at 2.7 V. The latch and the isolation devices, not the input pair, set the offset. Their share grows with the supply because the pair's overdrive rises with the common mode and the gain of the integration phase falls. The 40 seeds also draw the pair's threshold term about a quarter below its population value, so the row's margin has to allow for that.

Kickback
--------

Bench
~~~~~

The kickback bench drives each input from the row-0 capacitance, 62 units of 7.65 fF or 474 fF per node to VSS. The inputs are set to VDD/2 with a differential of 2 mV in each sense through ideal switches that open 0.5 ns before STROBE rises, and float during the decision. kick_lsb is the largest change of V(INP) - V(INN) while STROBE is high, against its value just before STROBE rises, divided by the LSB at the row-0 comparator, VDD/62 (VDD/32 at VA times CA/Ctot = 32/62). The worse of the two senses is taken.

.. list-table::
   :header-rows: 1

   * - corner
     - supply
     - largest change
     - kick_lsb
   * - tt
     - 3.3 V
     - 6.65 mV
     - 0.125
   * - ss_hot
     - 2.7 V
     - 5.71 mV
     - 0.131
   * - ff_cold
     - 3.6 V
     - 7.12 mV
     - 0.123
   * - tt
     - 2.7 V
     - 5.72 mV
     - 0.131
   * - tt
     - 3.6 V
     - 7.07 mV
     - 0.122

Commands: ``signoff sim signoff/ctl_adc5.toml kickback --schematic`` for the three corners, and ``signoff sim signoff/ctl_adc5.toml kickback --schematic --corner tt --at vdd=2.7,3.6`` for the two supplies at tt. The extracted layout at tt (``signoff sim signoff/ctl_adc5.toml kickback --corner tt``) gives 0.129.

On the schematic the two senses differ by less than 0.01 %, as a circuit without mismatch should, and on the extracted layout by 0.7 %. The change is back within 0.03 mV of its start 1.5 ns after STROBE rises, because both drains of the input pair end at VSS while STROBE is high.

Sense of the kick
~~~~~~~~~~~~~~~~~

The kick has the sense of the input. With INP above INN, V(INP) - V(INN) grows by 6.65 mV at tt, and with INP below INN it falls by the same amount. When OUTN falls, MN1, whose gate OUTP is still high, empties OUTN into RINP and through MI1 into DINP faster than M1 can sink the charge, so DINP rises. On the other side MN2 turns off as OUTN falls, and DINN goes on discharging to VSS. DINP - DINN therefore steps positive and pulls INP up through the gate-drain capacitance of M1.

Hand estimate
~~~~~~~~~~~~~

At the peak, 0.58 ns after STROBE starts to rise at tt and 3.3 V, DINP - DINN = 0.201 V and RINP - RINN = 0.284 V, with DINP at 0.286 V, DINN at 0.085 V and the tail node at 0.082 V. The isolation devices conduct while STROBE is high and pass 71 % of the difference of the regeneration nodes to the drains. When STROBE rises they also join both drains to the precharged regeneration nodes, and the drains jump by about 1.2 V on both sides alike. With the rise of the tail node this appears at the inputs as a common-mode step of 31 mV, which the bench does not count.

M1 and M2 are in triode at that moment, with Vgs - VT of about 0.93 V against drain-source voltages of 0.2 V and 0.003 V. Their gate-drain capacitance is therefore the overlap plus about half of the channel.

.. list-table::
   :header-rows: 1

   * - quantity
     - from the model card sg13g2_hv_nmos_psp
     - value for M1
   * - overlap, W eps_ox LOV / TOXOVO
     - LOV 63.9 nm, TOXOVO 7.43 nm
     - 2.4 fF
   * - half the channel, W L eps_ox / (2 TOXO)
     - TOXO 7.43 nm
     - 18.6 fF
   * - gate-drain capacitance
     -
     - 21.0 fF
   * - input node, row capacitance plus the gate of M1
     - 474 fF + 42 fF
     - 516 fF

The charge coupled to INP is 21.0 fF x 0.201 V = 4.2 fC, and the change of V(INP) - V(INN) is 4.2 fC / 516 fF = 8.2 mV, against 6.65 mV simulated, a ratio of 1.23. Most of the difference is the inversion capacitance, which the model puts 15 % below the oxide capacitance (an operating point of M1 at this bias gives cgg = 31.7 fF against W L eps_ox / TOXO = 37.2 fF). Taking that into account gives 7.1 mV. A factor of 2 in either direction, or the opposite sense, would stand out. With M1 in saturation only the overlap would couple, and the estimate would be 0.93 mV, a seventh of the simulation, so the channel of the triode input device carries the kick.

The drain and regeneration voltages come from the tt run of the kickback bench with v(xdut.dinp), v(xdut.dinn), v(xdut.rinp), v(xdut.rinn) and v(xdut.tail) added to its wrdata line.
