lusna_notch433
==============

``lusna_notch433`` shorts a blocker at the clock frequency across the receiver's input and lets a desired tone 40 MHz away pass. Four nfet_01v8 switches (``lusna_quad``) commutate the differential synthesised inductor ``lusna_inductor`` up to the clock frequency, and two MIM capacitors (``lusna_coupling``) keep the port's dc level off the baseband. ``lusna_bias`` feeds the inductor. The cell description ``lib/lusna/cells/lusna_notch433.cell`` lists the four instances and the floorplan.

At the clock the translated inductor is a short, and the blocker current closes through it. The in-phase part of the blocker can fall no lower than 1 − 8/π² of its open value with a resistive termination at every harmonic (14.4 dB), and the switches' and inductor's resistance R in the loop leave 1 − (8/π²)·Rth/(Rth + R), with Rth the port's 450 Ω beside the mixer's 450 Ω. Away from the clock each side looks like j2πΔf·L, so the desired tone sees several kΩ.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFP, RFN
     - inout
     - differential RF, the 450 Ω side of the port transformer; enter at the top edge
   * - CLKP, CLKN
     - input
     - complementary switch drives at the blocker frequency, 0 to 1.8 V, overlapping, with the middle of CLKP's high phase 20° before the blocker's peak at the port (Clocking); the clock drivers are outside the block and draw nothing from VDDA
   * - TRIM0 to TRIM2
     - input
     - static inductance trim code, chosen at the operating temperature, 1.8 V logic, TRIM0 the least significant bit
   * - VDDA
     - supply
     - 1.8 V analog supply
   * - VSS
     - ground
     - substrate and analog ground

Switches
--------

``lusna size`` sizes the switches from a commutator model. The blocker at the clock folds onto the baseband's dc, where the inductor is a short, and every odd harmonic of the commutated current develops a voltage across the port's resistance, the 450 Ω source beside the mixer's 450 Ω input. The model sums the harmonics up to the 401st, with the switch resistance from the device tables (the triode current at 0.3 V across taken back to zero drain voltage) and the inductor's loss at the corner's trimmed code. The desired tone is solved by the full periodically switched system, whose baseband currents at the desired offset and at every even harmonic of the clock up to the 20th carry the op-amp's impedance, the baseband capacitance and the switches' own capacitance, and whose RF side sees the coupling capacitors, the port and the mixer at each frequency.

The switch is the narrowest whose predicted depth holds 12 dB with 0.5 dB of margin at the corner that binds, ss_125, where the gate drive is weakest. The drawn notch was sized without wire resistance, and the search gave 220 µm, two copies of eleven 10 µm fingers at l 0.15, with 6.9 Ω at ss_125 and 5.1 Ω at tt. At half that width the prediction is 11.1 dB at ss_125 and 11.8 dB at tt, so the half_switch fault is expected to fail the attenuation row.

The model now carries 1 Ω of wire in series with each switch as its own share, and with the servo's op-amp the search gives 270 µm at ss_125.

.. list-table:: Prediction of the sizing record at 220 µm and at half width
   :header-rows: 1

   * - Corner
     - tt
     - ss_125
     - ff_m40
     - ff_125
   * - Blocker attenuation (dB)
     - 12.98
     - 12.53
     - 13.40
     - 12.74
   * - At half width (dB)
     - 11.81
     - 11.12
     - 12.50
     - 11.45
   * - Desired loss (dB)
     - 4.96
     - 4.79
     - 5.05
     - 4.86

A first model that also carried the baseband's capacitance and the port's reactance into the blocker predicted depths 3 to 5 dB deeper than three schematic runs of the notch testbench at tt (11.1, 12.4 and 13.6 dB at 70, 150 and 300 µm), and a depth falling above 150 µm that the runs did not show. The model above predicts 10.7, 12.4 and 13.3 dB for the same widths. It stops the mixer's own harmonics at the 9th, where the 60 ps edges no longer commutate, and then reads the mixer's input 3 % over the mixer input test in ngspice (434.6 Ω at −40.6°); with the 21st it read 13 % under it.

Desired loss
------------

The desired tone at 434 MHz is converted by the clock to the baseband both at the 40 MHz offset, where the inductor is high, and at the sum frequency near twice the clock (908 MHz). There the baseband node is a capacitance, and that path converts back to the desired tone and loads the port. The first notch carried about 6 pF on each baseband node (its lead capacitor straight to the op-amp's output, a 1.4 pF input pair and 1.5 pF of wiring) and lost 7.15 to 7.65 dB against clocks low after extraction.

The op-amp's input side now serves the sum frequency. The input pair shrinks to 0.05 pF and the offset is held by a slow servo behind 50 kΩ resistors, the lead capacitor sits behind 6 kΩ, and the lift sinks are short (doc/opamp.rst). The notch testbench ran on the schematic netlist with the specification's wiring share of 0.09 pF added as the named capacitor ``cwire`` on each baseband node, at commit 8fa348b, through ``signoff sim signoff/notch433_transient.toml notch --schematic --at cwire=9e-14``:

.. list-table:: Schematic notch with 0.09 pF of wiring on each baseband node, switches of 270 µm
   :header-rows: 1

   * - Figure
     - tt
     - ss_125
     - Limit
   * - Blocker attenuation (dB)
     - 13.68
     - 13.40
     - at least 12
   * - Four mismatch samples (dB)
     - 13.56 to 14.03
     - 13.30 to 13.75
     - at least 12
   * - Blocker attenuation at −15 dBm (dB)
     - 13.75
     - 12.91
     - at least 12 (stretch)
   * - Desired loss against clocks low (dB)
     - 3.24
     - 3.40
     - −3 to 3
   * - Desired loss against no notch (dB)
     - 3.71
     - 3.86
     - −3 to 3
   * - IF drop against clocks low (dB)
     - 3.10
     - 3.33
     -
   * - Predicted desired loss against clocks low (dB)
     - 1.94
     - 2.10
     -
   * - Code and its L (µH)
     - 4, 3.94
     - 1, 4.15
     -
   * - Op-amp outputs, notch on (V)
     - 0.40 to 1.13
     - 0.36 to 0.91
     - 0.333 to 1.40

The loss against no notch falls from 8.5 to about 3.8 dB, but it still misses the 3 dB row and the 2.5 dB that this step aimed at. The model reads 1.3 dB under the schematic, for the reason given below. The attenuation keeps 1.4 dB of margin at ss_125.

The same runs with the quad's switches drawn at 200 µm instead of 270 µm (a scratch change of the record after sizing, on the sources of commit 64d8cf7, not committed) read 13.32 and 12.93 dB of attenuation at tt and ss_125, and 3.35 and 3.49 dB of desired loss against no notch. Narrowing the switch trades about 0.5 dB of depth for 0.35 dB of desired loss, so the switch width alone cannot bring the loss inside 3 dB with the attenuation kept at 12.5 dB.

The trade was measured again on the sources of commit 9d94869, with the quad's switches drawn at 200 and 160 µm (the record's quad sizes changed after sizing in scratch copies of the tree, not committed), on the schematic with the 0.09 pF wiring share and on the notch extracted with capacitance only, at −20 dBm and without mismatch samples:

