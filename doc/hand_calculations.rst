Hand calculations
=================

This page compares the offset and kickback figures of ctl_comparator, and the figures of the converter's timing benches, with estimates made by hand from the kit's device parameters or with a second simulation. The simulated figures come from the schematic netlist of ctl_comparator, whose core has the sizes below, unless they name the extracted layout, and each names the command that made it.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - W / L
   * - MT
     - tail, gate VDD
     - 4 um / 0.5 um, 2 fingers
   * - M1, M2
     - input pair, gates INP and INN, drains DINP and DINN
     - 16 um / 1 um, 4 fingers
   * - MI1, MI2
     - isolation, gate STROBE, between DINP, DINN and the regeneration nodes RINP, RINN
     - 16 um / 1 um, 4 fingers
   * - MN1, MN2
     - cross-coupled latch, NMOS
     - 4 um / 1 um
   * - MP1, MP2
     - cross-coupled latch, PMOS
     - 4 um / 0.75 um
   * - MR1 to MR4
     - precharge of OUTN, OUTP, RINP and RINN
     - 1 um / 0.5 um

Comparator offset
-----------------

Kit mismatch parameters
~~~~~~~~~~~~~~~~~~~~~~~

The kit's hv MOS corner library (cornerMOShv.lib) loads its mismatch parameters in the section mos_tt_mismatch and in the other sections whose names end in _mismatch. The values are set in sg13g2_moshv_mismatch.lib, which these sections include, and the subcircuit sg13_hv_nmos draws its threshold shift delvto with a standard deviation of sg13g2_hv_nmos_delvto_mm / sqrt(m W L), with W and L in um. The parameters of the hv NMOS, and the threshold coefficient of the hv PMOS, are these.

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
   * - sg13g2_hv_pmos_delvto_mm
     - 0.0045
     - threshold coefficient A_VT of the hv PMOS, 4.5 mV um

Pelgrom estimate of the input pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each input device has sigma(VT) = 7 mV um / sqrt(16 um x 1 um) = 1.75 mV, so the pair has sigma(dVT) = sqrt(2) x 1.75 mV = 2.47 mV.

The current factor of each device varies by 0.13 % from the mobility term, 0.30 % from 3 nm on the 1 um length and 0.02 % from 3 nm on the 16 um width, 0.33 % together, so the pair has sigma(dbeta/beta) = 0.46 %. It is referred to the input as Vov/2 x dbeta/beta. MT holds the tail node at VSS in reset. At the start of the integration it rises to 0.19 V at 2.7 V and 0.37 V at 3.6 V and VT is 0.65 V, so the overdrive at a common mode of VDD/2 is 0.51 V and 0.78 V. That adds 1.17 mV and 1.79 mV. The tail voltages are the peak of V(TAIL) while STROBE rises, in a transient of the schematic netlist at tt with both inputs at VDD/2.

.. list-table::
   :header-rows: 1

   * - supply
     - threshold term
     - current-factor term
     - input pair, hand
   * - 2.7 V
     - 2.47 mV
     - 1.17 mV
     - 2.74 mV
   * - 3.6 V
     - 2.47 mV
     - 1.79 mV
     - 3.05 mV

Simulated offset
~~~~~~~~~~~~~~~~

The comparator_offset bench finds the offset of one mismatch sample by bisection on the differential input at a common mode of VDD/2. Each step is one STROBE cycle, and the search runs from -40 mV to +40 mV until the bracket is 0.05 mV wide or narrower, which takes 13 steps. The row comparator_offset takes the sigma over 40 fixed-seed samples, which fixes a sigma to about 11 %.

To compare with the hand estimate, the same command was run on copies of the schematic netlist in which every device outside one group carries mm_ok=0, the kit's instance switch that removes its mismatch. Which value a device draws depends on which other devices draw, so each of these runs has draws of its own.

