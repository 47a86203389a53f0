ctl_timing
==========

ctl_timing makes every phase of the converter from CLK, fires the comparators of the five rows in turn, and holds the output code in a register that DONE announces. It is built of twelve gate cells of sg13_hv_nmos and sg13_hv_pmos devices, which xschem/logic.py types out together with the cell's schematic.

Design
------

CLK high is the track phase, and its falling edge is the sampling instant. Two short delay cells make two late copies of the buffered clock TRACK, TRACK_1 and TRACK_2. CONVERT is the inverse of TRACK. The phases come from TRACK and its copies, so that P is released first at the sampling edge and the CA plates rise slowly under the widened reset of P at the start of track (page Bit slices, section Circuit).

.. list-table::
   :header-rows: 1

   * - phase
     - made as
     - at the sampling edge
     - at the start of track
   * - CLEAR
     - OR of TRACK and TRACK_2
     - falls once TRACK_2 falls, with HOLD rising, and takes the CT plates to VSS
     - rises first, clearing the bit latches, so that the Cj plates return to VDD while P floats, and returns the CT plates to VDD while N floats
   * - RST_B
     - NAND of TRACK and TRACK_2, buffered
     - rises first, releasing P
     - falls once TRACK_2 rises, resetting P to VDD
   * - HOLD
     - inverse of TRACK_2
     - rises once TRACK_2 falls, after the input switch has opened
     - falls once TRACK_2 rises
   * - SAMPLE, SAMPLE_B
     - AND of TRACK_1 and TRACK_2, and its inverse, each through a driver whose edge at the start of track is slow
     - SAMPLE falls once TRACK_1 falls, after RST_B, and SAMPLE_B releases N
     - SAMPLE ramps up and SAMPLE_B ramps down from TRACK_2, so that the input switch turns on gradually, and SAMPLE_B resets N to VDD
   * - ASSIST_B
     - NAND of the reset window, TRACK and TRACK_2, and RAMP_OPEN, buffered
     - stays high
     - falls with RST_B, widening the resets of P and N, and rises once SAMPLE_B has ramped down
   * - RAMP_DONE
     - internal: inverse of SAMPLE_B through ctl_ramp_end, whose threshold lies near VSS
     - falls as SAMPLE_B rises
     - rises near the end of SAMPLE_B's ramp and then pulls SAMPLE_B to VSS through its driver. RAMP_OPEN, its inverse, completes its rise through the gate OPEN, so that both reach their rails in one step.
   * - STROBE4
     - AND of CONVERT and HOLD delayed by a long delay cell
     - rises once the CA and CT plates have settled at VSS
     - falls with CONVERT
   * - STROBEk, k from 3 down to 0
     - AND of CONVERT and VALID(k+1) delayed by the longest delay cell
     - rises once row k+1 has decided and every lower row has settled
     - falls with CONVERT

CLEAR falls only with TRACK_2 at the sampling edge, once P and N are released, because its edge couples into the CA plates and VIN, and a kick that reached the plates before P was released would move every transition.

The ripple delays stand in ctl_timing, as the plan's cell list has it. Each covers the bit latch, the bit driver and the settling of the Cj plates of every lower row after a row has decided, with about twice the time that the C4 plates of row 0 take. Delays of 2 um devices, as first drawn, left only 1.3 to 1.4 times that time at every corner (section Budget of the conversion). Every strobe is gated by CONVERT, so all comparators reset together at the start of track. CLEAR clears the bit latches at the same time, and a latch's CLEAR input overrides its SET input, so a comparator still deciding cannot set it again.