.. list-table:: Quad width against depth and desired loss, tt and ss_125 (9d94869)
   :header-rows: 1

   * - Quad switch
     - Netlist
     - Attenuation (dB)
     - Loss against clocks low (dB)
     - Loss against no notch (dB)
   * - 270 µm (sized)
     - schematic
     - 13.28, 12.90
     - 3.00, 3.12
     - 3.47, 3.56
   * - 200 µm
     - schematic
     - 12.90, 12.44
     - 2.73, 2.85
     - 3.06, 3.20
   * - 160 µm
     - schematic
     - 12.58, 12.03
     - 2.60, 2.68
     - 2.87, 2.96
   * - 270 µm (sized)
     - extracted
     - withdrawn
     - 3.73, 3.61
     - 5.33, 5.28
   * - 200 µm
     - extracted
     - withdrawn
     - 3.54, 3.41
     - 4.93, 4.85
   * - 160 µm
     - extracted
     - withdrawn
     - 3.40, 3.27
     - 4.66, 4.57

At −15 dBm the schematic at ss_125 read 12.01 dB at 200 µm and 11.79 dB at 160 µm. The extracted attenuation figures are withdrawn, since those runs placed the clock from a port phase that the code search's test current had moved (Results). After extraction the loss against no notch falls by 0.7 dB at 160 µm but still misses 3 dB by 1.6 dB, so the switch width is not the lever that closes the row. The depth model's error (``model:depth_tt``) keeps the sized switch at 270 µm.

With the bank's tap switches sized to their 0.08 pF share (8.47 µm instead of 34.9 µm, doc/inductor.rst), the same runs on the sources of commit 9d94869 read:

.. list-table:: Schematic notch with 0.09 pF of wiring on each baseband node, tap switches of 8.47 µm (9d94869)
   :header-rows: 1

   * - Figure
     - tt
     - ss_125
     - At 8fa348b (tt, ss_125)
     - Limit
   * - Blocker attenuation (dB)
     - 13.28
     - 12.90
     - 13.68, 13.40
     - at least 12
   * - Four mismatch samples (dB)
     - 13.16 to 13.47
     - 12.80 to 13.16
     - 13.56 to 14.03, 13.30 to 13.75
     - at least 12
   * - Blocker attenuation at −15 dBm (dB)
     - 13.36
     - 12.28
     - 13.75, 12.91
     - at least 12 (stretch)
   * - Desired loss against clocks low (dB)
     - 3.00
     - 3.12
     - 3.24, 3.40
     - −3 to 3
   * - Desired loss against no notch (dB)
     - 3.47
     - 3.56
     - 3.71, 3.86
     - −3 to 3
   * - IF drop against clocks low (dB)
     - 2.91
     - 3.05
     - 3.10, 3.33
     -
   * - Predicted desired loss against clocks low (dB)
     - 1.71
     - 1.83
     - 1.94, 2.10
     -
   * - Code and its L (µH)
     - 4, 3.99
     - 1, 4.25
     - 4, 3.94; 1, 4.15
     -
   * - Op-amp outputs, notch on (V)
     - 0.40 to 1.14
     - 0.36 to 0.93
     - 0.40 to 1.13, 0.36 to 0.91
     - 0.333 to 1.40

The smaller tap switches take about 0.25 dB off both losses, and the loss against no notch is still 0.5 dB over the row and 1 dB over the 2.5 dB aimed at. The attenuation falls by about 0.4 dB, which leaves 0.8 dB of margin at ss_125 (0.28 dB at −15 dBm).

Baseband budget
---------------

``lusna size`` holds each baseband node to a budget at the sum frequency. It finds every device with a terminal on BBP and on BBN in the notch's cells, and the kind of device and the terminal on the node give its admittance at every frequency the model evaluates. A gate takes its capacitance from the device tables at the op-amp's operating point. A switch's junction and overlap, the on tap switch's channel and a saturated drain come from ngspice AC runs of nfet_01v8 at each process and temperature. A resistor counts its conductance and its end of the body, and a capacitor counts its branch through any series resistor, taken across RF when it ends on the op-amp's output. A resistor that leads such a branch, as the lead's 6 kΩ does, is taken across RF the same way. The wiring is the specification's ``baseband_wiring``. The quad's switches count as off and the bank's tap switch of the trimmed code as on.

The record's notch entry prints, at every corner, each part's C_bb (the magnitude of its admittance at 908 MHz as a capacitance), the node's C_bb, and the largest plain capacitance on the node that keeps the predicted desired loss against clocks low within its 1.5 dB share, with the real Zin in place. When the parts pass it, ``lusna size`` prints the miss with every part, naming the largest part and the corner with the least room. It does not stop, because the record must still be written for the design to be drawn and simulated while its parts come down.

With the tap switches at their share (commit 9d94869) the parts come to 0.50 to 0.66 pF against a largest C_bb of 0.40 to 0.58 pF. Two corners pass (ff_m40 and sf_m40), and the worst is fs_125 (0.66 against 0.45 pF, where the 34.9 µm tap switches gave 0.87 against 0.42 pF):