.. list-table::
   :header-rows: 1

   * - devices with mismatch
     - sigma at 2.7 V
     - sigma at 3.6 V
   * - input pair M1, M2
     - 2.00 mV
     - 2.22 mV
   * - latch MN1, MN2, MP1, MP2
     - 1.92 mV
     - 2.92 mV
   * - latch NMOS MN1, MN2
     - 1.78 mV
     - 2.59 mV
   * - latch PMOS MP1, MP2
     - 0.38 mV
     - 0.87 mV
   * - isolation MI1, MI2
     - 0.78 mV
     - 1.24 mV
   * - precharge MR1 to MR4
     - 0.30 mV
     - 0.51 mV
   * - metastability filter and buffers
     - 0.30 mV
     - 0.55 mV

Command: ``signoff sim signoff/ctl_adc5.toml comparator_offset --schematic --samples 40 -j 3``, at tt. The groups add in quadrature to 3.94 mV at 3.6 V, against 3.99 mV with all devices drawing (last row of the table in section Sizing).

The input pair alone reads 27 % below the hand estimate at both supplies. The difference lies in the 40 seeds, not in the bench. The threshold shifts that these seeds draw for M1 and M2 in these runs, read as @n.xdut.xm1.nsg13_hv_nmos[delvto] from an operating point of each sample's run deck, have a difference of sigma 1.82 mV, because over these 40 seeds the two draws correlate with r = 0.48. Over the seeds 1 to 200 the same difference has sigma 2.36 mV and r = 0.14. The drawn current factors have sigma(dbeta/beta) = 0.39 %. With the drawn values of each sample in place of the population values, the hand estimate is 2.01 mV at 2.7 V and 2.29 mV at 3.6 V, within 4 % of the simulation. A fit of the 40 offsets against the drawn dVT and dbeta/beta has a slope on dVT of 1.02 at 2.7 V and 1.03 at 3.6 V, and its slope on dbeta/beta gives an overdrive of 0.45 V and 0.67 V, against 0.51 V and 0.78 V by hand.

In the row's own runs, with every device drawing, the same seeds give M1 and M2 a threshold difference of sigma 2.60 mV with r = -0.09, close to the population value of 2.47 mV, so the row's figure does not understate the pair.

The latch still sets the largest share at 3.6 V, and within it the NMOS devices MN1 and MN2, whose threshold coefficient is half as large again as that of the PMOS devices.

Sizing
~~~~~~

The sizes were chosen while MT was still gated by STROBE, so that the tail node floated in reset. The figures of this section were measured in that form, except those of the last row of the table and those given below for the sizes as drawn with MT on at all times.

As first drawn, with the pair at 8 um / 1 um, the isolation devices at 4 um / 0.5 um and the latch at 2 um / 0.5 um, the comparator missed the comparator_offset row at 3.6 V. The latch and the isolation devices set its offset there, because the pair's overdrive rises with the common mode and the gain of the integration phase falls.

A larger pair alone makes the offset worse. With M1 and M2 at 16 um / 1 um and every other device as first drawn, the sigma at 2.7 V was 8.42 mV, and at 3.6 V 10 of the 40 samples had an offset beyond the 40 mV of the search. The gain of the integration phase collapses. With mismatch on MI1 and MI2 alone the sigma at 3.6 V is 13.3 mV, against 2.61 mV as first drawn, and with mismatch on the latch alone 4 of the 40 samples lie beyond the search. The isolation devices have to grow with the pair.

A longer latch lowers the offset and slows the decision. A short PMOS latch speeds the decision and raises the kickback. A smaller tail lowers the pair's overdrive and the offset, and also raises the kickback. The table gives the attempts, with sizes as W / L and fingers where there is more than one.

