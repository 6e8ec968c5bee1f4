# Lusna

Lusna (Lumped Under-Switch Notch Aid) sizes, draws and signs off switched notch filters on SKY130. Its first block is `lusna_notch433`, an adaptive notch for a 433 MHz receiver. Four nfet_01v8 switches, clocked at the blocker frequency, translate a differential baseband inductor up to RF. The inductor is synthesised by a fully differential op-amp with feedback resistors, so that each side looks like L ≈ RF/ωu.

The tool is written in Tcl. It reads a specification, characterises the kit's devices in ngspice, sizes each cell, writes xschem schematics and ngspice testbenches, draws every cell in Magic, and hands the result to the sign-off command.

## Use

On a fresh machine two commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make` | characterises the devices, sizes, draws and signs off the notch |
| `make test` | runs the tool's tests, then builds every layout and netlist from source, runs `signoff run signoff/notch433.toml` whole and checks its results with `make compare` |

`make test` took 553 s on 8 cores at e9d619a and 1008 s on 2 cores (`taskset -c 0,1`, with only short layout runs on the other cores) at f8a1816, both through `.ci/run` on a clean clone.

`make signoff` copies the run's table and values into `doc/runs/notch433/`, whichever way the run ends, and keeps its status; the committed copy names its run in the notch's design note.

`make unit` runs the tool's own tests alone, in about two minutes, and `make compare` checks the results of the last sign-off run (below). A unit case that fails and is listed in `signoff/pending` as `miss:NAME`, under its tcltest name, still runs and prints, and is counted as a listed miss rather than a failure.

`make transient` runs the notch testbench on the extracted notch, apart from CI, through `signoff run signoff/notch433_transient.toml --only spec,faults`. The same configuration holds the testbench's short form, `notch_short`, with the tones on a 40 MHz grid, which agrees with the full form within 0.05 dB in attenuation and 0.04 dB in the losses after extraction in a seventh of the time; `signoff sim signoff/notch433_transient.toml notch_short --corner tt --at pblk_dbm=-20` runs it. One transient of the whole notch takes tens of minutes on one core, and the rows of blocker attenuation and desired loss need thirteen of them, so they can't fit CI's hour on two cores. CI extracts the notch with its wire resistance, where even the short form would take about seven hours of one core. `signoff run signoff/notch433_full.toml` runs the full characterisation, eleven corners and 40 mismatch samples with the short form for the notch's rows, apart from CI in about an hour on 7 cores; its table is in `doc/runs/notch433_full/`. The run copies its table and values into `doc/runs/notch433_transient/`, which `make compare` reads for the notch's depth (the notch's design note names the run that the committed files come from), and the rows it judges stay in `signoff/pending` with their figures until they pass: the locked rows under `notch433`, the configuration's own rows and the half_switch fault as `miss:` rows, since the locked pending list names no other configuration.

Only a last line of `SIGNOFF PASS` from the sign-off command means signed off. `SIGNOFF OPEN` means that everything still failing is listed in `signoff/pending`, which CI prints.

## Tools

The flow runs on the tools of the machine and needs each of them on PATH:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the testbenches over corners and mismatch, judged against the locked specification |
| tclsh 8.6 with tcllib | the tool itself and its tests (tcllib comes from Debian's package of that name) |
| ngspice | device tables, testbenches |
| xschem | schematics and the netlists that LVS compares |
| Magic | layout, through the kit's device generators |
| netgen, KLayout | called by `signoff` |

The kit is sky130A under `$PDK_ROOT`. CI installs the Debian packages it needs (`tcllib` and `make`) and stops with a message if one of the other tools is missing.

## Flow

| Step | Reads | Writes |
|---|---|---|
| `lusna devices SPEC` | the kit's models | device tables per corner in `build/devices` |
| `lusna size SPEC` | specification, device tables | the sizing record `build/size/notch433.record` |
| `lusna schematic RECORD` | sizing record, cell description | xschem schematic and symbol, and the netlist in `build/xschem` |
| `lusna layout RECORD` | sizing record, cell description | the Magic script and the layout in `build/layout` |
| `lusna benches RECORD --schematic NETLIST --bias NETLIST --notch NETLIST` | sizing record, the schematic netlists of the op-amp, the bias cell and the notch | ngspice testbenches in `build/benches`, started from the netlists' operating points at typical, the notch's at each trim code |
| `lusna wiring NETLIST NET ...` | an extracted netlist | the wiring capacitance of each net, every capacitor on a piece of it summed, printed as `NET_wiring_pf`; signoff runs it on the extracted notch as the `wiring` bench |

The specification `spec/notch433.spec` is a Tcl dict that is read as data and never evaluated. Every quantity is written with its unit, and a missing, unknown, malformed or out-of-range key stops the tool with the file, the key and the reason before anything is written. Every output is written under a temporary name and then renamed, so an interrupted run keeps the last good files.

Each cell is described by one file, `lib/lusna/cells/NAME.cell`: its ports, its topology, where the schematic places each device and how the layout's floorplan rows, mirrored nets and met3 trunks are arranged. It is a Tcl dict read as data, checked as a whole before anything is written. `lusna schematic` and `lusna layout` take `--cell NAME` (default `lusna_opamp`) or the path of a `.cell` file, and the step code names no device of any cell.

A cell can be composed of other cells. Its `instances` key names each instance in upper-case letters, with the instance's cell and a map from ports of that cell to nets of the parent (`A {cell lusna_opamp nets {INP BBP INN BBN}}`). A port that the map leaves out keeps its own name in the parent, so supplies and trim lines join by name. A composed cell may still have devices of its own, and its topology may be empty. An instance's cell may itself be composed, to any depth, but no cell may hold an instance of itself. An instance's cell is looked for beside the file that names it before the package's cells folder.

The schematic is hierarchical. Each instance is placed as its cell's own symbol, at the column and row that `schematic placement` gives the instance name, and `lusna schematic` writes the schematic and symbol of every such cell into the same folder. xschem then netlists each one as a subcircuit, and the netlist is compared with the reference netlist of the parent and of each of those cells.

A cell without a `layout` key is drawn at schematic level only, and `lusna layout` refuses it before reading the record. Only such a cell may hold the ideal elements `ideal_resistor` and `ideal_capacitor`, each with the terminals p and n and sized by `{value X}` in ohm or farad. They are drawn with xschem's own `devices/res.sym` and `devices/capa.sym` and netlisted as bare R and C lines, so SPICE reads their kind from the name, which must begin with R or C. A cell with a layout may not place a cell that has none.

The layout is flat. The device NAME of instance X is drawn as XNAME (AM1), its inner net NET becomes X_NET (A_TAIL), and each device is sized by the sizing-record block that its own cell names. Names compose at every level, so device M1 of instance A of instance I becomes IAM1 and its net TAIL becomes I_A_TAIL. Two floorplan entries, allowed in any region, insert the rows of an instance:

| Entry | Rows drawn |
|---|---|
| `{rows X REGION}` | the rows of that region of X's floorplan, with X's device names |
| `{rows X REGION Y}` | each such row of X whole on the left of the axis, with the same devices of Y as its mirror image on the right (X and Y are instances of one cell) |

The instances' layout keys are merged with the parent's. Their pairs are taken under the parent's names, except for a mirrored pair of instances, where every inner net X_NET is paired with Y_NET and every port with the nets that the two maps give it. Their channel entries are added under the parent's names (for a mirrored pair, both halves of X), and the wider entry is kept where two name one net. Wide nets are joined, and every instance's well and substrate must map to the parent's. The parent's own channel lists the nets of its own devices.

The floorplan has five regions. The p rows are drawn from the top inside the n-well and its ring, followed by the n rows, the resistor rows and the capacitor arrays, all inside the substrate ring. The `edge` region is drawn above the n-well, at the top edge of the cell. It holds n rows, `side` and `center` rows of resistors and, beside them, capacitor entries (`side`, `cross` or `single`), whose top straps run in a band above the rows and whose last bottom strap runs below them. Only the trunks of the edge's own nets reach up there, so its rows are placed just outside those trunks and not outside the whole channel, which keeps the wires between the switches, the coupling capacitors and their trunks short. A port whose net has a trunk on one side only and reaches the edge is carried up to the top of the cell and labelled there, so that RFP and RFN enter the notch from its top edge.

Only a net that leaves its row needs a trunk. A net missing from every channel list is wired by its met2 bus alone, so all its terminals must lie on one side of one row (below the diffusion or above the gate bar, above or below a resistor row), and the planner stops naming the net otherwise. Within a row, buses that clear each other by the bus gap share a level, so the local nets of a row cost one level between them. A `string` row wires every other segment end for end, which puts each joint between neighbours on one side of the row, and a string may be folded into several `string` rows whose joints at the folds have trunks; the segments of all the rows must be equal. A centre row narrow enough to fit inside the channel is drawn in the band of the earliest side row of its region that is still alone, between that row's two halves, with a tap strip of its own. Two nets whose trunks are joined on met4 across the axis never share a level, because their links would meet. Below the rows, a pair of capacitors takes a band of its own, while a single capacitor whose straps stay on its side shares a band with one on the other side.

A `cross` row is a `side` row whose nets may cross the axis. The right group must be the mirror image of the left one, and a net of the left group that has a trunk only on the right (BBN of the quad's M3) runs its bus across the axis to that trunk. Its mirror net on the right gets a level of its own next to it, so the two crossing buses have equal spans, and the strips down to them differ by one bus pitch. A `cross` pair of capacitors is drawn as a `side` pair whose bottom plates may cross the axis, the right one's bottom strap 2.6 um below the left one's. The inductor's lead capacitors are such a pair, so both baseband trunks end at the same height. In the op-amp's common-centroid input row the gate bus of the inner half is carried out to the ends of the outer half's, so INP and INN, and with them BBP and BBN, have equal wire.

The sizing record answers why each size was chosen, and `lusna size` prints the corner spread S of gm1/Cc that bounds the compensation. Each entry names the row or budget that set it, and the record also holds the predicted figures of every corner, which the testbenches are compared against.

The notch entry holds the sum-frequency budget of the baseband nodes: at every corner the C_bb of each part on the node, the node's C_bb, and the largest C_bb that keeps the predicted desired loss within its share. When the parts pass it, `lusna size` prints the miss with every part, naming the largest part and the corner, as it does a predicted miss of the swing, and the row stands in `signoff/pending`. It writes the record first, so that a design over budget can still be drawn and simulated (doc/notch.rst).

## Cells

| Cell | Contents | Design note |
|---|---|---|
| `lusna_opamp` | fully differential folded-cascode Miller op-amp with two common-mode loops and a slow offset servo | doc/opamp.rst |
| `lusna_bias` | ITAIL from a beta multiplier, IBIAS from a fraction of VDDA over res_high_po, VCM divider, start-up | doc/bias.rst |
| `lusna_bank` | one 3-bit trim bank, a res_high_po string with eight switched taps | doc/trim.rst |
| `lusna_decoder` | the 3-to-8 trim decoder of the project's own gates | doc/trim.rst |
| `lusna_inductor` | the op-amp, both banks, the decoder, the lead branches and the servo's sense resistors, drawn flat | doc/inductor.rst |
| `lusna_quad` | the four nfet_01v8 switches of the commutator, as two cross rows | doc/notch.rst |
| `lusna_coupling` | the two MIM coupling capacitors, top plates at the switch side | doc/notch.rst |
| `lusna_notch433` | the whole notch: coupling capacitors and quad at the top edge, the inductor and bias below | doc/notch.rst |
| `lusna_mixer433` | the receiver's passive mixer, the notch's switch quad driven by the LO with a resistor and a capacitor on each IF node as the filter input, at schematic level only | doc/notch.rst |

## Checks of the sign-off results

Two commands hold the results of the last sign-off run against the sizing record and against each other. Both read `build/signoff/notch433/spec/values.csv` and `signoff/pending`, and `make compare` runs both after `signoff run`.

| Command | Compares | Key of a disagreement |
|---|---|---|
| `lusna compare RECORD VALUES PENDING ?NOTCH_VALUES? ?--corners LIMITS?` | the predicted inductance and loss at the code the bench chose (`l_codes_uh` and `r_codes_ohm` of `inductor predicted`) against the simulated `inductance` and `series_loss`, and the predicted notch depth (`blocker_atten_db` of `notch predicted`) against the simulated `blocker_attenuation`; with `--corners`, every corner of the limits file must be among those compared | `model:inductance_CORNER`, `model:series_loss_CORNER`, `model:depth_CORNER` |
| `lusna trim VALUES PENDING` | the bench's `trim_code` against the code of the independent bisection, `trim_bisection` | `trim:CORNER`, `trim:tt_sample_N` |

A prediction disagrees with the simulation when it is more than 15 % away from it. Depth is held as the blocker's residual amplitude, 10^(−dB/20), so the predicted residual over the simulated one must lie from 0.85 to 1.15. A predicted depth may therefore be up to 1.21 dB shallower or 1.41 dB deeper than the simulated one. The desired loss (`desired_loss_db` against `desired_loss`) is printed beside the depth and is not judged. Every disagreement must have its row in the pending list, and every row of these keys must have a disagreement under it, or else the command fails and names each key. A row's key may hold `*`. Other `model:` rows, such as the op-amp's, are left alone.

Both commands fail with the file and the line or key when an input is missing or garbled, a code is not a whole number from 0 to 7, a corner lacks one of the figures or the record has no prediction for it. A run with nothing to compare fails as well. When a figure is printed more than once for one corner, the line farthest from the prediction is compared (for depth, farthest in amplitude), and repeated codes must be equal. Mismatch samples are compared by `lusna trim` only, and the `blocker_attenuation_mismatch` and stretch rows are read by neither command.

Depth is compared at every corner whose `blocker_attenuation` and `desired_loss` lines the notch testbench's values hold at the judged blocker power (`pblk_dbm=-20`), as the inductance is at the corners the sign-off values hold; each such corner must have its prediction in `notch predicted`. `make compare` reads the notch's lines from `doc/runs/notch433_transient/values.csv`, which `make transient` writes. A run that holds no such line while the record predicts the depth fails, and a `model:depth_*` row that no disagreement stands under fails.

## Layout of the repository

| Folder | Contents |
|---|---|
| `bin/`, `lib/lusna/` | the command and its Tcl package, with the cell descriptions in `lib/lusna/cells/` |
| `spec/` | the specification |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `xschem/`, `benches/` | generated schematics and testbenches, committed with their generator named |
| `tests/` | tcltest cases, inputs written by the project in `tests/cases/`, files taken from elsewhere in `tests/fixtures/`, deliberate test bugs in `tests/faults/` |
| `doc/` | design notes, the design review and the reference paper |

GDS, extracted netlists, waveforms and logs stay in `build/` and are never committed.