.. list-table:: Parts on BBP at fs_125, from the sizing record
   :header-rows: 1

   * - Part
     - C_bb (pF)
   * - quad switches QM1 and QM4, off
     - 0.19 each
   * - bank tap switches, the trimmed code's on and seven off
     - 0.025 and 0.008 each
   * - input pair IAM1
     - 0.06
   * - lift sink IAM9
     - 0.04
   * - lead branch IRL1, 1.05 pF behind 6 kΩ, across RF
     - 0.02
   * - servo sense resistor IRV1
     - 0.003
   * - common-mode sense IAMC1
     - 0.004
   * - wiring
     - 0.09

The real Zin at the 40 MHz offset alone takes 0.8 to 1.05 dB of the 1.5 dB share, so the quad's switches nearly fill what is left. The tap switches now hold the plan's 0.08 pF share, but the quad's switches take 0.38 pF against the plan's 0.30 pF. This stands in the pending list as ``miss:baseband_budget``.

The model's harmonics stop at the 10th of the baseband and the 21st at RF, which leaves out much of the charge that a commutated capacitance shares with the port. Against ngspice's ideal commutator (5 Ω switches, an ideal 8 µH inductor, a 225 Ω port) it reads 0.16 dB where ngspice reads 0.40 dB with 0.2 pF a node, and 1.69 dB against 2.15 dB with 1 pF. The largest C_bb it finds is therefore more than ngspice would allow, and the unit test that compares them at 0.2 pF fails and is listed as a miss.

Clocking
--------

The clocks come from outside. Each phase is high for half a period plus 30 ps at mid-rail, with 60 ps edges, so the phases cross at 75 % of the rail and every baseband node always has a path.

The rule handed to the tracking oscillator is the specification's ``clock_lead``: the middle of CLKP's high phase 20° of the clock period before the blocker's positive peak at the port, the peak as an AC run at the clock frequency reads it with the clocks low, the LO static and the port's source alone. After extraction the port lags the source by 37.3° to 39.5° at the four CI corners. With the LO running, the port's blocker peak with the clocks low lies before the AC run's peak (``notch.peak_lo_running_deg``): by 6.6° to 7.3° in the short form at the four CI corners and by 7.6° and 8.0° in the full form at tt and ss_125. Against a peak read that way the rule is 12° to 13.5° before it.

The testbench derives the clocks from the blocker, reads the port's phase by that AC run with the code search's test current set to zero, and places the clocks by the rule. It then reads where the clock stands, as the peak of CLKP's fundamental over the last window against a second AC run with the port's source alone, and the alignment rows hold that within 1° of the lead. The runs below read −20.00° at every CI corner. On the schematic the quad's symmetry keeps the test current off the port: there the deck that left it on read the clock within 0.01° of the port's peak at tt, over four mismatch samples too.

On the schematic at tt with the 0.09 pF wiring share the short form read 13.47 dB with the clock on the port's peak and 16.85 dB at the rule.

After extraction the window was measured with the testbench's short form (below) on the layout of commit ee007a8, which a12e204 still draws, extracted with capacitance only, with the blocker at −20 dBm, through ``signoff sim signoff/notch433_transient.toml notch_short --corner C --samples 0 --at pblk_dbm=-20 --at align_deg=A``. The runs on the sources of e55f672 carry the lead, so that A is the delay from the rule; those on the sources of d4f9b2e, whose deck had no lead, put the clock A from the port's peak. Each column is the clock's delay from the rule at 480 MHz as the run itself read it (``notch.clock_from_peak_deg`` plus 20°), positive late.

.. list-table:: Blocker attenuation (dB) against the clock's delay from the rule, extracted compact notch, short form
   :header-rows: 1

   * - Corner
     - −35°
     - −30°
     - −20°
     - −15°
     - −10°
     - −5°
     - 0°
     - +10°
     - +15°
     - +20°
   * - tt
     - 10.35
     - 11.29
     - 13.41
     - 14.71
     - 15.84
     - 16.48
     - 16.36
     - 14.76
     - 13.52
     - 12.27
   * - ss_125
     - 10.35
     - 11.25
     - 13.46
     - 14.66
     - 15.57
     - 15.92
     - 15.54
     - 13.81
     - 12.62
     - 11.46
   * - ff_m40
     - 9.98
     - 10.91
     - 12.85
     - 14.19
     - 15.50
     - 16.45
     - 16.73
     - 15.46
     - 14.27
     - 12.95
   * - ff_125
     - 9.90
     - 10.76
     - 12.51
     - 13.62
     - 14.59
     - 15.23
     - 15.32
     - 14.25
     - 13.30
     - 12.22

The 12 dB row holds from 20° early to 15° late of the rule at all four CI corners, with 0.51 dB to spare at ff_125 20° early and 0.62 dB at ss_125 15° late. It fails 30° early at every corner (10.76 to 11.29 dB) and 20° late at ss_125 (11.46 dB), that is with the clock on the port's peak. The tracking oscillator therefore has from 20° early to 15° late of the rule (about 117 ps early to 88 ps late at 474 MHz) for every error it leaves, mismatch samples, the −15 dBm level and the full form's tones not included. The attenuation is deepest 20° to 25° before the port's peak at every corner, which is why the rule stands there. The desired losses moved by less than 0.2 dB over the window. At the rule the op-amp's highest output reaches 1.426 V at ff_m40, past the 1.40 V of the swing row, and 1.40 to 1.43 V over the window there.

Layout
------

The notch is drawn flat and symmetric about the vertical RF axis, as one stack of device rows over a channel of met3 trunks. The edge region at the top, above the n-well, holds every device on the baseband nodes but the input pair. The quad is its first row, right under the top straps of the coupling capacitors beside it, so XP runs only a few micrometres, and RFP and RFN enter at the top edge. The tap switches of both banks follow, then the op-amp's lift sinks, and the lead and servo sense resistors in one side row. The op-amp's input pair and its common-mode sense are the first rows inside the n-well, directly below the edge. The rest of the op-amp, the decoder and the bias follow region by region, then the resistor rows with the trim strings.