.. list-table::
   :header-rows: 1

   * - sizes
     - M1, M2
     - MI1, MI2
     - MN1, MN2
     - MP1, MP2
     - MT
     - sigma at 2.7 V
     - sigma at 3.6 V
     - decision time
     - kick_lsb
   * - first drawn
     - 8 / 1, 4
     - 4 / 0.5, 2
     - 2 / 0.5
     - 2 / 0.5
     - 4 / 0.5, 2
     - 4.94 mV
     - 8.23 mV
     - 2.28 ns
     - 0.131
   * - A
     - 16 / 1, 4
     - 8 / 1, 2
     - 4 / 1
     - 4 / 1
     - 2 / 0.5
     - 3.03 mV
     - 4.06 mV
     - 4.83 ns
     - 0.154
   * - B
     - 16 / 1, 4
     - 16 / 1, 4
     - 4 / 1
     - 4 / 1
     - 2 / 0.5
     - 2.88 mV
     - 3.35 mV
     - 4.87 ns
     - 0.164
   * - C
     - 16 / 1, 4
     - 16 / 1, 4
     - 4 / 1
     - 4 / 0.5
     - 2 / 0.5
     - 2.92 mV
     - 3.57 mV
     - 3.38 ns
     - 0.237
   * - D
     - 16 / 1, 4
     - 16 / 1, 4
     - 4 / 1
     - 4 / 0.5
     - 4 / 0.5, 2
     - 3.06 mV
     - 3.93 mV
     - 3.10 ns
     - 0.210
   * - E
     - 16 / 1, 4
     - 16 / 1, 4
     - 4 / 1
     - 4 / 0.75
     - 4 / 0.5, 2
     - 3.03 mV
     - 3.77 mV
     - 3.82 ns
     - 0.172
   * - as drawn, MT on
     - 16 / 1, 4
     - 16 / 1, 4
     - 4 / 1
     - 4 / 0.75
     - 4 / 0.5, 2
     - 3.11 mV
     - 3.99 mV
     - 3.92 ns
     - 0.162

The sigmas come from ``signoff sim signoff/ctl_adc5.toml comparator_offset --schematic --samples 40 -j 3`` and kick_lsb, the worst of the three corners, from ``signoff sim signoff/ctl_adc5.toml kickback --schematic``, each on the schematic netlist with the row's sizes. The decision time is the longer of the two senses from STROBE to VALID, both through VDD/2, at ss, 125 C, 2.7 V, in a deck of the metastability bench's form: a decision of the opposite sense at 1 mV, then the input 10 uV past the trip point that a bisection finds after that decision, with 10 fF on ONE, ZERO and VALID.

Attempts A and B left less than 0.2 ns of the 5 ns allowed for the decision at ss, 125 C, 2.7 V, and attempt C came within 0.02 LSB of the kickback row. Attempt E has the sizes of D with the PMOS latch at 0.75 um, between the lengths of D and B, and these are the sizes as drawn. With MT on at all times they keep the sigma at 3.6 V 1.0 mV under 5 mV and the decision time 1.1 ns under 5 ns.

With MT on, the extracted layout (``signoff sim signoff/ctl_adc5.toml comparator_offset --samples 40 -j 3``) gives a sigma of 3.66 mV at 2.7 V and 4.19 mV at 3.6 V, about means of -0.69 mV and -1.13 mV. The layout of the first sizes gave 4.31 mV and 5.80 mV by the same command. The extracted netlist has one device for each finger, each with a draw of its own, so its 40 samples are other draws than the schematic's.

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
     - 8.34 mV
     - 0.157
   * - ss_hot
     - 2.7 V
     - 7.04 mV
     - 0.162
   * - ff_cold
     - 3.6 V
     - 8.92 mV
     - 0.154
   * - tt
     - 2.7 V
     - 7.07 mV
     - 0.162
   * - tt
     - 3.6 V
     - 8.97 mV
     - 0.155

Commands: ``signoff sim signoff/ctl_adc5.toml kickback --schematic`` for the three corners, and ``signoff sim signoff/ctl_adc5.toml kickback --schematic --corner tt --at vdd=2.7,3.6`` for the two supplies at tt. The extracted layout (``signoff sim signoff/ctl_adc5.toml kickback``) gives 0.156 at tt, 0.162 at ss_hot and 0.152 at ff_cold.

