CELLS    := control core startup ota vtoi mirror_bank ptat
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
comma    := ,
empty    :=
space    := $(empty) $(empty)
ALL_CORNERS := tt,ss_cold,ff_hot,ss_rlow,ff_rhigh
XSCHEM   := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC)

.PHONY: all netlist layout model layout-png schematics test tcltest signoff ramps mismatch-corners crossings \
        curves codes model-sweeps record datasheet clean

all: netlist layout model
	signoff run signoff/calmbias.toml --only spec -v

netlist: $(NETLISTS)

# the bank is a regular array, typed out from the device table beside it
schematics:
	tclsh xschem/mirror_bank.tcl > xschem/mirror_bank.sch

# xschem needs its own folder under HOME, and one undo store in memory for parallel runs
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@test -s $@

# one script a drawn leaf, each writing its own cell and nothing else
SCRIPTS := $(filter-out layout/primitives.tcl,$(wildcard layout/*.tcl))
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(SCRIPTS))
PICTURES := $(patsubst layout/%.tcl,doc/layout/%.png,$(SCRIPTS))

layout: $(LAYOUTS)

# Magic exits 0 on a script error, so the old cell is removed first and the test below fails
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@

build/layout/ota.gds build/layout/startup.gds build/layout/control.gds build/layout/core.gds \
  build/layout/ptat.gds build/layout/vtoi.gds build/layout/mirror_bank.gds: layout/primitives.tcl

model: build/model/calmbias.osdi

build/model/calmbias.osdi: model/calmbias.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@

# the pictures are committed; remake them after a change to a layout
layout-png: $(PICTURES)

doc/layout/%.png: build/layout/%.gds layout/png.py
	@mkdir -p doc/layout
	$(PYTHON_EXE) layout/png.py $< $@ 400

tcltest: model
	tclsh tests/all.tcl

# the leaves' own runs are short and mostly single-threaded checks, so they run one core each
# beside the whole IP's; each log is printed whole once all have ended, and any failure fails
LEAF_CONFIGS := $(filter-out signoff/calmbias.toml,$(CONFIGS))

signoff: netlist layout model
	@rm -rf build/logs && mkdir -p build/logs
	@for config in $(LEAF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config -j 1 > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; \
	signoff run signoff/calmbias.toml; status=$$?; wait; \
	for config in $(LEAF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	exit $$status

test: tcltest signoff

# longer runs, outside CI; their pages under doc/ are committed
ramps: netlist layout model
	signoff sim signoff/calmbias.toml ramps --corner ss_cold,ff_rhigh -j 2 --out build/ramps
	tclsh benches/record.tcl ramps build/ramps ss_cold ff_rhigh > build/ramps.md
	mv build/ramps.md doc/ramps.md

CROSSINGS := ss_cold_rtyp,ff_low_hot,tt_rhigh_cold,tt_rhigh_hot,tt_rlow_cold,tt_rlow_hot,ss_rlow_cold,ff_rhigh_hot
CROSSING_BENCHES := block_core block_ota block_vtoi block_bank block_control block_ptat trim noise gm loop startup pd pd_pins trim_live mix ptat ptat_start

# a bench that misses a row there still writes its figures, which the page shows;
# the block benches of core, ota, vtoi, bank and ptat probe devices or inner nets, which only the schematic keeps
crossings: netlist layout model
	@rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench"; \
	  view=; case $$bench in block_core|block_ota|block_vtoi|block_bank|block_ptat) view=--schematic;; esac; \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) -j 4 $$view \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 \
	    || echo "crossings: $$bench exited with an error, see build/crossings/$$bench.log"; \
	done
	tclsh benches/record.tcl crossings build/crossings $(subst $(comma), ,$(CROSSINGS)) > build/crossings.md
	mv build/crossings.md doc/crossings.md

mismatch-corners: netlist layout model
	signoff sim signoff/calmbias.toml mismatch --corner tt,ss_cold,ff_rhigh --samples 300 -j 4 --out build/mismatch
	tclsh benches/record.tcl mismatch build/mismatch tt ss_cold ff_rhigh > build/mismatch.md
	tclsh benches/curves.tcl pairs build/mismatch mismatch-corners tt ss_cold ff_rhigh > build/pairs.csv
	mv build/mismatch.md doc/mismatch.md
	@mkdir -p doc/sweeps
	mv build/pairs.csv doc/sweeps/pairs.csv

# transistor curves for the datasheet, on the extracted bank; noise at tt and the two corners
# where a noise row is tightest, the loop and compliance at every corner, start-up at tt and ss_cold,
# the mixer step at tt and the hot corners, iptat against temperature at every corner.
# signoff sim judges the tt-only rows of the startup bench at ss_cold too and exits 1; a run
# that crashed leaves no waveform, which curves.tcl refuses
NOISE_CORNERS := tt ff_hot ss_rlow
curves: netlist layout model
	@rm -rf build/curves && mkdir -p build/curves doc/sweeps
	signoff sim signoff/calmbias.toml spectrum --corner $(subst $(space),$(comma),$(NOISE_CORNERS)) -j 2 --out build/curves/spectrum
	signoff sim signoff/calmbias.toml compliance --corner $(ALL_CORNERS) -j 2 --out build/curves/compliance
	signoff sim signoff/calmbias.toml loop --corner $(ALL_CORNERS) -j 2 --out build/curves/loop
	signoff sim signoff/calmbias.toml startup --corner tt,ss_cold -j 2 --out build/curves/startup || test $$? -eq 1
	tclsh benches/curves.tcl spectrum build/curves/spectrum curves $(NOISE_CORNERS) > build/curves/spectrum.csv
	tclsh benches/curves.tcl integrated build/curves/spectrum curves $(NOISE_CORNERS) > build/curves/noise_integrated.csv
	tclsh benches/curves.tcl compliance build/curves/compliance curves $(subst $(comma), ,$(ALL_CORNERS)) > build/curves/compliance.csv
	tclsh benches/curves.tcl zout build/curves/compliance curves $(subst $(comma), ,$(ALL_CORNERS)) > build/curves/zout.csv
	tclsh benches/curves.tcl loop build/curves/loop curves $(subst $(comma), ,$(ALL_CORNERS)) > build/curves/loop.csv
	tclsh benches/curves.tcl startup build/curves/startup curves tt ss_cold > build/curves/startup.csv
	signoff sim signoff/calmbias.toml mix_step --corner tt,ff_hot,ss_rlow -j 3 --out build/curves/mix_step
	signoff sim signoff/calmbias.toml ptat --corner $(ALL_CORNERS) -j 4 --out build/curves/ptat
	tclsh benches/curves.tcl mix_step build/curves/mix_step curves tt ff_hot ss_rlow > build/curves/mix_step.csv
	tclsh benches/curves.tcl ptat build/curves/ptat curves $(subst $(comma), ,$(ALL_CORNERS)) > build/curves/ptat.csv
	cp build/curves/*.csv doc/sweeps/

# datasheet sweeps and records, outside CI; their files under doc/ are committed
codes: netlist layout model
	signoff sim benches/sweeps/sweeps.toml codes --corner $(ALL_CORNERS) -j 2 --out build/sweeps/codes
	tclsh benches/sweeps/sweeps.tcl codes build/sweeps/codes

# signoff empties its run folder first, so the model bench must not run in build/model,
# which holds the compiled model
model-sweeps: codes
	signoff sim signoff/calmbias.toml model --corner $(ALL_CORNERS) -j 2 --out build/sweeps/model
	signoff sim benches/sweeps/sweeps.toml points --corner $(ALL_CORNERS) -j 2 --out build/sweeps/points
	tclsh benches/sweeps/sweeps.tcl model build/sweeps/model build/sweeps/points build/sweeps/decks

# a run that misses a row exits 1 and still leaves its values, which the datasheet shows;
# the schematic run takes every bench that a row of signoff/calmbias.toml reads
ROW_BENCHES := trim noise gm mismatch loop startup model pd pd_pins trim_live mix mix_noise mix_step mix_mismatch ptat ptat_start ptat_alone
record: netlist layout model
	signoff run signoff/calmbias.toml --only spec -j 4 --out build/record/extracted || test $$? -eq 1
	signoff sim signoff/calmbias.toml $(ROW_BENCHES) --schematic -j 4 \
	  --out build/record/schematic || test $$? -eq 1
	tclsh benches/sweeps/sweeps.tcl record build/record/extracted extracted
	tclsh benches/sweeps/sweeps.tcl record build/record/schematic schematic

datasheet:
	@command -v gnuplot >/dev/null || apt-get install -y --no-install-recommends gnuplot-nox
	tclsh doc/datasheet.tcl

clean:
	rm -rf build spec