Only a net that leaves its row has a trunk, and buses that never overlap share a level. The planner draws the cell in passes. The first finds the rows each trunk reaches, and in the next the trunks whose rows never meet share a track of the channel, an entry taking the innermost free track in the order the rows start. A centre row that fits inside the channel shares the band of an earlier side row, resistor rows included, and is drawn again outside it if the closer channel no longer holds it. Side rows reach 40 µm and centre rows 80 µm at the real finger pitch. The trim strings are folded into five rows each. The baseband trunks are 4 µm wide and run only through the edge and the first p rows.

Each capacitor array takes the column count that gives the least area for the whole cell. The coupling capacitors stand beside the edge's rows in two columns. Below the well an array stands beside the rows where they leave it room clear of the channel, though never beside a row where a net's two trunks are joined on met4, since its straps cross the rows on met4. The other arrays pack outward from the channel in shared bands below the rows, an outer array's straps passing over the inner ones on levels of their own. The arrays whose bottom plate is the substrate come last and stand over the channel, since only the substrate's trunk runs on below them, with their top straps 2 µm higher so that the trunks that end there keep the capacitor's 1.34 µm from unrelated met3.

The figures below are from ``make signoff`` on the sources of commit ee007a8, whose table and values are in ``doc/runs/notch433/`` (the area from its DRC, the wiring from ``lusna wiring`` on its netlist with wire resistance, which the ``wiring`` testbench reads).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (µm²)
     - At 9d94869 (µm²)
   * - lusna_notch433
     - 283,134
     - 529,364
   * - lusna_inductor
     - 219,610
     - 342,932
   * - lusna_opamp
     - 86,096
     - 165,104
   * - lusna_coupling
     - 28,869
     - 29,485
   * - lusna_bias
     - 23,207
     - 26,957
   * - lusna_bank
     - 28,366
     - 34,932
   * - lusna_decoder
     - 3,705
     - 4,095
   * - lusna_quad
     - 2,299
     - 2,684

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (pF)
     - At 9d94869 (pF)
     - At 64d8cf7 (pF)
   * - BBP
     - 0.339
     - 0.371
     - 1.20
   * - BBN
     - 0.337
     - 0.371
     - 1.20
   * - RFP
     - 1.181
     - 1.213
     - 1.10
   * - RFN
     - 1.182
     - 1.214
     - 1.10

The notch is 282 µm wide and 1005 µm tall. The channel narrowed from 220 to 176 µm when trunks came to share tracks. The capacitors that stood in bands 400 µm tall below the rows now take three bands: the compensation capacitors, the lead capacitors, and over the channel the op-amp's and the bias's capacitors on the substrate. The sense capacitors stand beside the op-amp's n rows. The stack from the top is the edge with the coupling capacitors (220 µm), the op-amp's p rows with the decoder's and the bias's (200 µm), the n rows (130 µm), one row of tall servo, zero and bias resistors (87 µm), the strings (140 µm) and the capacitors (215 µm). It misses the 0.2 mm² row. What remains is the single stack, whose regions stand one below another over one channel. The reference receiver's 0.16 mm² needs blocks placed side by side.

Of the 0.339 pF of wiring on BBP, 0.113 pF couples to XP and XN, most of it in the quad's own rows, where the drain and source strips of each 270 µm switch alternate. A further 0.074 pF is to VSS and 0.018 pF to VDDA, along the trunk from the quad through the edge to the input pair, and 0.011 pF to BBN (the coupling capacitances summed by neighbour from the netlist of ee007a8 by a script outside the repository). The quad's share alone is past the 0.09 pF row, so the row is out of reach with switches as wide as the depth needs. Each tap node carries 0.28 to 0.34 pF, a third of it to each neighbouring tap node's trunk, along its run from the tap switches in the edge down to its string. The port nets include the bottom plates of the coupling capacitors, which the plan puts at the port, and the met4 straps that run from those plates to the bottom of the edge. The netlist with wire resistance holds 149,486 resistors (145,879 at 9d94869).

Two trials were not kept. Drawing each centre band's tap strip across the channel tied more contacts together and raised the resistors of the rc netlist from 139,990 to 307,442. Moving the trim strings into the edge, under the tap switches, cut the inductor's admittance at 908 MHz from 1.04 to 0.95 pF at tt at c90e8e5, but made the edge taller, which lengthened the coupling capacitors' bottom-plate straps and the RFP trunk (1.31 pF on RFP and a longer port path), so it was set aside.

The layout differs from the plan in these points:

* The two trim banks stay on the axis, bank P's rows above bank N's, instead of being mirrored left and right.
* The bias is not a separate block under the op-amp. The engine draws one n-well, so the bias's p rows follow the op-amp's and the decoder's inside it.
* The quad is an exact mirror image except where the baseband nets cross the axis. There the buses of M3 (BBN) and M4 (BBP) lie on two neighbouring met2 levels with equal spans.

Mixer neighbour
---------------

``lusna_mixer433`` is the receiver's main-path double-balanced passive mixer, four switches equal to the quad's driven by the 432 MHz LO, with a resistor and a capacitor from each IF node to ground as the input of the current-mode filter. It is drawn at schematic level only and never laid out. ``lusna size`` sizes its load so that its input, driven through the port's 450 Ω source whose impedance its image and harmonics also see, is 450 Ω at 434 MHz, with the load's pole at 2 GHz. At 220 µm that gives 297 Ω and 0.27 pF a side. The mixer input test, an ngspice run of the mixer's netlist at tt with the case record's 300 µm switches, reads 434.6 Ω at −40.6° where that record's sizing predicts 450 Ω.

A first load with its pole at 200 MHz read 123 Ω at −44° from a stiff source. Its capacitors short the sum product near 866 MHz, which makes the mixer's input a capacitor as the notch's baseband capacitance does.

Testbench
---------

The ``notch`` testbench runs on the extracted ``lusna_notch433`` with the mixer neighbour ``lusna_mixer433`` in parallel at schematic level. The port is the 50 Ω source behind the ideal 1:3 step-up, written as its 450 Ω Thevenin equivalent, with the desired tone at 434 MHz and −50 dBm and the blocker at 474 MHz and ``pblk_dbm``. The mixer's LO is 432 MHz with the same edges and overlap as the clocks. A second port and mixer with no notch share the sources, for the desired loss against no notch.