The register is five positive-edge master-slave flip-flops with clocked feedback, so it holds its code statically. It is clocked by an internal strobe CK, never by the DONE pin. CK rises after either rail of bit latch 0 has risen, through a NOR, an inverter, a short delay cell and the two clock buffers, so that D0 reaches the register ahead of CK by more than the register's setup time. The register takes D[4:0] from the ONE rails. DONE rises after CK through a long delay cell and two inverters, later than the register's slowest clock-to-output time at the rated load, so a user register clocked by DONE stores the new code. CK and DONE fall when CLEAR clears bit latch 0 at the start of track, and the register keeps its code until the next CK.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - CLK
     - input
     - sample clock, 5 MHz at 50 % duty, high is track, falling edge samples. CLK must stay low until DONE has risen.
   * - VALID4 to VALID1
     - input
     - VALID of the comparators of rows 4 to 1
   * - ONE4 to ONE0
     - input
     - ONE rails of the bit latches, the code's bits
   * - ZERO0
     - input
     - ZERO rail of bit latch 0, which with ONE0 makes DONE
   * - RST_B, ASSIST_B, SAMPLE, SAMPLE_B, HOLD, CLEAR
     - output
     - the phases of every slice, as the page Bit slices gives them
   * - STROBE4 to STROBE0
     - output
     - the strobes of the comparators of rows 4 to 0
   * - D4 to D0
     - output
     - output code, valid from DONE rising until the register takes the next code, shortly before the next DONE rises
   * - DONE
     - output
     - rises when the code is ready
   * - VDD
     - supply
     - 2.7 to 3.6 V
   * - VSS
     - supply
     - ground and substrate

The subcircuit's ports are in the order of this table. The rated load of each of D4 to D0 and DONE is 100 fF.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - cell
     - devices, all 0.45 um long unless stated
     - used for
   * - ctl_inv
     - NMOS 1 um, PMOS 2 um
     - clock input, phase gating, DONE path
   * - ctl_inv_x4
     - NMOS 4 um and PMOS 8 um, two fingers each
     - phase and strobe drivers, register clock, DONE
   * - ctl_inv_x8
     - NMOS 8 um in two fingers, PMOS 16 um in four
     - HOLD and CLEAR, which load every slice
   * - ctl_nand2, ctl_nor2
     - NAND of 2 um devices, NOR of 1 um NMOS and 4 um PMOS
     - phase gates, strobe gating, DONE
   * - ctl_delay_short
     - two inverters of NMOS 0.5 um and PMOS 1 um, 1 um long
     - the clock copies TRACK_1 and TRACK_2, the register's setup delay
   * - ctl_delay
     - two inverters of NMOS 0.5 um and PMOS 1 um, 2 um long
     - start delay, DONE delay
   * - ctl_delay_long
     - two inverters of NMOS 0.5 um and PMOS 1 um, 2.5 um long
     - the four ripple delays
   * - ctl_inv_slow_rise
     - NMOS 4 um in two fingers, PMOS 0.5 um and 2 um long
     - SAMPLE, whose rise is the ramp
   * - ctl_ramp_fall
     - PMOS 8 um in two fingers, NMOS 0.5 um and 4 um long, and a stack of two 2 um NMOS from the output with gates IN and FINISH
     - SAMPLE_B, whose fall is the ramp and ends with FINISH
   * - ctl_ramp_end
     - NMOS 4 um in two fingers, PMOS 0.5 um and 8 um long, and a 1 um PMOS from the output with gate OPEN
     - RAMP_DONE, the end of SAMPLE_B's ramp
   * - ctl_dff
     - 18 devices: two transmission gates, two clocked feedback loops and an output inverter of 2 um and 4 um
     - the register

Layout
------

ctl/timing.py flattens the 52 gate instances into their 225 devices and lays them out as one strip, each gate's NMOS above its PMOS, from left to right in the netlist's order. The NMOS stand in one ptap ring and the PMOS in one N-well with an ntap ring, and the 113 signal nets are packed into seven shared rows of the channel between VDD and VSS tracks that run the whole strip (molcap, section on channels). The strip is 382.81 um long and 20.61 um high, 7,889.7 um2, from ``signoff run signoff/ctl_adc5.toml`` at the commit "Hold P at VDD while the input switch ramps the CA plates up from VSS, with the reset widened while they rise, so that the reset no longer draws their charge from VDD", which passes drc, lvs and pex. It is long and low so that it can stand along the row of the five slices.

Verification
------------

