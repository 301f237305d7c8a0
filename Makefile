CELLS    := core startup ota vtoi mirror_bank
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlist layout layout-png schematics test tcltest signoff mismatch-corners clean

all: netlist layout
	signoff run signoff/calmbias.toml --only spec -v

netlist: $(NETLISTS)

# the leaf schematics are typed out from the device tables beside them
schematics:
	@for cell in $(CELLS); do tclsh xschem/$$cell.tcl > xschem/$$cell.sch; done

# xschem needs its own folder under HOME, and one undo store in memory for parallel runs
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build/netlist -N $*.spice $<
	@test -s $@

layout: build/layout/mirror_bank.gds

build/layout/mirror_bank.gds: layout/mirror_bank.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@

# the picture is committed; remake it after a change to the layout
layout-png: doc/mirror_bank.png

doc/mirror_bank.png: build/layout/mirror_bank.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 400

tcltest:
	tclsh tests/all.tcl

signoff: netlist layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the mismatch runs simulate the extracted bank
mismatch-corners: netlist layout

test: tcltest signoff

clean:
	rm -rf build spec