The testbench first reads L at 1 MHz for all eight codes with the clocks low and takes the code nearest 4 µH, as the inductor testbench does. One transient then holds a clocks-low window, the clocks' start and one window of settling, and two notch-on windows. The clocks start a period or more after the clocks-low window, with the middle of CLKP's high phase the specification's 20° lead before the blocker's positive peak at the port (Clocking). The transient starts from an operating point that ngspice reaches by a transient of its own, 5 ms in 10 µs steps with the clocks low, long enough for the offset servo, which crosses at a few kHz, to settle; the same transient is ngspice's fallback wherever Newton's method and its stepping fail. Every window is 500 ns, a whole number of periods of every tone on the 2 MHz grid, and each amplitude is a DFT over one window. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - notch.blocker_atten_db
     - blocker amplitude at the port, clocks low over notch on (last window)
   * - notch.desired_loss_db
     - desired amplitude at the port, clocks low over notch on
   * - notch.desired_loss_bare_db
     - desired amplitude at the port with no notch over notch on
   * - notch.if_drop_db, notch.if_drop_bare_db
     - the 2 MHz IF at the mixer's output, clocks low or no notch over notch on
   * - notch.blocker_drift_db
     - change of the blocker amplitude between the two notch-on windows
   * - notch.port_deg
     - the blocker's phase at the port from which the clocks are placed, by the AC run at the clock frequency with the clocks low, the LO static and the port's source alone
   * - notch.clock_from_peak_deg
     - the middle of CLKP's high phase, as the peak of its fundamental over the last window, from the port's blocker peak read by a second such AC run; positive late
   * - notch.peak_lo_running_deg
     - the port's blocker peak in the clocks-low window with the LO running, from the AC run's; positive late
   * - notch.clock_peak_deg, notch.low_peak_deg, notch.port_alone_deg
     - the terms of those two: the clock's peak and the clocks-low port's peak from the source's, and the second AC run's phase at the port
   * - notch.code, notch.l_trimmed_uh
     - the code the testbench picked and its inductance

Timing
------

One transient of the extracted notch is far too long for CI. On this machine a 20 ns stretch of the notch-on state of the extracted netlist at tt took 44 s of transient analysis (1316 time points, 4079 iterations), and loading the netlist and the code search take about 2.5 minutes more, so one 2.02 µs run needs about 75 minutes of one core. The schematic netlist runs the same testbench in 4 to 7 minutes. The specification's rows need 13 such runs at the CI corners (four corners, four mismatch samples, the −15 dBm stretch level at tt and the half_switch fault's four corners), about 16 core-hours against CI's 60 minutes on 2 cores, so the notch testbench runs in ``signoff/notch433_transient.toml`` through ``make transient`` and not in CI. The windows cannot shrink while the tones stay where the specification puts them: 500 ns is one period of the 2 MHz grid that the desired tone, the blocker and the LO share, and the testbench needs a clocks-low window, one of settling and two notch-on windows. The short form below moves the tones instead.

The netlist with wire resistance is far slower. On the layout of commit a5395b0 it held 131,461 resistors on 5,700 nodes (139,990 resistors at c90e8e5). Each Newton iteration factors 9,653 equations with 1.1 million entries after fill-in, about 0.3 s with KLU, and ngspice's own solver took 11 minutes for the first operating point. Seeded on the op-amp and the bias alone, KLU failed Newton's method and needed about 200 s of gmin stepping at each code. The testbench therefore solves with KLU and seeds every net that the extraction keeps by name with the notch schematic's operating point at the code of each analysis, and the eight runs of the code search then took 79 s together at tt, reading the inductances that gmin stepping reads. The transient stays out of reach: 5 ns of the notch-on state took about 260 s of transient analysis against 7.5 s on the capacitance-only netlist, so one 2.02 µs run would need about 30 hours of one core. As benchmark figures, the transient costs about 880 core-minutes a simulated µs on the netlist with wire resistance and 25 to 30 on the capacitance-only netlist with KLU (1.5 to 1.8 s a simulated ns over 50 ns at tt, against 2.85 s with ngspice's own solver).

Where the time goes was measured on copies of the testbench's deck at tt on the netlist of c90e8e5, with the clocks started at once, the code fixed at the one the rc netlist's own search picks, and 6 ns simulated, each variant of the netlist made by a script outside the repository. About 91 % of the transient is matrix factorisation, and the number of Newton iterations per ns is the same in every variant, so the step plan is not the cost. The supply nets are: VDDA holds 81,029 resistors on 1,455 nodes and VSS 48,974 on 1,111, nearly a complete mesh after signoff's resistance extraction, with about 1,000 device terminals on them, most of them bulk and resistor-body ties. The time follows the number of supply nodes and not the number of resistors. The machine was shared during these runs, so the figures scatter by about 25 %.

.. list-table:: Transient time of the notch testbench on variants of the rc netlist, tt, 6 ns
   :header-rows: 1

   * - Netlist
     - Resistors
     - Nodes
     - s a simulated ns
     - Against the rc netlist
   * - rc as extracted
     - 139,991
     - 5,663
     - 53.3
     - reference
   * - supply pieces joined by under 1 Ω merged
     - 70,728
     - 4,753
     - 24.7
     - L −0.16 %
   * - supply pieces joined by under 10 Ω merged
     - 23,732
     - 3,949
     - 9.9
     - L +1.5 %
   * - supplies shorted
     - 9,988
     - 3,099
     - 5.3
     - same code, L +1.3 %, outputs 14 to 16 mV higher
   * - supplies and six bias nets shorted, coupling capacitors under 1 fF grounded
     - 5,903
     - 2,540
     - 2.3
     - 7.4 mV peak at the port at a mixer clock edge
   * - capacitance only
     - 0
     - 161
     - 1.3 to 1.6
     - L −28 %

Dropping the resistors above 1 MΩ (39 % of them) gave no gain, and merging resistors under 10 or 100 Ω on the signal nets moved the inductance by 1.6 and 21 %. Fewer supply nodes (fewer, larger substrate and well ties and supply straps) are therefore the layout's lever, and a few hundred supply nodes would put the full testbench near 10 s a simulated ns. The CI budget of 1.5 s a ns also needs fewer nodes on the signal side.

Short form
----------

