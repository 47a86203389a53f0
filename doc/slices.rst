Bit slices
==========

ctl_slice0 to ctl_slice4 are the five rows of the converter, ctl_slice4 deciding the MSB and ctl_slice0 the LSB. Each slice holds the row's two capacitor arrays, the top-plate reset, the input switch, the bottom-plate drivers, a ctl_comparator and the dual-rail bit latch. All devices are sg13_hv_nmos, sg13_hv_pmos and cap_cmim.

Design
------

Row k compares the node P, which carries CA and the feedback groups Cj of the bits above it, with the node N, which carries CT and the dummy CD. P and N are the top plates of their units, and the bottom plates are driven. The unit counts come from ctl/weights.py, and spice/rows.py types out each row's subcircuit ctl_rowK and each slice's top ctl_sliceK from them. The committed files in spice/ are that script's output, and the build writes them again into build/generated.

.. list-table::
   :header-rows: 1

   * - slice
     - P groups (units)
     - N groups (units)
     - grid a side
     - inner dummies a side
     - ring dummies a side
   * - ctl_slice4
     - CA 32
     - CT 16, CD 16
     - 4 x 8
     - 0
     - 28
   * - ctl_slice3
     - CA 32, C4 16
     - CT 24, CD 24
     - 6 x 8
     - 0
     - 32
   * - ctl_slice2
     - CA 32, C4 16, C3 8
     - CT 28, CD 28
     - 7 x 8
     - 0
     - 34
   * - ctl_slice1
     - CA 32, C4 16, C3 8, C2 4
     - CT 30, CD 30
     - 6 x 10
     - 0
     - 36
   * - ctl_slice0
     - CA 32, C4 16, C3 8, C2 4, C1 2
     - CT 31, CD 31
     - 7 x 9
     - 1
     - 36

An inner dummy has its top plate on the node and its bottom plate on VSS. Both nodes carry the same number, so it attenuates both inputs alike and moves no threshold.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VIN
     - input
     - analog input, sampled on the CA bottom plates
   * - RST_B
     - input
     - low resets P to VDD; rises first at the sampling edge
   * - ASSIST_B
     - input
     - low widens the resets of P and N to VDD while the CA bottom plates rise at the start of track
   * - SAMPLE, SAMPLE_B
     - input
     - high and low while the CA bottom plates follow VIN, each reached by a slow ramp; SAMPLE_B low also resets N to VDD
   * - HOLD
     - input
     - high takes the CA bottom plates to VSS
   * - STROBE
     - input
     - high fires the comparator, low resets it
   * - CLEAR
     - input
     - high clears both rails of the bit latch and takes the CT bottom plates to VDD, low takes them to VSS
   * - Z4 down to Z(k+1)
     - input
     - the ZERO rails of the rows above; Zj high takes the Cj plates to VSS
   * - ONE
     - output
     - bit latch rail, high once the row has decided Dk = 1
   * - ZERO
     - output
     - bit latch rail, high once the row has decided Dk = 0
   * - VALID
     - output
     - the comparator's VALID, high once it has decided
   * - VDD
     - supply
     - 2.7 to 3.6 V
   * - VSS
     - supply
     - ground and substrate

The subcircuit's ports are in the order of this table. ctl_slice4 has no Z inputs.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - devices
   * - Xrow
     - ctl_rowK (generated)
     - the units of both arrays, the inner dummies and the two dummy rings
   * - Xreset
     - ctl_top_reset
     - MRP from P and MRN from N to VDD, PMOS 2 um / 0.45 um, gates RST_B and SAMPLE_B. MAP from P and MAN from N to VDD, PMOS 8 um / 0.45 um in two fingers, both with the gate ASSIST_B
   * - Xsampler
     - ctl_sampler
     - MSN 2 um and MSP 4 um / 0.45 um from VIN to BA, and MH 8 um / 0.45 um in two fingers from BA to VSS, gate HOLD
   * - Xdriver_T, Xdriver_j
     - ctl_bit_driver
     - inverter of NMOS 8 um in two fingers and PMOS 16 um in four, both 0.45 um long. It drives BT from CLEAR through Xclear_b, a ctl_inv of NMOS 1 um and PMOS 2 um, so that BT follows CLEAR, and each Cj group Bj from Zj, so that the Cj plates stay at VDD until the ZERO rail of row j rises
   * - Xcomparator
     - ctl_comparator
     - INP on N and INN on P, so that ONE means V(N) above V(P), which is Dk = 1
   * - Xlatch
     - ctl_bit_latch
     - per rail a set NOR and an output NOR, so that a rail rises with its SET input, holds after SET falls, and falls only when CLEAR rises

