lusna_inductor
==============

``lusna_inductor`` is the synthesised differential inductor. It holds the op-amp ``lusna_opamp``, one trim bank ``lusna_bank`` from each output to the baseband node of the other sign, the decoder ``lusna_decoder`` that selects one tap in both banks, a lead branch across each bank, and the two sense resistors of the op-amp's offset servo. Each side looks into its baseband node as

    Zin = (Zf + Zout) / (1 + A)

where Zf is the selected bank in parallel with its lead branch, Zout the op-amp's output impedance and A its open-loop gain. The bias cell ``lusna_bias`` is placed beside the inductor and feeds its ITAIL, IBIAS and VCM. The cell description ``lib/lusna/cells/lusna_inductor.cell`` lists the instances, its own capacitors and resistors and the floorplan.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - BBP, BBN
     - inout
     - baseband nodes, the op-amp's inputs INP and INN; the inductor is seen between them
   * - VCM
     - input
     - common-mode reference from lusna_bias
   * - ITAIL, IBIAS
     - inout
     - the op-amp's reference diodes, fed by lusna_bias
   * - TRIM0 to TRIM2
     - input
     - static inductance trim code, chosen at the operating temperature, 1.8 V logic, TRIM0 the least significant bit
   * - VDDA
     - supply
     - 1.8 V analog supply
   * - VSS
     - ground
     - substrate and analog ground

Trim
----

Bank P runs from OUTN to BBP and bank N from OUTP to BBN, so that each is the feedback resistor of its side. Code k closes the switch of tap k in both banks, and RF is the string up to that tap plus one switch's resistance. Each unit of the string is three equal res_high_po segments in parallel, and the taps sit after 14, 17, 20, 24, 28, 33, 39 and 45 units, which the sizing reads from the bank's topology.

``lusna size`` places the taps on R_k + Zout. For every corner of the full set it solves the feedback resistance that gives 4 µH at 1 MHz from the predicted two-pole response of the op-amp, its output impedance and the lead capacitor, and divides out the corner's res_high_po factor. The lowest tap is placed 10 % under the lowest of these needs (ss_125), because the prediction may lie that far from ngspice, and the sizing fails if the highest tap does not reach the highest need (ff_m40). The segment length comes from the kit's sheet and head resistances at the widest res_high_po the kit draws (5.73 µm), which keeps the heads a small share of each segment. The tap switch is sized first, as the widest whose junctions and overlaps on the baseband node, one switch on and seven off, stay within the bank's 0.08 pF share of the node at every corner. That gives 8.47 µm, bound at fs_125. Its resistance at 0.3 V across, up to 225 Ω (5.4 units) at ss_125, is taken off each corner's need before the unit is set, so the taps carry it as part of RF. The switch's terminals both sit near VCM, so the larger resistance does not move with the signal. The record predicts the inductance and loss of every code at every corner, the code nearest 4 µH, the largest step between neighbouring taps and the span at typical. The code is chosen at the operating temperature. A code chosen at 27 °C and held does not keep the inductance within 10 % of 4 µH at −40 °C or 125 °C, and nothing on the chip changes it.

Equal units give steps of whole units, which are largest against RF at the bottom of the range, and a segment cannot be made shorter than the 0.51 µm that the generator draws cleanly. Three segments in parallel cut the unit to a third, so that steps of three or four units at the bottom and larger ones above keep every predicted step within 1.16 while the span covers the needs with the margin above. The switch's resistance, which is largest at the corners that need the least RF, widens the span that the string must cover, and with two segments a unit the best set of eight taps that a search found at a switch of this width had a largest step of 1.162. That search, a script outside the repository, tried every lowest tap from 5 to 39 units and every top within two units of the highest need, on the needs of the previous sizing record. The string of two segments a unit with 34.9 µm switches (taps after 13 to 36 units) put 0.25 pF of tap switches on each baseband node. The first string, sixteen single segments tapped after 7 to 12, 14 and 16, spanned only 2.05 at typical after extraction, and its lowest code read 4.56 µH at ss_125.

The lead capacitors (1.45 times the baseband capacitance) cancel the pole of RF and the baseband capacitance in the follower loop. Each is a MIM array from a 6 kΩ res_high_po resistor on BBP or BBN to OUTN or OUTP, so its plates reach trunks on both sides of the axis. The resistor keeps the low-impedance output off the baseband node at the sum frequency of the notch (908 MHz), where the branch reads 0.02 pF through the feedback. A 50 kΩ res_high_po resistor from each baseband node to SP or SN feeds the op-amp's offset servo, and presents about 3.5 fF of admittance at 908 MHz.

Layout
------

The layout is drawn flat from the four instances by the project's row-and-trunk generator. Every device on the baseband nodes but the input pair stands in the edge region above the n-well: the tap switches of both banks, the op-amp's lift sinks, and the lead and servo sense resistors in one side row, in that order from the top. The op-amp's input pair and its common-mode sense are its first two p rows, directly below the edge, and the decoder's rows share bands with the op-amp's. The strings of both banks are five rows each below the n rows, under the row of the op-amp's tall resistors. The op-amp's sense capacitors stand beside its n rows, and the other capacitors in bands below the strings, those on the substrate over the channel. The two lead capacitors sit side by side as a mirrored pair, and the strap of each bottom plate crosses the axis to the output trunk on the far side, the right one 2.6 µm below the left one. Each bank is wired across the axis, from an output on one side to the baseband node on the other, so its rows are drawn as centre rows and not mirrored. The guard rings of the op-amp enclose the whole inductor. At commit ee007a8 the cell covers 219,610 µm² (342,932 µm² at 9d94869), and the op-amp alone 86,096 µm².

Testbenches
-----------