The ``notch_short`` testbench is the same deck with the tones moved onto a 40 MHz grid. The clock and the blocker are at 480 MHz, the first multiple of 40 MHz at or above the specification's 474 MHz, and the desired tone keeps its 40 MHz offset below them at 440 MHz. The LO is one grid step below the desired tone, at 400 MHz, so the IF is 40 MHz. The port, the levels, the mixer neighbour, the clock edges and overlap and every figure are those of the full form. Each window is 25 ns. The transient holds the 20 ns lead, one clocks-low window, the period or more before the clocks start, 400 ns of settling after they start and two notch-on windows, 497 ns in all against the full form's 2023 ns. ``lusna benches`` refuses a grid that does not divide the desired tone's offset or that leaves no LO below the desired tone. With eight windows of settling (295 ns in all) the blocker still drifted by 0.13 dB between the last two windows, and the losses read 0.27 dB low on the schematic at tt and 0.42 dB low after extraction, so the form settles for sixteen.

Both forms ran at tt and ss_125 with the clock at the rule, on the sources of commit e55f672 on the schematic with the 0.09 pF wiring share (``signoff sim signoff/notch433_transient.toml notch_short --schematic --corner C --samples 0 --at cwire=9e-14``, and ``notch`` for the full form) and on the sources of 96c5855, whose transient starts from the 5 ms operating-point transient, on the notch extracted with capacitance only (``--at pblk_dbm=-20`` in place of ``--schematic``; the short form's figures from the full characterisation's run). The blocker is at −20 dBm in every run.

.. list-table:: Short form against full form (short, full), clock at the rule (schematic e55f672, extracted 96c5855)
   :header-rows: 1

   * - Figure
     - Schematic, tt
     - Schematic, ss_125
     - Extracted, tt
     - Extracted, ss_125
   * - Blocker attenuation (dB)
     - 16.85, 16.59
     - 16.50, 16.32
     - 16.35, 16.35
     - 15.55, 15.59
   * - Desired loss against clocks low (dB)
     - 3.01, 2.99
     - 3.09, 3.12
     - 3.75, 3.72
     - 3.61, 3.59
   * - Desired loss against no notch (dB)
     - 3.45, 3.46
     - 3.57, 3.58
     - 5.28, 5.24
     - 5.17, 5.19
   * - Blocker drift between the last two windows (dB)
     - 0.001, 0.047
     - 0.005, 0.023
     - 0.028, 0.007
     - 0.014, 0.008

After extraction the two forms agree within 0.05 dB in attenuation and 0.04 dB in the losses at both corners, and on the schematic within 0.26 dB in attenuation and 0.03 dB in the losses. On the schematic the short form read 13.47 dB at tt with the clock on the port's peak, so the lead gains about 3.4 dB there as after extraction. One extracted short-form run, its extraction and code search included, took 7 minutes of one core at tt and at ss_125 on the sources of ee007a8, against about 50 minutes for the full form. As a benchmark figure, the deck of that tt run, run again alone with ngspice's ``rusage`` around the transient, spent 349 s on its 495 ns: 0.70 s a simulated ns, or 11.7 core-minutes a simulated µs, on the netlist with capacitance only.

The short form runs apart from CI like the full form. CI extracts the notch with its wire resistance, on which the transient runs about 53 s a simulated ns (miss:notch_rc_transient), so even the short form would take about 7 hours of one core there. Its rows therefore stay in the pending list, judged by the full form outside CI.

The short form also ran four mismatch samples at tt and four at ss_125 on the extracted notch with the clock at the rule (``--samples 4 -j 2 --at pblk_dbm=-20`` on the sources of e55f672), each sample trimmed on its own at code 3 or 4 at tt and code 0 at ss_125:

.. list-table:: Extracted notch over mismatch samples, short form, blocker at −20 dBm (e55f672)
   :header-rows: 1

   * - Figure
     - tt, four samples
     - ss_125, four samples
     - Limit
   * - Blocker attenuation (dB)
     - 16.44 to 17.35
     - 15.63 to 16.40
     - at least 12
   * - Desired loss against clocks low (dB)
     - 3.65 to 3.76
     - 3.56 to 3.66
     - −3 to 3
   * - Desired loss against no notch (dB)
     - 5.17 to 5.30
     - 5.17 to 5.21
     - −3 to 3
   * - Blocker drift between the last two windows (dB)
     - 0.013 to 0.032
     - 0.011 to 0.025
     -

Every sample cuts the blocker at least as deep as the nominal notch (16.36 and 15.54 dB), and the attenuation mismatch row holds with 3.6 dB to spare. The desired losses move by less than 0.15 dB.

With the quad's switches at half width (the ``half_switch`` fault's patch applied to a copy of e55f672's sources), the short form on the notch extracted with capacitance only read 15.14 dB of attenuation at tt and 13.99 dB at ss_125 with the clock at the rule, with desired losses of 3.32 and 3.12 dB against clocks low and 4.42 and 4.30 dB against no notch. The fault therefore passes the 12 dB row and is not caught, as ``miss:half_switch`` records; the switch is not narrowed to catch it. The sizing record predicts 11.97 and 11.36 dB at half width with the clock on the port's peak.

Results
-------

The compact layout of commit ee007a8, which a12e204 still draws, ran on the sources of 96c5855 with the clock at the rule, extracted with capacitance only and the blocker at −20 dBm: the full form at tt and ss_125 through ``signoff sim signoff/notch433_transient.toml notch --corner C --samples 0 --at pblk_dbm=-20``, whose values and tables are in ``doc/runs/notch433_transient/`` for ``make compare``, and the short form at ff_m40 and ff_125 in the full characterisation's run (below). The short form read 16.35 and 15.55 dB at tt and ss_125 in that run, within 0.05 dB of the full form.