On the schematic the two senses differ by less than 0.01 %, as a circuit without mismatch should. On the extracted layout the minus sense is the larger by 0.4 % to 0.6 %, and at ff_cold it moves the inputs by 8.85 mV against 8.82 mV for the plus sense. While MT was gated by STROBE, the two senses of the extracted layout differed by 25 % at ff_cold. The change is back within 0.03 mV of its start 2.5 ns after STROBE rises, because both drains of the input pair end at VSS while STROBE is high.

Sense of the kick
~~~~~~~~~~~~~~~~~

The kick has the sense of the input. With INP above INN, V(INP) - V(INN) grows by 8.34 mV at tt, and with INP below INN it falls by the same amount. When OUTN falls, MN1, whose gate OUTP is still high, empties OUTN into RINP and through MI1 into DINP faster than M1 can sink the charge, so DINP rises. On the other side MN2 turns off as OUTN falls, and DINN goes on discharging to VSS. DINP - DINN therefore steps positive and pulls INP up through the gate-drain capacitance of M1.

Hand estimate
~~~~~~~~~~~~~

At the peak, 1.1 ns after STROBE starts to rise at tt and 3.3 V, DINP - DINN = 0.130 V and RINP - RINN = 0.186 V, with DINP at 0.242 V, DINN at 0.112 V and the tail node at 0.110 V. The isolation devices conduct while STROBE is high and pass 70 % of the difference of the regeneration nodes to the drains. When STROBE rises they also join both drains to the precharged regeneration nodes, and the drains jump from VSS to about 1.5 V on both sides alike. With the rise of the tail node this appears at the inputs as a common-mode step of 75 mV, which the bench does not count.

M1 and M2 are in triode at that moment, with Vgs - VT of about 0.91 V against drain-source voltages of 0.13 V and 0.002 V. Their gate-drain capacitance is therefore the overlap plus about half of the channel.

.. list-table::
   :header-rows: 1

   * - quantity
     - from the model card sg13g2_hv_nmos_psp
     - value for M1
   * - overlap, W eps_ox LOV / TOXOVO
     - LOV 63.9 nm, TOXOVO 7.43 nm
     - 4.8 fF
   * - half the channel, W L eps_ox / (2 TOXO)
     - TOXO 7.43 nm
     - 37.2 fF
   * - gate-drain capacitance
     -
     - 42.0 fF
   * - input node, row capacitance plus the gate of M1
     - 474 fF + 84 fF
     - 558 fF

The charge coupled to INP is 42.0 fF x 0.130 V = 5.5 fC, and the change of V(INP) - V(INN) is 5.5 fC / 558 fF = 9.8 mV, against 8.34 mV simulated, a ratio of 1.18. Most of the difference is the inversion capacitance, which the model puts 15 % below the oxide capacitance (an operating point of M1 at this bias gives cgg = 63.4 fF against W L eps_ox / TOXO = 74.4 fF). Taking that into account gives 8.5 mV. A factor of 2 in either direction, or the opposite sense, would stand out. With M1 in saturation only the overlap would couple, and the estimate would be 1.1 mV, about an eighth of the simulation, so the channel of the triode input device carries the kick.

The drain and regeneration voltages come from the tt run of the kickback bench with v(xdut.dinp), v(xdut.dinn), v(xdut.rinp), v(xdut.rinn) and v(xdut.tail) added to its wrdata line.

Converter timing
----------------

The converter's figures come from the command benches timing and track on the schematic of ctl_adc5 at ss, 125 C, 2.7 V (page ctl_timing, section Verification). Each kind of figure that the benches derive is compared once here.

Input-to-code time
~~~~~~~~~~~~~~~~~~

tests/cases/timing/second_simulation.sp is a plain ngspice deck written apart from benches/conversion.py. It converts 15.5 LSB with the register set to the complement of code 15 by .ic lines, and measures t_conv directly from D4 falling and D0 rising. Run with the kit's .spiceinit in the working folder, ``ngspice -b tests/cases/timing/second_simulation.sp`` gives the figures of the first column, and the timing bench the second, for the same input.

