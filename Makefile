SPEC    := spec/notch433.spec
DESIGN  := notch433
RECORD  := build/size/$(DESIGN).record
LUSNA   := tclsh bin/lusna
JOBS    ?= 2
TRIM    := lusna_bank lusna_decoder

.PHONY: all devices size schematic layout bank decoder benches views signoff compare unit test clean

all: signoff

devices: build/devices/.done
build/devices/.done: $(SPEC) lib/lusna/devices.tcl
	$(LUSNA) devices $(SPEC) --out build/devices --jobs $(JOBS)
	touch $@

size: $(RECORD)
$(RECORD): $(SPEC) build/devices/.done lib/lusna/size.tcl lib/lusna/spec.tcl lib/lusna/record.tcl
	$(LUSNA) size $(SPEC)

schematic: build/xschem/lusna_opamp.spice $(TRIM:%=build/xschem/%.spice)
build/xschem/lusna_opamp.spice: $(RECORD) lib/lusna/schematic.tcl lib/lusna/cell.tcl lib/lusna/cells/lusna_opamp.cell
	$(LUSNA) schematic $(RECORD) --out build/xschem --netlist build/xschem

layout: build/layout/lusna_opamp.gds $(TRIM:%=build/layout/%.gds)
build/layout/lusna_opamp.gds: $(RECORD) lib/lusna/layout.tcl lib/lusna/magic/cell.tcl lib/lusna/cell.tcl lib/lusna/cells/lusna_opamp.cell
	$(LUSNA) layout $(RECORD) --out build/layout

# trim bank and decoder
bank: build/xschem/lusna_bank.spice build/layout/lusna_bank.gds
decoder: build/xschem/lusna_decoder.spice build/layout/lusna_decoder.gds

$(TRIM:%=build/xschem/%.spice): build/xschem/%.spice: $(RECORD) lib/lusna/schematic.tcl lib/lusna/cell.tcl lib/lusna/cells/%.cell
	$(LUSNA) schematic $(RECORD) --cell $* --out build/xschem --netlist build/xschem

$(TRIM:%=build/layout/%.gds): build/layout/%.gds: $(RECORD) lib/lusna/layout.tcl lib/lusna/magic/cell.tcl lib/lusna/cell.tcl lib/lusna/cells/%.cell
	$(LUSNA) layout $(RECORD) --cell $* --out build/layout

benches: build/benches/.done
build/benches/.done: $(RECORD) lib/lusna/benches.tcl build/xschem/lusna_opamp.spice
	$(LUSNA) benches $(RECORD) --out build/benches --schematic build/xschem/lusna_opamp.spice
	touch $@

# committed views are copies of the built ones; signoff's rebuilt check compares them
views: schematic benches
	mkdir -p sizing
	cp $(RECORD) sizing/
	cp build/xschem/lusna_opamp.sch build/xschem/lusna_opamp.sym xschem/
	cp build/benches/*.sp benches/

signoff: schematic layout benches
	signoff run signoff/$(DESIGN).toml

VALUES  := build/signoff/$(DESIGN)/spec/values.csv

# reads the values of the last sign-off run and starts no run of its own;
# the second command runs even when the first fails, to show both tables
compare:
	status=0; \
	$(LUSNA) compare $(RECORD) $(VALUES) signoff/pending || status=1; \
	$(LUSNA) trim $(VALUES) signoff/pending || status=1; \
	exit $$status

unit:
	tclsh tests/all.tcl

test: unit signoff
	$(MAKE) compare

clean:
	rm -rf build