.. list-table:: Extracted compact notch at the clock lead (96c5855), blocker at −20 dBm
   :header-rows: 1

   * - Figure
     - tt (full form)
     - ss_125 (full form)
     - ff_m40 (short form)
     - ff_125 (short form)
     - Limit
   * - Blocker attenuation (dB)
     - 16.35
     - 15.59
     - 16.80
     - 15.32
     - at least 12
   * - Predicted (dB)
     - 12.93
     - 12.54
     - 13.27
     - 12.67
     -
   * - Desired loss against clocks low (dB)
     - 3.72
     - 3.59
     - 3.51
     - 3.69
     - −3 to 3
   * - Desired loss against no notch (dB)
     - 5.24
     - 5.19
     - 4.99
     - 5.20
     - −3 to 3
   * - IF drop against clocks low (dB)
     - 3.88
     - 3.82
     - 3.59
     - 3.94
     -
   * - Blocker drift between the last two windows (dB)
     - 0.007
     - 0.008
     - 0.006
     - 0.023
     -
   * - Code and its L (µH)
     - 4, 4.22
     - 0, 3.94
     - 7, 3.91
     - 5, 4.08
     -
   * - Lowest and highest op-amp output (V)
     - 0.399, 1.132
     - 0.363, 0.854
     - 0.476, 1.426
     - 0.454, 1.213
     - 0.333 to 1.40
   * - Clock from the port's peak (°)
     - −20.00
     - −20.00
     - −20.00
     - −20.00
     - −21 to −19

The attenuation row holds at every CI corner with 3.3 dB or more to spare, and both desired losses miss theirs at every corner. The op-amp's highest output at ff_m40 goes 26 mV past the swing row's 1.40 V, so that row misses there (``miss:notch_swing_high_ff_m40``). Against the layout of 9d94869 (below) the compact layout moved the losses by less than 0.1 dB: the baseband wiring fell by 0.03 pF and the inductor's admittance by 0.01 pF, too little to matter, so the desired losses are held by the devices on the baseband nodes and the quad's own wiring rather than by the length of the nets. With the blocker at −15 dBm the short form on the sources of e55f672 read 16.11, 14.03, 13.16 and 15.01 dB at tt, ss_125, ff_m40 and ff_125, so the stretch row holds at tt, although the op-amp's outputs then swing from 0.13 to 1.42 V at tt (0.13 to 1.69 V over the corners), past the range the swing rows hold at −20 dBm (``miss:blocker_m15dbm_swing``). Of the 1.18 pF of wiring on RFP, 0.89 pF lies across the coupling capacitor to XP and only 0.21 pF to VSS, so the port's own wiring takes little of the loss against no notch.

The extracted runs of earlier layouts below placed the clock from a port phase that the code search's test current had moved, so their attenuation figures are withdrawn and were not run again. Their losses, codes and outputs stand as read; over the alignment window the losses move by less than 0.2 dB.

With the tap switches at their 0.08 pF share the full form ran on the layout of commit 9d94869, extracted with capacitance only, at tt and ss_125 with the blocker at −20 dBm and no mismatch samples. Each run took about an hour beside other work. Those values and tables were replaced in ``doc/runs/notch433_transient/`` by the runs above. The −15 dBm level, ff_m40, ff_125, the mismatch samples and the half_switch fault were not run.

.. list-table:: Extracted notch with tap switches of 8.47 µm (9d94869), blocker at −20 dBm
   :header-rows: 1

   * - Figure
     - tt
     - ss_125
     - At c90e8e5 (tt, ss_125)
     - Limit
   * - Blocker attenuation (dB)
     - withdrawn
     - withdrawn
     - withdrawn
     - at least 12
   * - Predicted (dB)
     - 12.93
     - 12.54
     - 12.93, 12.54
     -
   * - Desired loss against clocks low (dB)
     - 3.73
     - 3.61
     - 4.20, 4.17
     - −3 to 3
   * - Desired loss against no notch (dB)
     - 5.33
     - 5.28
     - 5.81, 5.85
     - −3 to 3
   * - IF drop against clocks low (dB)
     - 3.90
     - 3.85
     - 4.39, 4.49
     -
   * - Blocker drift between the last two windows (dB)
     - 0.011
     - 0.008
     - 0.002, 0.009
     -
   * - Code and its L (µH)
     - 4, 4.22
     - 0, 3.95
     -
     -
   * - Lowest and highest op-amp output (V)
     - 0.399, 1.133
     - 0.364, 0.853
     - 0.413, 1.110; 0.372, 0.840
     - 0.333 to 1.40

The smaller tap switches took 0.5 dB off both losses after extraction, twice what they took on the schematic, since the inductor's layout no longer carries the wide switch row. The loss against no notch still misses its row by 2.3 dB, and the difference from the schematic (about 1.8 dB) is what extraction adds: 0.371 pF of wiring on each baseband node and the inductor's tap nodes.

After the compact rows the notch testbench ran on the layout of commit c90e8e5, extracted with capacitance only, at tt and ss_125 with the blocker at −20 dBm, through ``signoff sim signoff/notch433_transient.toml notch --corner CORNER --samples 0 --at pblk_dbm=-20``. Each run took about 75 minutes of one core at low priority beside other work. Those values and tables were replaced in ``doc/runs/notch433_transient/`` by the runs above. The −15 dBm level, ff_m40, ff_125, the mismatch samples and the half_switch fault were not run.

.. list-table:: Extracted notch after the compact rows (c90e8e5), blocker at −20 dBm
   :header-rows: 1

   * - Figure
     - tt
     - ss_125
     - Limit
   * - Blocker attenuation (dB)
     - withdrawn
     - withdrawn
     - at least 12
   * - Predicted (dB)
     - 12.93
     - 12.54
     -
   * - Desired loss against clocks low (dB)
     - 4.20
     - 4.17
     - −3 to 3
   * - Desired loss against no notch (dB)
     - 5.81
     - 5.85
     - −3 to 3
   * - IF drop against clocks low (dB)
     - 4.39
     - 4.49
     -
   * - Blocker drift between the last two windows (dB)
     - 0.002
     - 0.009
     -
   * - Lowest and highest op-amp output (V)
     - 0.413, 1.110
     - 0.372, 0.840
     - 0.333 to 1.40

Against the layout of 64d8cf7 (below) the desired loss fell by 1.2 dB against clocks low and by 0.9 to 1.0 dB against no notch, with 0.415 pF of wiring on each baseband node in place of 1.20 pF. It still misses the 3 dB rows.