.. list-table::
   :header-rows: 1

   * - figure
     - second simulation
     - timing bench, centre_15
   * - t_conv
     - 33.92 ns
     - 33.94 ns
   * - DONE rising
     - 36.37 ns
     - 36.39 ns

The bench's figures are from ``signoff sim signoff/ctl_adc5.toml timing -j 6`` at the commit "Read the plates as the strobe starts, before the comparator's own kick reaches them", and the second simulation ran on the same netlists. The two agree within 0.02 ns, although their time steps differ, 0.05 ns against 0.1 ns. A swapped edge or a measure on the wrong node would move t_conv by a gate delay or more, and a factor of 2 by some 17 ns.

Register
~~~~~~~~

The bench's bisection gives the register a setup time of 0.286 ns and a clock-to-output time of 1.192 ns to 90 % of VDD into 100 fF. By hand: a minimum inverter of this kit, NMOS 1 um and PMOS 2 um, takes 91 ps into the next one at this corner (a chain of six in a plain ngspice transient, not kept), which is about 13 kOhm into 10 fF. The setup time is the master's transmission gate and its inverter, two such delays with a little more load, about 0.2 to 0.3 ns. The output inverter, twice as wide, is about 6.5 kOhm into 100 fF, 0.65 ns of RC, and 90 % takes 2.3 RC, 1.5 ns, with the slave's gate and inverter ahead of it. The bench's figures lie within a factor of 1.3 of both estimates.

C4 plates
~~~~~~~~~

The bit driver's NMOS of 8 um is about 13 kOhm / 8 = 1.6 kOhm. The 16 C4 units of row 0 have P floating behind them, so they load the driver with 16 x 7.6 fF in series with the other 47 units of P, about 91 fF, and some wiring, 100 fF in all, or 0.16 ns. Settling to VDD/1024 takes ln 1024 = 6.9 time constants, 1.1 ns, after the latch and the driver have switched, about 0.5 ns. That is 1.6 ns from VALID4, against 1.83 ns for the first crossing in the timing bench at the commit "Take the register's start state from the operating point and its clock-to-output time from the setup search, since forcing the start state broke the operating point at tt and ff_cold".

Track settling
~~~~~~~~~~~~~~

At the bench's full track phase the error is far below the resolution of any hand figure, so the comparison uses a track phase cut to 6 ns. The bench's functions were called with that clock from a Python prompt at ss, 125 C, 2.7 V on 15.5 LSB, a run that is not kept. The input switch conducts from SAMPLE rising, 3.3 ns after CLK, to CLK falling, about 2.7 ns, and the error as CLK falls is 1.08 LSB in row 0 to 1.44 LSB in row 4. By hand, the 1 kOhm source charges the 160 units of CA of the five rows, 1.22 pF, in tau = 1.22 ns, and the five switches in parallel add about 0.9 kOhm. 2.7 ns to 3.0 ns leave e^(-t/tau) of 8 % to 11 % with the source alone, 1.3 to 1.7 LSB of 15.5 LSB, and more with the switches. The bench reads less than the estimate by 20 % to 35 %, because the NMOS switch conducts before SAMPLE reaches VDD/2 and the PMOS takes over at the top of the range. A node that stayed at VSS would read 15.5 LSB and one that read VIN itself 0.

Supply current
--------------

The power bench gives idd_ua = 105.36 uA at tt, 27 C, 3.3 V on the schematic of ctl_adc5, from ``signoff sim signoff/ctl_adc5.toml power --schematic --corner tt --at vdd=3.3 -j 1`` at the commit "Add the power bench: the supply current of 16 conversions of a rising and falling ramp, integrated over 16 whole clock periods in one Gear transient from the operating point". Its 16 conversions sample the centres of the odd codes, each once, so bits 4 to 1 take each of their 16 values once and bit 0 is always 1. The estimate below counts the charge that each part of the converter draws from VDD in one cycle of 200 ns, averaged over these codes.

