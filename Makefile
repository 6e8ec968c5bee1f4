SPEC    := spec/notch433.spec
DESIGN  := notch433
RECORD  := build/size/$(DESIGN).record
LUSNA   := tclsh bin/lusna
JOBS    ?= 2

.PHONY: all devices size schematic layout benches views signoff transient compare unit test clean

all: signoff

devices: build/devices/.done
build/devices/.done: $(SPEC) lib/lusna/devices.tcl
	$(LUSNA) devices $(SPEC) --out build/devices --jobs $(JOBS)
	touch $@

size: $(RECORD)
$(RECORD): $(SPEC) build/devices/.done lib/lusna/size.tcl lib/lusna/size_bias.tcl lib/lusna/size_notch.tcl lib/lusna/spec.tcl lib/lusna/record.tcl
	$(LUSNA) size $(SPEC)

CELLS   := lusna_opamp lusna_bias lusna_bank lusna_decoder lusna_inductor lusna_quad lusna_coupling lusna_notch433
CELL_FILES := $(CELLS:%=lib/lusna/cells/%.cell)

# drawn at schematic level only, for the notch testbench; never laid out or signed off
SCHEMATIC_CELLS := $(CELLS) lusna_mixer433

# the composed cells are drawn from their subcells' files as well as their own
schematic: $(SCHEMATIC_CELLS:%=build/xschem/%.spice)
$(SCHEMATIC_CELLS:%=build/xschem/%.spice): build/xschem/%.spice: $(RECORD) lib/lusna/schematic.tcl lib/lusna/cell.tcl $(SCHEMATIC_CELLS:%=lib/lusna/cells/%.cell)
	$(LUSNA) schematic $(RECORD) --cell $* --out build/xschem --netlist build/xschem

layout: $(CELLS:%=build/layout/%.gds)
$(CELLS:%=build/layout/%.gds): build/layout/%.gds: $(RECORD) lib/lusna/layout.tcl lib/lusna/magic/cell.tcl lib/lusna/cell.tcl $(CELL_FILES)
	$(LUSNA) layout $(RECORD) --cell $* --out build/layout

benches: build/benches/.done
build/benches/.done: $(RECORD) lib/lusna/benches.tcl lib/lusna/benches_bias.tcl lib/lusna/benches_notch.tcl lib/lusna/benches_baseband.tcl $(CELL_FILES) build/xschem/lusna_opamp.spice build/xschem/lusna_bias.spice build/xschem/lusna_notch433.spice
	$(LUSNA) benches $(RECORD) --out build/benches --schematic build/xschem/lusna_opamp.spice --bias build/xschem/lusna_bias.spice --notch build/xschem/lusna_notch433.spice
	touch $@

# committed views are copies of the built ones; signoff's rebuilt check compares them
views: schematic benches
	mkdir -p sizing
	cp $(RECORD) sizing/
	for cell in $(SCHEMATIC_CELLS); do cp build/xschem/$$cell.sch build/xschem/$$cell.sym xschem/; done
	cp build/benches/*.sp benches/

# the run's table and values are kept in doc/runs/ for the design notes; the copy runs even
# when the sign-off fails, and the sign-off's status is kept
SIGNED  := doc/runs/$(DESIGN)
signoff: schematic layout benches
	status=0; signoff run signoff/$(DESIGN).toml || status=1; \
	mkdir -p $(SIGNED); \
	cp build/signoff/$(DESIGN)/spec/values.csv build/signoff/$(DESIGN)/spec/table.md $(SIGNED)/ || status=1; \
	exit $$status

VALUES  := build/signoff/$(DESIGN)/spec/values.csv

# the notch testbench on the extracted notch, apart from the CI run since one transient takes
# tens of minutes; its table and values are kept in doc/runs/ for the design note and compare
RUNS    := doc/runs/$(DESIGN)_transient
transient: schematic layout benches
	status=0; signoff run signoff/$(DESIGN)_transient.toml --only spec,faults || status=1; \
	mkdir -p $(RUNS); \
	cp build/signoff/$(DESIGN)_transient/spec/values.csv build/signoff/$(DESIGN)_transient/spec/table.md $(RUNS)/; \
	exit $$status

# reads the values of the last sign-off run and starts no run of its own;
# the second command runs even when the first fails, to show both tables
compare:
	status=0; \
	$(LUSNA) compare $(RECORD) $(VALUES) signoff/pending $(RUNS)/values.csv --corners signoff/$(DESIGN).limits.toml || status=1; \
	$(LUSNA) trim $(VALUES) signoff/pending || status=1; \
	exit $$status

unit:
	tclsh tests/all.tcl

test: unit signoff
	$(MAKE) compare

clean:
	rm -rf build