With the servo's op-amp and the switches at 270 µm the notch testbench ran after extraction (capacitance only) at tt and ss_125, on the sources of commit 64d8cf7, through ``signoff sim signoff/notch433_transient.toml notch --corner CORNER --samples 0``. Each run took about 80 minutes of one core at low priority beside other work. Those values and tables were replaced in ``doc/runs/notch433_transient/`` by the runs above. ff_m40, ff_125 and the mismatch samples were not run.

.. list-table:: Extracted notch at 270 µm with the offset servo, blocker at −20 dBm
   :header-rows: 1

   * - Figure
     - tt
     - ss_125
     - Limit
   * - Blocker attenuation (dB)
     - withdrawn
     - withdrawn
     - at least 12
   * - Predicted (dB)
     - 12.93
     - 12.54
     -
   * - At −15 dBm (dB)
     - withdrawn
     - withdrawn
     - at least 12 (stretch)
   * - Desired loss against clocks low (dB)
     - 5.40
     - 5.27
     - −3 to 3
   * - Desired loss against no notch (dB)
     - 6.77
     - 6.70
     - −3 to 3
   * - IF drop against clocks low (dB)
     - 5.65
     - 5.66
     -
   * - Blocker drift between the last two windows (dB)
     - 0.019
     - 0.024
     -
   * - Code and its L (µH)
     - 4, 4.20
     - 0, 3.94
     -
   * - Op-amp outputs, notch on (V)
     - 0.44 to 1.09
     - 0.39 to 0.83
     - 0.333 to 1.40

Against the schematic with its 0.09 pF wiring share, the extracted notch loses about 2 dB more of the desired tone. Its baseband nets carry 1.20 pF of wiring each and RFP and RFN 1.10 pF each (``lusna wiring`` on the netlist with wire resistance), so the layout, and not the op-amp's input side, now holds the desired loss above the row. The compact notch is to bring the baseband wiring to its 0.09 pF share.

The first notch's run, before the servo, is kept below for comparison. It ran after extraction (capacitance only) at the four CI corners, at a5e2df3, in ``signoff run signoff/notch433_transient.toml --only spec,faults``. Mismatch samples 3 and 4, the −15 dBm stretch run and the half_switch fault were stopped unfinished to end that session.

.. list-table:: First extracted notch at 220 µm, before the servo, blocker at −20 dBm
   :header-rows: 1

   * - Figure
     - tt
     - ss_125
     - ff_m40
     - ff_125
     - Limit
   * - Blocker attenuation (dB)
     - withdrawn
     - withdrawn
     - withdrawn
     - withdrawn
     - at least 12
   * - Predicted (dB)
     - 12.98
     - 12.53
     - 13.40
     - 12.74
     -
   * - Desired loss against clocks low (dB)
     - 7.36
     - 7.15
     - 7.65
     - 7.19
     - −3 to 3
   * - Predicted (dB)
     - 4.96
     - 4.79
     - 5.05
     - 4.86
     -
   * - Desired loss against no notch (dB)
     - 8.47
     - 8.32
     - 8.72
     - 8.25
     - at most 3
   * - IF drop against clocks low (dB)
     - 7.87
     - 7.85
     - 7.86
     - 7.69
     -
   * - Blocker drift between the last two windows (dB)
     - 0.008
     - 0.008
     - 0.011
     - 0.007
     -
   * - Blocker phase at the port (°)
     - withdrawn
     - withdrawn
     - withdrawn
     - withdrawn
     -
   * - Code and its L (µH)
     - 3, 3.85
     - 0, 4.00
     - 6, 3.77
     - 5, 3.99
     -
   * - Op-amp outputs, notch on (V)
     - 0.43 to 0.98
     - 0.39 to 0.82
     - 0.50 to 1.21
     - 0.47 to 1.11
     - 0.333 to 1.40

The attenuation of its two finished mismatch samples at tt is withdrawn with the rest. The code of the notch testbench's own search equals the inductor testbench's at each corner.

``signoff/notch433_full.toml`` runs the specification's full set apart from CI: eleven corners, 40 mismatch samples at tt, the notch extracted with capacitance only and its rows judged by the short form. Its run on the sources of 96c5855, ``signoff run signoff/notch433_full.toml --only spec -j 8``, took 50 minutes beside two other runs, and its table and values are in ``doc/runs/notch433_full/``. The inductance (3.80 to 4.25 µH over the corners, 3.77 to 4.24 µH over the samples), the series loss, the trim span, the quiescent current (1.99 to 2.65 mA), the alignment (−20.01° to −20.00°) and the attenuation at every corner (15.21 to 17.24 dB) and over the 40 samples (14.90 to 18.29 dB) pass. The desired losses miss at every corner, 3.51 to 3.89 dB against clocks low and 4.99 to 5.34 dB against no notch. The −15 dBm stretch row reads 16.12 dB at tt.

Before the testbench's 5 ms operating-point transient (the run of e55f672's sources), fs_m40, tt_m40 and sf_m40 read 3.11, 3.69 and 8.03 dB. On the schematic at tt_m40, ngspice's fallback of 10 µs then stopped with the servo's VC at 0.11 V and BBP 42 mV above BBN, with XP and XN, which float while the clocks are low, at 0.35 and −0.05 V. A transient with the clocks low leaves that state within 0.1 to 3 ms, while a dc sweep of temperature from 27 °C reaches a symmetric state, with VC at 0.49 V, that holds; these runs were made on copies of the deck outside the repository. Whether the notch itself starts in such a state from its supply ramps is what the start-up testbench of the whole notch (``todo:notch_startup``) would tell.

``lusna compare`` holds the depth as the ratio of residual amplitudes. At the rule the prediction is 1.48 and 1.42 times the simulated residual at tt and ss_125 (the full form of 96c5855 above), outside 15 % (``model:depth_tt``, ``model:depth_ss_125``). The model puts the clock on the port's peak, and there the short form read 12.27, 11.46, 12.95 and 12.22 dB at tt, ss_125, ff_m40 and ff_125 (Clocking), so that the prediction is 0.88 to 0.96 times the simulated residual, inside 15 %. The 20° lead gains the 3.1 to 4.1 dB that the model does not hold. The model also leaves out the overlap of the clocks, during which all four switches short the port, and which made the ideal testbench 1.1 dB deeper than the ceiling.
