CELLS    := core startup ota vtoi mirror_bank
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
DRAWN    := core startup ota vtoi
NETGEN   := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
XSCHEM   := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC)

.PHONY: all netlist schematics compare-schematics test tcltest signoff clean

all: netlist
	signoff run signoff/calmbias.toml --only spec -v

netlist: $(NETLISTS)

# the bank is a regular array, typed out from the device table beside it
schematics:
	tclsh xschem/mirror_bank.tcl > xschem/mirror_bank.sch

# the drawn leaves against the first circuit's typed-out sheets: netgen for the circuit,
# then the sorted netlist lines, because benches probe instances and internal nets by name
compare-schematics: $(DRAWN:%=build/netlist/%.spice)
	@mkdir -p build/compare $(HOME)/.xschem
	@for cell in $(DRAWN); do \
	  tclsh tests/cases/first_circuit/$$cell.tcl > build/compare/$$cell.sch || exit 1; \
	  $(XSCHEM) -o build/compare -N $$cell.spice build/compare/$$cell.sch > /dev/null || exit 1; \
	  test -s build/compare/$$cell.spice || exit 1; \
	  rm -f build/compare/$$cell.log; \
	  netgen -batch lvs "build/compare/$$cell.spice $$cell" "build/netlist/$$cell.spice $$cell" \
	    $(NETGEN) build/compare/$$cell.log > build/compare/$$cell.out 2>&1 || exit 1; \
	  grep -q '^Netlists match uniquely\.$$' build/compare/$$cell.log \
	    && grep -q '^Final result: Circuits match uniquely\.' build/compare/$$cell.log \
	    && ! grep -q 'Property errors were found' build/compare/$$cell.log \
	    || { echo "$$cell: no match, see build/compare/$$cell.log"; exit 1; }; \
	  for side in compare netlist; do \
	    awk '/^\*\* sch_path/ {next} /^\+/ {line = line " " $$0; next} {if (line != "") print line; line = $$0} END {print line}' \
	      build/$$side/$$cell.spice | sort > build/compare/$$cell.$$side.sorted; \
	  done; \
	  cmp -s build/compare/$$cell.compare.sorted build/compare/$$cell.netlist.sorted \
	    || { echo "$$cell: instance or net names differ, see build/compare/$$cell.*.sorted"; exit 1; }; \
	  echo "$$cell: `grep '^Netlists match' build/compare/$$cell.log` Names and properties identical."; \
	done

# xschem needs its own folder under HOME, and one undo store in memory for parallel runs
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@test -s $@

tcltest:
	tclsh tests/all.tcl

signoff: netlist
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: tcltest signoff

clean:
	rm -rf build spec