The ``inductor`` testbench drives a differential AC current into BBP and BBN of the extracted inductor with the extracted bias, steps the code by the dc values of its select sources with alter, so the netlist is loaded once and a mismatch sample keeps its mismatch, and reads L as half of Im(Zdiff)/(2π·1 MHz) and the loss as half of Re(Zdiff) at 100 kHz from one sweep per code. It prints every code's L and loss, the code nearest 4 µH, that code's L and loss, and the span of the eight codes. The ``supply`` testbench reads the VDDA current of the inductor and bias at typical's code.

The ``baseband`` testbench reads what the inductor puts on each baseband node at the sum of the clock and the desired tone, 908 MHz, where the notch converts the desired tone a second time. It searches the code at 1 MHz as the ``inductor`` testbench does, with no capacitor of its own on the nodes, and then drives the same differential current at 908 MHz. It prints the half circuit's admittance 2/Zdiff as |Y|/(2πf) in pF, with the same figure for its real and imaginary parts, since a resistive branch loads the port as much as a capacitance of equal admittance. The row ``baseband_admittance`` holds it to the inductor's share of the node budget, which leaves out the switch quad and the notch's own wiring. The reading includes the inductor's own path through RF, which at 908 MHz is about RF to the low-impedance output (0.1 to 0.2 pF at the trimmed codes). After extraction on the sources of commit ee007a8 it read 0.75, 0.65, 0.65 and 0.73 pF at tt, ss_125, ff_m40 and ff_125 (0.76, 0.67, 0.68 and 0.74 pF at 9d94869 before the compact layout, 1.04, 1.00, 0.82 and 1.02 pF at commit c90e8e5, with 34.9 µm tap switches), and on the schematic 0.31 pF at tt and 0.36 pF at ss_125 (0.41 and 0.49 pF before). The real part is 0.18 pF of the 0.31 pF at tt, most of it RF's path to the output, about 1/(2πf·RF) or 0.13 pF at the trimmed code. Copies of the extracted tt deck of 9d94869 with some wiring capacitors left out show where the rest lies:

.. list-table:: Inductor's admittance at 908 MHz, tt, 9d94869
   :header-rows: 1

   * - Wiring capacitors kept
     - C_bb (pF)
   * - all
     - 0.763
   * - all but those on the tap and string nodes
     - 0.623
   * - all but those on BBP and BBN
     - 0.685
   * - only those on BBP, BBN and the tap and string nodes
     - 0.706
   * - none
     - 0.355

The tap nodes carry 0.27 to 0.32 pF of wiring each along their trunks from the tap switches in the edge down to the strings, and BBP 0.12 pF. In the compact layout of ee007a8 they carry 0.28 to 0.34 pF in the notch, a third of it to each neighbouring tap node's trunk, since the tap switches and the strings are still the stack's height apart. Drawing the strings in the edge under their switches cut the tap nodes to 0.08 to 0.13 pF and the admittance to 0.72 pF at tt, but the strings then stood between the coupling capacitors and widened the notch from 452 to 608 µm, so that layout was not kept. With the devices alone reading 0.31 pF on the schematic, the row is out of reach of the present input side whatever the layout, and it stands in the pending list with these figures.

The ``trim`` testbench is the independent check of the code. It replaces the banks by a continuous feedback resistance around the extracted op-amp, finds by bisection the resistance that gives 4 µH, measures the resistance of each tap of an extracted bank at the loss frequency, and prints the code of the tap nearest the bisection's resistance. ``lusna trim`` compares that code with the inductor testbench's code at every corner, and ``lusna compare`` holds the measured L and loss against the record's prediction at the testbench's own code.

Results
-------

The figures below come from ``signoff run signoff/notch433.toml`` on the sources of commit 2df6de7, on the extracted cells with wiring capacitance. The predictions are those of the sizing record of the same commit, at the code the testbench chose, as ``lusna compare`` holds them.

.. list-table::
   :header-rows: 1

   * - Corner
     - code
     - L at the code (µH)
     - L predicted at that code (µH)
     - loss (Ω)
     - loss predicted (Ω)
     - bisection RF (Ω) and its code
     - supply (mA)
   * - tt
     - 4
     - 4.193
     - 4.003
     - 0.428
     - 0.234
     - 1229, 4
     - 2.280
   * - ss_125
     - 0
     - 3.932
     - 3.666
     - 0.516
     - 0.364
     - 897, 0
     - 1.987
   * - ff_m40
     - 7
     - 3.995
     - 4.038
     - 0.451
     - 0.176
     - 1712, 7
     - 2.651
   * - ff_125
     - 5
     - 3.993
     - 3.956
     - 0.797
     - 0.580
     - 1364, 5
     - 2.576

Every corner meets the inductance row (3.6 to 4.4 µH), the loss row (30 Ω) and the current row (3 mA, 2.69 mA predicted at ff_m40 over the full set). Over ten mismatch samples at tt, each trimmed on its own, L lies between 3.840 and 4.223 µH. The span of the eight codes is 2.37 at tt against 2.0. The bisection's code equals the testbench's at every CI corner.

The prediction reads L within 7 % at the simulated code, since the sizing now takes the op-amp's fu as 0.88 of gm1/(2π·Cc), the ratio the extracted op-amp read. The loss is predicted 27 to 61 % low at every CI corner. The sizing's model leaves out the offset servo, whose loop lowers the real part at 100 kHz by about its crossover times L (0.07 Ω at tt), so the servo does not explain the excess, whose cause is not settled. The corners stand as ``model:`` rows.

The fault ``double_cc`` draws both compensation capacitors with twice their units after sizing. Its lowest code then reads 7.64 µH at ss_125, and the inductance row fails as it must.
