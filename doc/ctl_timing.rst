ctl_timing
==========

ctl_timing makes every phase of the converter from CLK, fires the comparators of the five rows in turn, and holds the output code in a register that DONE announces. It is built of eight gate cells of sg13_hv_nmos and sg13_hv_pmos devices, which xschem/logic.py types out together with the cell's schematic.

Design
------

CLK high is the track phase, and its falling edge is the sampling instant. Two short delays make two late copies of the buffered clock, TRACK_1 and TRACK_2, and the phases come from TRACK and those copies.

.. list-table::
   :header-rows: 1

   * - phase
     - made as
     - at the sampling edge
     - at the start of track
   * - RST_B
     - inverse of TRACK
     - rises first, releasing the top plates
     - falls first, resetting the top plates to VDD
   * - SAMPLE, SAMPLE_B
     - AND of TRACK_1 and TRACK_2, and its inverse
     - SAMPLE falls once TRACK_1 falls, after RST_B
     - SAMPLE rises once TRACK_2 rises, after HOLD has fallen
   * - HOLD
     - NOR of TRACK_1 and TRACK_2
     - rises once TRACK_2 falls, after the input switch has opened
     - falls once TRACK_1 rises
   * - CLEAR
     - inverse of HOLD, one gate later
     - falls after HOLD rises
     - rises after HOLD falls, clearing the bit latches
   * - STROBE4
     - AND of RST_B and HOLD delayed by a long delay cell
     - rises once the CA and CT plates have settled at VSS
     - falls with RST_B
   * - STROBEk, k from 3 down to 0
     - AND of RST_B and VALID(k+1) delayed by a long delay cell
     - rises once row k+1 has decided and every lower row has settled
     - falls with RST_B

The ripple delays stand in ctl_timing, as the plan's cell list has it. Each covers the bit latch, the bit driver and the settling of the Cj plates of every lower row after a row has decided. Every strobe is gated by RST_B, so all comparators reset together at the start of track, before CLEAR clears the bit latches.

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
     - sample clock, high is track, falling edge samples
   * - VALID4 to VALID1
     - input
     - VALID of the comparators of rows 4 to 1
   * - ONE4 to ONE0
     - input
     - ONE rails of the bit latches, the code's bits
   * - ZERO0
     - input
     - ZERO rail of bit latch 0, which with ONE0 makes DONE
   * - RST_B, SAMPLE, SAMPLE_B, HOLD, CLEAR
     - output
     - the phases of every slice, as the page Bit slices gives them
   * - STROBE4 to STROBE0
     - output
     - the strobes of the comparators of rows 4 to 0
   * - D4 to D0
     - output
     - output code, valid from DONE rising to the next DONE rising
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
     - clock input, DONE path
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
     - the two clock copies, the register's setup delay
   * - ctl_delay
     - two inverters of NMOS 0.5 um and PMOS 1 um, 2 um long
     - start delay, the four ripple delays, the DONE delay
   * - ctl_dff
     - 18 devices: two transmission gates, two clocked feedback loops and an output inverter of 2 um and 4 um
     - the register

Layout
------

ctl/timing.py flattens the 41 gate instances into their 196 devices and lays them out as one strip, each gate's NMOS above its PMOS, from left to right in the netlist's order. The NMOS stand in one ptap ring and the PMOS in one N-well with an ntap ring, and the 99 signal nets are packed into six shared rows of the channel between VDD and VSS tracks that run the whole strip (molcap, section on channels). The strip is 322.34 um long and 20.17 um high, 6,501.6 um2, from ``signoff run signoff/ctl_adc5.toml --only drc,lvs,pex`` at the commit "Lay out ctl_timing as one strip of its gates' devices with a channel of packed shared rows", which passes drc, lvs and pex. It is long and low so that it can stand along the row of the five slices.