The slice expects the phases in this order at the sampling edge: RST_B rises and releases P, then SAMPLE falls and SAMPLE_B rises, which releases N, then HOLD rises and CLEAR falls. A Zj may rise only after HOLD, because the charge equations need the Cj plates at VDD while the top plates are released. STROBE rises once BA has settled at VSS.

At the start of the track phase the CA plates rise from VSS to the input under P, which the reset holds at VDD. The charge that they couple onto P can leave only through the reset devices, with P above VDD, so the plates rise slowly and the reset is widened while they do. The phases come in three steps:

1. CLEAR rises and clears the bit latches, and the Cj plates return to VDD while P floats and HOLD still holds the CA plates at VSS. That takes P back to VDD - CA VA/Ctot, its level after the sampling edge, at or below VDD. The CT plates return with CLEAR while N floats, so that the reset of N later only tops it up. They return while HOLD still holds the CA plates, because their wiring couples into the CA plates' net, which would lift released plates and P with them.
2. HOLD, RST_B and ASSIST_B fall together. MRP and MAP take P to VDD, and MAN takes N there, while the released CA plates float.
3. From the same edge SAMPLE ramps up and SAMPLE_B ramps down, and the input switch takes the CA plates up to the input. The NMOS switch follows its gate ramp less a threshold, and the PMOS switch carries the top of the range as its gate falls. Once SAMPLE_B has ramped down, ctl_timing pulls it to VSS and ASSIST_B rises, and MRP and MRN hold P and N alone until the sampling edge.

The charge that the rising CA plates lift off P flows back into VDD, and P rises above VDD only by the drop that this current makes across the reset devices. Over a window that starts and ends in the same track state the reset of P thus draws no net charge (page Hand calculations, section Capacitor rows). ctl_timing makes these phases, as its page describes, and page ctl_adc5, section Top-plate voltages, gives the voltages that P, N and the comparator's input device reach.

Layout
------

ctl/slice.py draws each slice from its netlist. The N array stands left of the slice's axis and the P array right of it, as mirror images: both have the same grid, ring, straps and top-plate exit, and the P array is the N array's cell drawn with its own groups and mirrored. Only the bottom-plate tracks under the units differ, and the Metal5 plates shield the top plates from them. The trunks of the bottom plates leave on the outer sides.

The comparator stands below the arrays, on the axis. Below it lies a strip with the NMOS of the switches, drivers and latch on top in a ptap ring, a channel of Metal3 tracks, and the PMOS underneath in one N-well with an ntap ring. MAN and MAP stand mirrored on each side of the axis with MRN and MRP beside them, and P and N share a split row of the channel between two VDD tracks. ASSIST_B's track runs the whole width of the channel, so that its wire to the converter's bus leaves clear of the P and N tracks and the axis stays free for RST_B's.

The slice's nets reach the strip's channel by Metal5 drops: the trunks straight down from the arrays, and the comparator's nets from its own tracks. The top plates leave each array on TopMetal2 over the ring, come down to Metal5 below it, jog to mirrored places on the comparator's INP and INN tracks and go on down to the split row. Every other drop keeps 3 um from them, because a supply drop running beside one top-plate wire alone couples to that node only. A first layout without that distance left dC of up to 5.4 fF, in ctl_slice4.

The areas are those of ``signoff run signoff/ctl_adc5.toml`` at the commit "Hold P at VDD while the input switch ramps the CA plates up from VSS, with the reset widened while they rise, so that the reset no longer draws their charge from VDD".