tests/cases/power/split_supply.sp is a second simulation. It runs the bench's input, clock, loads and transient on a copy of the converter in which the top-plate resets, the sampling switches, the CT drivers, the Cj drivers, the comparators, the bit latches and ctl_timing each have their own supply, and it integrates each supply's current over the same window. Run with the kit's .spiceinit in the working folder, ``ngspice -b tests/cases/power/split_supply.sp`` in that folder gave the last column of the table below, 135 CPU-s, on the netlists of the same commit. The deck has since followed the converter, and the table stays that of the earlier commit. On the netlists of the commit "Hold P at VDD while the input switch ramps the CA plates up from VSS, with the reset widened while they rise, so that the reset no longer draws their charge from VDD", whose deck gives ctl_top_reset the gate ASSIST_B and each CT driver its inverter from CLEAR, the deck gives the top-plate resets 0.39 uA, the sampling switches 0.00 uA, the CT drivers with their inverters 18.41 uA, the Cj drivers 11.76 uA, the comparators 14.17 uA, the bit latches 11.26 uA, ctl_timing 54.65 uA and the converter 110.65 uA (2 min 39 s). The top-plate resets draw almost no net charge, as section Capacitor rows counts. At ff, -40 C, 3.6 V, studies/charge.py shares the charge among the same blocks on the schematic and the extraction (page ctl_adc5, section Supply current).

Capacitor rows
~~~~~~~~~~~~~~

The top plates P and N float through the convert phase, so their charge at the end of each track phase depends on VA alone. Over a window that starts and ends in the same track state, the reset of N therefore draws no net charge: what it gives N as the CT plates fall, it returns as they rise again. The bench's input ends the window where it started for this reason. The reset of P holds P at VDD while the input switch takes the CA plates up from VSS to VA (page Bit slices, section Circuit). At the start of track it restores the charge CA VA that P lost as the CA plates fell at the sampling edge, and it returns the same charge to VDD as they rise again, so over such a window it too draws no net charge. Only its gate ASSIST_B, which widens it while the plates rise, draws C VDD a cycle (section Comparators and logic). The rest of the rows' charge flows through the bottom-plate drivers.

The CT driver of row k lifts BT from VSS to VDD while the reset lifts N from VN to VDD, so it draws CT VN. VN = VDD (1 - CT / C_N) is the level of N at the end of the convert phase, where C_N is the units on N plus 64 fF of comparator input, the cgg of M1 in section Kickback. VN comes to 0.56 to 0.57 VDD in rows 0 to 2 and to 0.58 and 0.60 VDD in rows 3 and 4. The Cj driver of bit j in row k draws Cj VDD (1 - S / C_P) in a cycle with Dj = 0, where S is the sum of Ci over the bits i from k + 1 to j that are 0, and no net charge in a cycle with Dj = 1, whose plates stay at VDD. The unit is 7.61 fF, the kit's 1.5 fF/um2 on 2.2 um x 2.2 um and 40 aF/um on its edge. The drivers' drains add 4.6 fF to each plate net.

The drivers' inputs have slow edges, so the drivers also pass short-circuit charge. HOLD carries 441 fF from an inverter of about 0.64 kOhm, and ZERO4 to ZERO1 carry 270, 207, 144 and 81 fF through about 2.3 kOhm of the bit latch, its 2 um NMOS or its stack of two 10 um PMOS. An edge of 2.75 RC from 0 to 100 % then lasts 0.78 ns on HOLD and 0.5 to 1.7 ns on ZERO. Veendrick's estimate for an unloaded inverter, (4/3) Ipeak (VDD/2 - Vt) t_edge / VDD, with Ipeak = 0.63 mA from the drivers' 16 um PMOS at VGS = VDS = VDD/2 and Vt = 0.6 V, gives 0.21 pC for each edge on HOLD. Each driver sees both edges of its input, the CT drivers in every cycle and the Cj drivers in the cycles with Dj = 0.