The converter's schematic ctl_adc5 holds the five slices and ctl_timing. The command benches of the table below run it (benches/conversion.py). A conversion starts from the operating point with CLK high and VIN applied through 1 kOhm, so the track phase has settled at t = 0. CLK falls at 1 ns, at 5 MHz and 50 % duty, and rises again at 101.05 ns. D4 to D0 and DONE each carry the rated load, and the run stops once DONE has risen. The time step is capped at 0.1 ns. Each bench finds the operating point once at each corner and supply, with VIN at VDD/2, and every conversion starts Newton from its node voltages, so the bit latches and the register start in the same states at every input and no conversion needs gmin stepping (page CI budget, section Cost of a conversion). Each bench runs its conversions at a point in one one-thread ngspice process.

.. list-table::
   :header-rows: 1

   * - bench
     - inputs
     - rows
   * - linearity (benches/linearity.py)
     - both ends of a bracket on each of the 31 transitions, slid or halved where the bracket needs it (page ctl_adc5, section Linearity)
     - dnl, inl, done_before_clock, code_before_done, d0_setup, plates_before_strobe, codes_right
   * - timing (benches/timing.py)
     - 1/64 LSB either side of the transition into code 16, which the MSB row decides, and of the transition into code 1, which the LSB row decides, 1/8 LSB below the transitions into codes 11 and 6, the centres of codes 9 and 10, and the centre of the code that differs in every bit from the register's start word
     - t_conv
   * - track (benches/track.py)
     - the 32 code centres, at ss, 125 C, 2.7 V only
     - track_settling
   * - metastable4 to metastable0 (benches/metastable.py ROW)
     - a bisection on the transition of its row, into codes 16, 24, 20, 18 and 17 for rows 4 to 0
     - metastable_codes4 to metastable_codes0
   * - overvoltage (benches/overvoltage.py)
     - 0, 32, 0, 32, 15.5 and 32 LSB in one transient of six whole periods, which does not stop at DONE (page ctl_adc5, section Top-plate voltages)
     - plate_peak, gate_peak

t_conv runs from CLK falling through VDD/2 to the last bit of D[4:0] settling within 10 % of its rail. The register holds a state from the operating point, which may already equal some bits of the new code, so the code counts as settled no earlier than the register's strobe plus its clock-to-output time. The timing and linearity benches each find the register's setup time and clock-to-output time at the rated load by a bisection on the arrival of D4 (benches/register.sp) at their own corner and supply, on the ctl_timing of the converter's schematic, or on signoff's extraction of ctl_timing alone once the converter is extracted flat (page ctl_adc5, section Timing after extraction). Each run of the bisection stops at 16 ns, 2.8 ns after the strobe at ss, 125 C, 2.7 V after extraction. D4 above 90 % of VDD then counts as captured, and an arrival so close to the strobe that D4 is still between 10 % and 90 % counts as missed, which can only lengthen the setup time. d0_setup is the time by which D0 settles within 10 % of VDD before the strobe, less that setup time. plates_before_strobe is the largest distance of the plates of bit k + 1 in row k from their rail as STROBEk passes 10 % of VDD, in LSB at P. codes_right requires every conversion of the linearity bench to return one of the two codes of the transition that it brackets. The timing bench refuses a conversion whose code the model does not allow, so t_conv is never taken from a wrong code.

Inputs of the timing bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

The timing bench ran 36 inputs at each point until the linearity bench took over its own rows: the 32 code centres and the four inputs beside the transitions into codes 16 and 1. On the extraction of the layout of the commit "Test the bus's row order: rows of nets that fall at the sampling edge first, then the input's, then the rest" (``signoff sim signoff/ctl_adc5.toml timing -j 6`` on that commit), the input 1/64 LSB above the transition into code 16 was the slowest at all six points, and the centre of code 10, or of code 9 at ff, -40 C, 3.6 V, the slowest centre. The linearity bench on the same layout (``signoff sim signoff/ctl_adc5.toml linearity -j 6`` on that commit with the bench added) found its slowest conversion 1/8 LSB below the transition into code 11 at four points and below the transition into code 6 at the other two, 0.13 ns slower than the timing bench's slowest at ss, 125 C, 2.7 V and at ff, -40 C, 3.6 V. The bench now keeps the four inputs beside the two transitions, those two inputs of the linearity bench, the two centres, and the centre of the code that differs in every bit from the register's start word, which the bench reads from the D pins of its node set, so that the register changes every bit. The start word was 31 at three points and 18, 0 and 3 at the others, so the bench runs nine conversions at each point. The linearity bench prints the input and t_conv of its own slowest conversion as information (page ctl_adc5, section Linearity).

