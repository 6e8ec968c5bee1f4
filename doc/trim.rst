lusna_bank and lusna_decoder
============================

The inductance is trimmed by RF, a 3-bit bank of res_high_po segments on each side of the op-amp. ``lusna_bank`` is one such bank. It is a string of forty-five equal units from an op-amp output (OUT), each unit three res_high_po segments in parallel, and eight of its nodes reach the baseband node (BB) through their own nfet_01v8 switch. ``lusna_decoder`` turns exactly one switch on from the static 3-bit code, and the same output drives the same switch in both banks. No current flows in the string beyond the selected tap, so the selected switch has both terminals near VCM and its resistance does not move with the signal. The topology, schematic placement and floorplan of each cell are in its own cell description.

Ports
-----

.. list-table:: lusna_bank
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - OUT
     - inout
     - op-amp output, the first end of the string
   * - BB
     - inout
     - baseband node, the sources of all eight switches
   * - G0 to G7
     - input
     - switch gates from the decoder, exactly one high
   * - VSS
     - ground
     - substrate, switch bodies, resistor bodies and both dummy segments

.. list-table:: lusna_decoder
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA
     - supply
     - 1.8 V analog supply
   * - VSS
     - ground
     - substrate and ground
   * - T0, T1, T2
     - input
     - static trim code, 1.8 V logic, T0 the least significant bit
   * - G0 to G7
     - output
     - Gk is high exactly when the code equals k

Circuit
-------

The units R1 to R45 run from OUT through the nodes N1 to N45. The tap of code k is the node after the number of units in the table, so RF is that number of units plus the on-resistance of one switch.

.. list-table::
   :header-rows: 1

   * - Code
     - Switch
     - Tap
     - Units in RF
   * - 0
     - S0
     - N14
     - 14
   * - 1
     - S1
     - N17
     - 17
   * - 2
     - S2
     - N20
     - 20
   * - 3
     - S3
     - N24
     - 24
   * - 4
     - S4
     - N28
     - 28
   * - 5
     - S5
     - N33
     - 33
   * - 6
     - S6
     - N39
     - 39
   * - 7
     - S7
     - N45
     - 45

The dummy segments RD1 and RD2 have the size of the others and all three terminals on VSS.

The decoder is built of its own gates, with no standard cell of the kit. Each code bit has an inverter (T0B, T1B, T2B). Each output Gk is a 3-input NOR whose input for bit i is Ti when bit i of k is 0 and TiB when it is 1, so that every input is low only for code k. The NOR's pfets are in series from VDDA (through SkA and SkB), its nfets in parallel to VSS. Every transistor has its body on VSS (nfet_01v8) or VDDA (pfet_01v8).

Layout
------

The bank has no pfet, so its description leaves the well empty and the layout draws no n-well and only the substrate guard ring. The forty-seven units stand in string order (RD1, R1 to R45, RD2) in five resistor rows, folded after R10, R20, R28 and R39, with one width, length and orientation, and the three segments of a unit side by side. Each row is a ``string`` entry of the floorplan, which is never split at the width limit of other rows and never mirrored. Every other segment is wired end for end, so each joint between neighbours lies on one side of its row and is joined by a short met2 bus. Only the eight tap nodes, N10, OUT, BB, the gates and VSS have met3 trunks. The folds fall on N10 and on the taps N20, N28 and N39, which keeps the widest row at eleven units (about 277 µm), inside the notch's width. The two dummies stand at the ends of the whole string, not of each row. The layout refuses a string whose segments differ in w, l or m over all its rows. The switches form one n row, and every net that leaves its row reaches its met3 trunk on met2 buses like the op-amp's.

The decoder's pfets stand in two rows inside the n-well ring (the inverters with gates 0 to 3, then gates 4 to 7), and its nfets in two rows below in the same order.

The bank was drawn and run through DRC and LVS of ``signoff`` at segment lengths of 0.51 and 3 µm and total switch widths of 2 µm (0.5 µm × 4) and 40 µm (10 µm × 4 and 20 µm × 2), and with 5 µm × 8, 2.5 µm × 16 and 2 µm × 1. Every case was clean. The kit's res_high_po generator draws the body 0.16 µm shorter than l, so at its own least length of 0.5 µm the body breaks Magic's 0.35 µm width rule (P+ poly.1a) at every width. The layout therefore refuses segments shorter than 0.51 µm.

Sizes
-----

``lusna size`` writes the blocks ``bank sizes`` and ``decoder sizes`` of the sizing record, with the reason for each. Every segment and both dummies take the unit segment, every switch the tap switch, and every decoder device the smallest size, since the code is static. The rules that set the unit and the switch are given in the design note of lusna_inductor (Trim).

Results
-------

``signoff run signoff/notch433.toml --only drc,lvs,pex`` on sizes written straight into the record before the sizing step existed (segments 5.73 by 0.92 µm, switches 5.0 µm by 4 fingers at 0.15 µm, decoder devices 1.0 by 0.15 µm):

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (µm²)
     - DRC (Magic and KLayout)
     - LVS
     - Wiring capacitance (fF)
   * - lusna_bank
     - 10,975
     - no violation
     - 26 devices and 11 ports match
     - 637
   * - lusna_decoder
     - 7,977
     - no violation
     - 54 devices and 13 ports match
     - 1,185

The fault ``open_segment`` leaves out the strap at the second end of R5 in the layout. ``signoff run signoff/notch433.toml --only faults`` reports it caught by the LVS of lusna_bank, with nine res_high_po devices in the layout against eight in the schematic and two unmatched nets.

The bank and the decoder are simulated inside lusna_inductor, whose testbenches step every code.