Comparators and logic
~~~~~~~~~~~~~~~~~~~~~

Every other net draws C VDD from VDD for each full swing. C is the gate capacitance of the devices that it drives, Cox W L + 2 Cov W with Cox = 4.65 and 4.97 fF/um2 and Cov = 0.30 and 0.17 fF/um for the hv NMOS and PMOS (TOXO and LOV of the kit's models), and 0.19 fF per um of drain or source width on it. The swings per cycle are these.

.. list-table::
   :header-rows: 1

   * - nets
     - full swings per cycle
   * - every net of ctl_timing outside the register, and CK and CKB
     - 1
   * - master of register bit k
     - share of codes with Dk = 1
   * - slave and output of register bit k, with the 100 fF load on Dk
     - half the share of conversions that change Dk, 1/16 to 7/16
   * - RINP, RINN and VALID of a comparator, and one of OUTP and OUTN
     - 1
   * - the ONE side or the ZERO side of a comparator's output gates and of a bit latch
     - share of codes with Dk = 1 or Dk = 0

The nets were added up from the flattened schematic netlist by a script that is not kept. In ctl_timing, STROBE4 to STROBE0 take 3.0 pC, 181 fF each for the gates of the comparators' isolation devices, HOLD 1.46 pC, CLEAR 1.04 pC, RST_B, SAMPLE and SAMPLE_B 0.65 pC, the register with CK and CKB 0.79 pC, the loads on D[4:0] and DONE 0.58 pC and the rest of its nets 2.64 pC. In the bit latches, ZERO4 to ZERO1 take 1.16 of 2.01 pC for the gates of the Cj drivers in the rows below. The device currents come from a plain ngspice run of single hv devices at tt, which is not kept.

Comparison
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - part
     - charge per cycle by hand
     - by hand
     - second simulation
   * - top-plate resets
     - 0
     - 0
     - 0.30 uA
   * - sampling switches (n-well only)
     - 0
     - 0
     - 0.01 uA
   * - CT drivers and plates
     - 1.93 pC plates, 2.07 pC short circuit
     - 20.0 uA
     - 15.3 uA
   * - Cj drivers and plates
     - 1.01 pC plates, 3.46 pC short circuit
     - 22.3 uA
     - 13.2 uA
   * - comparators
     - 1.87 pC
     - 9.4 uA
     - 14.1 uA
   * - bit latches, with the gates of the Cj drivers
     - 2.01 pC
     - 10.1 uA
     - 11.7 uA
   * - ctl_timing, with the 100 fF loads on D[4:0] and DONE
     - 10.14 pC
     - 50.7 uA
     - 50.6 uA
   * - total
     - 22.49 pC
     - 112.4 uA
     - 105.2 uA

The second simulation sums to 105.2 uA against the bench's 105.4 uA, and the estimate to 112.4 uA, 7 % above the bench. A factor of 2, the wrong sign or a window other than 16 whole periods would stand out. Part by part the estimate lies within a factor of 1.7. Less the plates' charge, the simulation gives the drivers about half of Veendrick's short-circuit charge, which holds for an unloaded inverter, and the plates load the drivers' outputs. The comparators draw 1.5 times their node charge, and the estimate leaves out the current through the latch while it regenerates. The capacitor rows' own charge is small, 2.94 pC of the 22.5 pC, 14.7 uA at 3.3 V and 16 uA at 3.6 V, against the 13 uA at 3.6 V of the charge balance in the architecture's section Power.

The schematic holds no wiring. An estimate of the bus alone, at an assumed 0.1 fF/um on the five nets HOLD, CLEAR, RST_B, SAMPLE and SAMPLE_B across the 428 um of the layout, with the STROBE and ZERO nets and about 2 fF on each net of ctl_timing, gave about 8 uA more. The extracted converter draws 1.9 times the schematic's current instead, because the wiring inside the cells, two fifths of it on the arrays' bottom plates, carries four times the bus's charge (page ctl_adc5, section Supply current).