The figures below are those of the schematic, from the timing bench with its 36 inputs, before the linearity bench took over its own rows. The rows are now judged on the extracted converter, whose figures are on the page ctl_adc5. The schematic's come from ``signoff sim signoff/ctl_adc5.toml timing -j 6`` at the commit "Read the plates as the strobe starts, before the comparator's own kick reaches them".

.. list-table::
   :header-rows: 1

   * - corner, VDD
     - t_conv
     - DONE before CLK rises
     - D settled before DONE
     - D0 slack
     - register setup
     - clock to output
     - plates at the strobe
     - codes
   * - ss, 125 C, 2.7 V
     - 34.49 ns
     - 64.11 ns
     - 1.388 ns
     - 1.504 ns
     - 0.286 ns
     - 1.192 ns
     - 0.0085 LSB
     - right
   * - ss, 125 C, 3.6 V
     - 25.72 ns
     - 73.28 ns
     - 0.995 ns
     - 1.100 ns
     - 0.227 ns
     - 0.941 ns
     - 0.0117 LSB
     - right
   * - tt, 27 C, 2.7 V
     - 24.26 ns
     - 74.79 ns
     - 0.937 ns
     - 1.071 ns
     - 0.217 ns
     - 0.850 ns
     - 0.0097 LSB
     - right
   * - tt, 27 C, 3.6 V
     - 18.07 ns
     - 81.23 ns
     - 0.694 ns
     - 0.780 ns
     - 0.180 ns
     - 0.653 ns
     - 0.0132 LSB
     - right
   * - ff, -40 C, 2.7 V
     - 17.93 ns
     - 81.40 ns
     - 0.657 ns
     - 0.780 ns
     - 0.184 ns
     - 0.637 ns
     - 0.0094 LSB
     - right
   * - ff, -40 C, 3.6 V
     - 13.45 ns
     - 86.03 ns
     - 0.496 ns
     - 0.593 ns
     - 0.146 ns
     - 0.489 ns
     - 0.0133 LSB
     - right

The specification allows 200 ns for t_conv, and the design target for CLK fall to DONE is 80 ns at ss, 125 C, 2.7 V. The slowest input at that corner is 1/64 LSB above the transition into code 1. The plates come closest to their limit of 1/64 LSB at 3.6 V, where the ripple delay is shortest against the plates' settling.

Budget of the conversion
------------------------

The timing bench prints the parts of CLK fall to DONE for its slowest input. At ss, 125 C, 2.7 V, from the same run:

.. list-table::
   :header-rows: 1

   * - interval
     - plan's budget
     - measured on the schematic
   * - CLK fall to HOLD
     - 5 ns to the bottom plates switched
     - 3.56 ns
   * - HOLD to STROBE4, the start delay
     -
     - 2.77 ns
   * - each decision, STROBE to VALID
     - 6 ns
     - 1.66 ns in row 4 to 2.88 ns in row 0
   * - VALID(k+1) to STROBE(k), the ripple delay
     - 8 ns for the bit driver and lower-row settling
     - 3.55 ns, of which the C4 plates of row 3 take 1.82 ns at the slowest input to come within VDD/1024 of VSS
   * - VALID0 to DONE
     - 5 ns for DONE and the register
     - 5.05 ns
   * - CLK fall to DONE
     - 80 ns
     - 35.89 ns