.. list-table::
   :header-rows: 1

   * - cell
     - area
   * - ctl_slice4
     - 6,153 um2
   * - ctl_slice3
     - 6,868 um2
   * - ctl_slice2
     - 7,313 um2
   * - ctl_slice1
     - 8,496 um2
   * - ctl_slice0
     - 8,329 um2

P and N balance
---------------

A difference dC between the wiring capacitance of P and N moves a row's threshold. With the row's units and their wiring, V(N) = VDD - CT VDD / Ctot, and a capacitance dC more on P scales its input and feedback terms, so the threshold moves by 2^N (CT/CA) dC/Ctot of VA, which is 31 dC/Ctot LSB in row 0. The benches balance0 to balance4 (benches/balance.py) read each extracted slice, add up every wiring capacitance on P and on N, and report the shift, against the project's own rows parasitic_balance0 to parasitic_balance4 of at most 0.1 LSB either way. The sum treats a coupling to a moving net as if it were to ground, so the figure is an estimate; the offset bench measures the whole effect on ctl_slice0.

Run: ``signoff run signoff/ctl_adc5.toml`` at the commit "Hold P at VDD while the input switch ramps the CA plates up from VSS, with the reset widened while they rise, so that the reset no longer draws their charge from VDD".

.. list-table::
   :header-rows: 1

   * - slice
     - wiring on P
     - wiring on N
     - dC
     - Ctot of N
     - threshold shift
   * - ctl_slice4
     - 32.77 fF
     - 32.50 fF
     - 0.270 fF
     - 276.1 fF
     - 0.016 LSB
   * - ctl_slice3
     - 39.19 fF
     - 38.87 fF
     - 0.315 fF
     - 404.3 fF
     - 0.019 LSB
   * - ctl_slice2
     - 42.41 fF
     - 42.09 fF
     - 0.322 fF
     - 468.4 fF
     - 0.019 LSB
   * - ctl_slice1
     - 44.16 fF
     - 43.85 fF
     - 0.313 fF
     - 500.6 fF
     - 0.019 LSB
   * - ctl_slice0
     - 45.27 fF
     - 44.98 fF
     - 0.287 fF
     - 524.5 fF
     - 0.017 LSB

