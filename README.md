# Lusna

Lusna (Lumped Under-Switch Notch Aid) sizes, draws and signs off switched notch filters on SKY130. Its first block is `lusna_notch433`, an adaptive notch for a 433 MHz receiver. Four nfet_01v8 switches, clocked at the blocker frequency, translate a differential baseband inductor up to RF. The inductor is synthesised by a fully differential op-amp with feedback resistors, so that each side looks like L ≈ RF/ωu.

The tool is written in Tcl. It reads a specification, characterises the kit's devices in ngspice, sizes each cell, writes xschem schematics and ngspice testbenches, draws every cell in Magic, and hands the result to the sign-off command.

## Use

On a fresh machine two commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make` | characterises the devices, sizes, draws and signs off the notch |
| `make test` | runs the tool's tests, then builds every layout and netlist from source and runs `signoff run signoff/notch433.toml` whole |

`make unit` runs the tool's own tests alone, in well under a minute, and `make bias` draws the schematic and layout of the bias cell `lusna_bias` alone.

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
| `lusna benches RECORD --schematic NETLIST` | sizing record, the op-amp's schematic netlist | ngspice testbenches in `build/benches`, started from the netlist's operating point at typical |

The specification `spec/notch433.spec` is a Tcl dict that is read as data and never evaluated. Every quantity is written with its unit, and a missing, unknown, malformed or out-of-range key stops the tool with the file, the key and the reason before anything is written. Every output is written under a temporary name and then renamed, so an interrupted run keeps the last good files.

Each cell is described by one file, `lib/lusna/cells/NAME.cell`: its ports, its topology, where the schematic places each device and how the layout's floorplan rows, mirrored nets and met3 trunks are arranged. It is a Tcl dict read as data, checked as a whole before anything is written. `lusna schematic` and `lusna layout` take `--cell NAME` (default `lusna_opamp`) or the path of a `.cell` file, and the step code names no device of any cell.

The sizing record answers why each size was chosen, and `lusna size` prints the corner spread S of gm1/Cc that bounds the compensation. Each entry names the row or budget that set it, and the record also holds the predicted figures of every corner, which the testbenches are compared against.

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
