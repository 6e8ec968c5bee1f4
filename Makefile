SPEC    := spec/notch433.spec
DESIGN  := notch433
RECORD  := build/size/$(DESIGN).record
LUSNA   := tclsh bin/lusna
JOBS    ?= 2

.PHONY: all devices size schematic layout bias benches views signoff unit test clean

all: signoff

devices: build/devices/.done
build/devices/.done: $(SPEC) lib/lusna/devices.tcl
	$(LUSNA) devices $(SPEC) --out build/devices --jobs $(JOBS)
	touch $@

size: $(RECORD)
$(RECORD): $(SPEC) build/devices/.done lib/lusna/size.tcl lib/lusna/size_bias.tcl lib/lusna/spec.tcl lib/lusna/record.tcl
	$(LUSNA) size $(SPEC)

schematic: build/xschem/lusna_opamp.spice build/xschem/lusna_bias.spice
build/xschem/lusna_opamp.spice: $(RECORD) lib/lusna/schematic.tcl lib/lusna/cell.tcl lib/lusna/cells/lusna_opamp.cell
	$(LUSNA) schematic $(RECORD) --out build/xschem --netlist build/xschem

layout: build/layout/lusna_opamp.gds build/layout/lusna_bias.gds
build/layout/lusna_opamp.gds: $(RECORD) lib/lusna/layout.tcl lib/lusna/magic/cell.tcl lib/lusna/cell.tcl lib/lusna/cells/lusna_opamp.cell
	$(LUSNA) layout $(RECORD) --out build/layout

build/xschem/lusna_bias.spice: $(RECORD) lib/lusna/schematic.tcl lib/lusna/cell.tcl lib/lusna/cells/lusna_bias.cell
	$(LUSNA) schematic $(RECORD) --cell lusna_bias --out build/xschem --netlist build/xschem

build/layout/lusna_bias.gds: $(RECORD) lib/lusna/layout.tcl lib/lusna/magic/cell.tcl lib/lusna/cell.tcl lib/lusna/cells/lusna_bias.cell
	$(LUSNA) layout $(RECORD) --cell lusna_bias --out build/layout

bias: build/xschem/lusna_bias.spice build/layout/lusna_bias.gds

benches: build/benches/.done
build/benches/.done: $(RECORD) lib/lusna/benches.tcl lib/lusna/benches_bias.tcl build/xschem/lusna_opamp.spice
	$(LUSNA) benches $(RECORD) --out build/benches --schematic build/xschem/lusna_opamp.spice
	touch $@

# committed views are copies of the built ones; signoff's rebuilt check compares them
views: schematic benches
	mkdir -p sizing
	cp $(RECORD) sizing/
	cp build/xschem/lusna_opamp.sch build/xschem/lusna_opamp.sym xschem/
	cp build/xschem/lusna_bias.sch build/xschem/lusna_bias.sym xschem/
	cp build/benches/*.sp benches/

signoff: schematic layout benches
	signoff run signoff/$(DESIGN).toml

unit:
	tclsh tests/all.tcl

test: unit signoff

clean:
	rm -rf build