Hand calculation at row 0: N carries 63 units (CT 31, CD 31 and one inner dummy) of 7.611 fF each (1.5 fF/um2 on 2.2 um x 2.2 um and 0.04 fF/um on its edge, from the kit's technology file) and 44.98 fF of wiring, which is 524.5 fF. The shift is 32 x 31/32 x 0.287 fF / 524.5 fF = 0.0170 LSB, as the bench gives. tests/test_balance.py holds the same calculation on a small written netlist, 3 x 1 fF / 47.872 fF = 0.0627 LSB.

In the extraction, each unit's top plate couples about 0.30 fF to the bottom plates of its neighbours. On P that capacitance goes to the nets of CA and Cj in proportion to their units, and on N to the nets of CT and CD, so it scales every group alike and moves no threshold. The largest difference left in row 0 lies in the comparator's input pair: 1.56 fF from INN to DINN on P against 1.32 fF from INP to DINP on N. MAP and MAN overlap P and N alike with their common gate ASSIST_B, which stays at VDD from before the sampling edge to the end of the conversion, so the pair acts as equal capacitance to ground on both nodes, which the sum counts alike.

Offset
------

The bench offset (benches/offset.sp, with the post script benches/offset.py) measures the input-referred offset of ctl_slice0 at the transition into code 15, which row 0 decides with D4 = 0 and D3 = D2 = D1 = 1. Each transient starts from the operating point in track with VIN applied and ASSIST_B at VDD, as at the end of a track phase. RST_B rises at 1 ns, SAMPLE falls at 1.5 ns, HOLD rises and CLEAR falls at 2 ns, Z4 rises at 3 ns to take the C4 plates to VSS, STROBE rises at 8 ns, and the rails ONE and ZERO are read at 16 ns. The deck brackets the model's transition by 0.5 LSB either side, widens an end by 0.5 LSB at a time up to four times when a sample's offset lies outside, and bisects VIN to 1/128 LSB. The post script prints offset_lsb, the transition found less the one of ctl/model.py, in LSB of VDD/32. A run without a clear decision, with a rail high before the strobe, or whose bracket can't be found is void.

The specification row offset_sigma takes the sigma of 40 fixed-seed samples at tt, at 2.7 V and 3.6 V. Run: ``signoff run signoff/ctl_adc5.toml`` at the commit "Hold P at VDD while the input switch ramps the CA plates up from VSS, with the reset widened while they rise, so that the reset no longer draws their charge from VDD", on the extracted ctl_slice0.

.. list-table::
   :header-rows: 1

   * - VDD
     - sigma
     - mean
     - least
     - greatest
     - widened brackets
   * - 2.7 V
     - 0.106 LSB
     - 0.105 LSB
     - -0.129 LSB
     - 0.332 LSB
     - 0 of 40
   * - 3.6 V
     - 0.108 LSB
     - 0.117 LSB
     - -0.105 LSB
     - 0.395 LSB
     - 0 of 40

The row's limit is 0.2 LSB. The comparator alone gives, in the same run, 3.66 mV and 4.19 mV of sigma (row comparator_offset). The LSB at the comparator, from the extracted row capacitance, is VDD/32 x CA/C(P), where C(P) is 63 units of 7.611 fF and 45.30 fF of wiring, 524.8 fF, and CA is 243.6 fF: 39.16 mV at 2.7 V and 52.21 mV at 3.6 V. The comparator thus accounts for 0.093 LSB and 0.080 LSB of the slice's 0.106 LSB and 0.108 LSB. The rest comes from the units' mismatch, the reset switches and the comparator's own gate capacitance, which the extracted wiring leaves out and which makes the LSB at the comparator smaller still.

Systematic offset
-----------------

The first slices, whose comparator tail MT was off in reset and whose bottom-plate switches were a quarter as wide, showed a systematic offset of +0.64 LSB to +0.99 LSB at the transitions into codes 1, 15, 17 and 31, from copies of the offset deck set to each transition and run with plain ngspice on the schematic at tt, 2.7 V. The charge on P and N was right: at the model's transition into code 15, V(N) - V(P) was 13 uV just before the strobe. The offset came from the strobe. With MT off, the pair's tail and drains floated and followed the top plates down to about -0.41 V while they fell from VDD to 1.5 V. At the strobe they jumped to +0.3 V and +0.9 V and kicked both inputs up by about 0.2 V. P, whose bottom plates all reach their rails through switches, rose about 65 mV more than N, half of whose units (CD) are tied straight to VSS, and the comparator decided on that difference.

Two changes remove it. MT's gate is on VDD, so the tail and the pair's drains sit at VSS in reset, while MI1 and MI2 keep the pair off the regeneration nodes (ctl_comparator's page). The bottom-plate switches MH and the bit drivers are four times as wide, so that every bottom plate follows its rail closely during the kick. Each change alone left +0.36 LSB and +0.13 LSB at code 15, and both together +0.06 LSB to +0.10 LSB at the four transitions at tt, 2.7 V, and +0.07 LSB to +0.15 LSB at codes 1 and 31 at ss, 125 C, 2.7 V and tt, 3.6 V, from the same copies of the deck. A capacitance of 0.33 fF more wiring on P than on N accounts for about 0.02 LSB of it (P and N balance above).

The bench prints every 20 ps and caps its time step at 0.1 ns. On the first slices, a step of 5 ps read 0.024 LSB less than 20 ps, which moves every sample alike and leaves the sigma as it is. The cap of 0.1 ns, against a step of 20 ps, moved 13 of the 80 samples by one step of the bisection, 1/128 LSB, and offset_sigma from 0.11960 to 0.11931 LSB at 2.7 V and from 0.12426 to 0.12373 LSB at 3.6 V, at half the CPU time (page CI budget, section Step cap).