VALID0 to DONE is 0.05 ns over its line, and the start delay, which the plan's table counts with the first row, leaves the total well inside. The extracted comparator decides 1.7 to 1.8 times as slowly as its schematic (page ctl_comparator, section Extracted figures), which would take the five decisions from 10.3 ns to about 18 ns and the total to about 44 ns. With microvolt inputs at a row's own trip point, the schematic's decisions take up to 4.8 ns at this corner (section Metastable inputs), about 8.5 ns once extracted, which one row at a time can add without reaching the target.

With delays of 2 um devices, as first drawn, the ripple delay was 2.63 ns at this corner against the 1.83 ns that the plates took, 1.4 times, and 1.01 ns against 0.76 ns at ff, -40 C, 3.6 V, 1.3 times, in the same bench at the commit "Take the register's start state from the operating point and its clock-to-output time from the setup search, since forcing the start state broke the operating point at tt and ff_cold". The delays of 2.5 um devices give 1.8 to 2.0 times the plates' time at those two points.

Track settling
--------------

The track bench gives each code centre a convert phase of 10 ns, in which HOLD takes every CA plate to VSS, and then the full track phase of 100 ns. It reads VIN less the CA plates of every row as CLK falls, before any switch of the sampling edge moves. The charge injection of that edge is an offset, which the offset and linearity benches measure. At ss, 125 C, 2.7 V (``signoff sim signoff/ctl_adc5.toml track --corner ss_hot``, at the commit "Add the converter's timing, track-settling and microvolt benches, run as one ngspice process per conversion", with the bench's check of the start raised to a quarter LSB), the largest error is 3.0e-5 LSB, at 0.5 LSB in row 4, against the row's 1/64 LSB. Each slice has its own input switch, so the 1 kOhm source and the five switches in parallel charge 160 units in about 2.3 ns, and 100 ns is some 40 time constants.

Metastable inputs
-----------------

The microvolt bench bisects VIN on one transition of each row, into codes 16, 24, 20, 18 and 17, from a bracket of 1/8 LSB either side of the model's transition, widened by 1/4 LSB at a time when the converter's own offset lies outside it, down to a bracket of 4 uV. Every conversion runs to DONE, and the row's metastable_codes fails if any of them gives a code other than the transition's two. Each row is a bench of its own, metastable4 to metastable0, which runs ``python3 benches/metastable.py`` with the row as its argument, so that signoff runs the fifteen bisections of the three corners side by side. The runs named below ran the five rows of a corner as one bench. The last conversions at both ends of each bracket lie within a few microvolts of that row's own trip point, where its comparator decides most slowly. At each corner's own supply (``signoff sim signoff/ctl_adc5.toml metastable -j 2`` at the commit "Judge the C4 plates by their level as STROBE3 rises, because later switching kicks them across the band after they first settle"):

.. list-table::
   :header-rows: 1

   * - corner, VDD
     - codes
     - final brackets
     - widened brackets
     - slowest decision, row 4 to row 0
     - row 4 to row 0 trip points against the model
   * - ss, 125 C, 2.7 V
     - right
     - 2.6 uV
     - 0
     - 4.42, 4.48, 4.78, 4.56, 4.39 ns
     - +10.4, +8.4, +5.8, +4.8, +4.3 mV
   * - tt, 27 C, 3.3 V
     - right
     - 3.1 uV
     - 1
     - 2.48, 2.50, 2.28, 2.44, 1.74 ns
     - +15.4, +12.8, +7.9, +6.4, +6.4 mV
   * - ff, -40 C, 3.6 V
     - right
     - 3.4 uV
     - 1
     - 1.73, 1.51, 1.63, 1.65, 1.24 ns
     - +10.8, +15.4, +8.7, +7.5, +5.3 mV

Every conversion of the three runs gave one of its transition's two codes, so no undecided upper bit reached a lower row. The trip points lie above the model's by 0.05 to 0.15 LSB, most in the upper rows, whose nodes carry the fewest units. This is the converter's systematic offset on the schematic. After extraction the trip points lie within 0.03 LSB of the model at ss, 125 C, 2.7 V (page ctl_adc5, section Transitions against the model and the capacitances).
