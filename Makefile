# goascale sc_converter build

PDK_ROOT ?= /opt/pdk
KIT := ihp-sg13g2
export PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
PYTHON ?= /usr/bin/python3
CONFIG := signoff/sc_converter.toml
# one ngspice run a core, so that no run waits on another and meets its time-out
JOBS ?= $(shell nproc)

CELLS := bias comparator ladder nonoverlap power_core
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.DELETE_ON_ERROR:

.PHONY: all netlists controller layout extracted plot datasheet schematics main test unit smoke reset logic flow regeneration ranges crossings records breakdown same-circuit clean

all: netlists controller layout extracted

netlists: $(NETLISTS)

# Netlist one leaf cell as a subcircuit
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	@echo "netlist $*"
	@PDK=$(KIT) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$@: symbols not found"; exit 1; }

# Draw each analog cell with the kit's Magic generators
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc

LAYOUTS := power_core bias nonoverlap

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@echo "draw $*"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) $(abspath $@) \
		< /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@grep -q '^wrote ' build/layout/$*.log || { tail -20 build/layout/$*.log; echo "$@: Magic wrote no GDS"; exit 1; }

# Picture of the drawn core for the notes
plot: doc/power_core_layout.png

doc/power_core_layout.png: build/layout/power_core.gds layout/plot_power_core.py
	klayout -zz -r layout/plot_power_core.py -rd gds=$< -rd png=$@

# Pictures of the leaf schematics for the notes. xschem writes PNG only with a display,
# so it writes SVG here and rsvg-convert (Debian's librsvg2-bin) makes the PNG.
PICTURES := bias comparator ladder nonoverlap
SIZE_bias := 7200 1500
SIZE_comparator := 3000 1000
SIZE_ladder := 1600 1800
SIZE_nonoverlap := 3000 1300

schematics: $(PICTURES:%=doc/schematics/%.png)

doc/schematics/%.png: cells/%.sch
	@mkdir -p build/schematics doc/schematics "$${HOME:-/tmp}/.xschem"
	@echo "picture $*"
	@PDK=$(KIT) xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' \
		--command 'xschem print svg $(abspath build/schematics/$*.svg) $(SIZE_$*)' $< \
		> build/schematics/$*.log 2>&1 || { cat build/schematics/$*.log; exit 1; }
	@test -s build/schematics/$*.svg || { cat build/schematics/$*.log; echo "$@: xschem wrote no SVG"; exit 1; }
	@rsvg-convert -b white -z 0.5 build/schematics/$*.svg -o $@

# Extract each drawn cell and fold its fingers back into multi-finger devices,
# which simulate several times faster than one device a finger. signoff/power_core.toml
# names each folded netlist in CELL_folded, set empty here to get Magic's netlist.
DRAWN := power_core bias nonoverlap
extracted: $(DRAWN:%=build/extracted/%_folded.spice)

build/extracted/%_folded.spice: build/layout/%.gds build/xschem/%.spice layout/fold_fingers.py
	@echo "extract $*"
	@signoff extract signoff/power_core.toml $* -D $*_folded= --out build/layout/extract_$* \
		> build/layout/extract_$*.log 2>&1 || { cat build/layout/extract_$*.log; exit 1; }
	@test -s build/extracted/$*.spice || { cat build/layout/extract_$*.log; echo "$@: no extraction of $*"; exit 1; }
	@$(PYTHON) -m layout.fold_fingers build/extracted/$*.spice $@

# Build the controller's d_cosim library with Verilator
CONTROLLER_SOURCES := rtl/controller_cosim.sv rtl/controller.sv

controller: build/controller/controller.so

# vlnggen names its library after the first .v source and writes ".so" for .sv
# files, and it quits with status 0 on a Verilator error, so the file is checked.
build/controller/controller.so: $(CONTROLLER_SOURCES)
	@rm -rf build/controller && mkdir -p build/controller
	@echo "verilate controller"
	@cd build/controller && ngspice vlnggen -- --top-module controller_cosim \
		$(abspath $(CONTROLLER_SOURCES)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f build/controller/.so || { cat build/controller/vlnggen.log; echo "$@: vlnggen made no library"; exit 1; }
	@mv build/controller/.so $@

# Datasheet tables and curves from a finished sign-off run, outside CI
RUN ?= build/signoff/sc_converter
LABEL ?= signoff run in $(RUN)

datasheet:
	$(PYTHON) doc/make_datasheet.py $(RUN) --label "$(LABEL)"

# Load step at the typical corner
main: all
	signoff sim $(CONFIG) load_step --corner typical

# Measurement tests, then the whole sign-off
unit:
	$(PYTHON) -m unittest discover -s tests -v

# Controller sequence through d_cosim at the typical corner
smoke: controller
	$(PYTHON) tests/controller_smoke.py build/smoke --corner typical

# Controller benches in Icarus, which fail when the simulation does not finish
# Work in the sign-off run folder when signoff runs the bench
SIM := $(or $(SIGNOFF_DIR),build/sim)
MODEL_SOURCES ?= model/sc_plant.sv model/sc_model.sv

reset:
	@mkdir -p $(SIM)
	@echo "compile the reset test"
	@iverilog -g2012 -o $(SIM)/reset.vvp tb/controller_reset_tb.sv rtl/controller.sv
	@vvp -n $(SIM)/reset.vvp > $(SIM)/reset.log 2>&1; status=$$?; cat $(SIM)/reset.log; \
		test $$status -eq 0 && grep -q '^unknown_outputs = [0-9]' $(SIM)/reset.log \
		|| { echo "the reset test did not finish"; exit 1; }

logic:
	@mkdir -p $(SIM)
	@echo "compile the logic bench with $(MODEL_SOURCES)"
	@iverilog -g2012 -o $(SIM)/logic.vvp tb/logic_tb.sv $(MODEL_SOURCES) rtl/controller.sv
	@vvp -n $(SIM)/logic.vvp > $(SIM)/logic.log 2>&1; status=$$?; cat $(SIM)/logic.log; \
		test $$status -eq 0 && grep -q '^failures = [0-9]' $(SIM)/logic.log \
		|| { echo "the logic bench did not finish"; exit 1; }

# Controller through the stock OpenROAD flow into build/flow
flow:
	flow/run.sh

test: all unit smoke
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# Regeneration of the kit's flop that samples CMP, for the synchroniser's MTBF, outside CI
regeneration:
	@mkdir -p build/regeneration
	@cp $(PDK_ROOT)/$(KIT)/libs.tech/ngspice/.spiceinit build/regeneration/
	cd build/regeneration && PDK=$(KIT) ngspice -b $(abspath benches/flop_regeneration.sp) > flop_regeneration.log 2>&1 \
		|| { tail -20 flop_regeneration.log; exit 1; }
	@grep -E "(early|late|offset|delay) = " build/regeneration/flop_regeneration.log

# Line drops at the ends of the Vref range, outside CI
ranges: all
	signoff sim benches/ranges.toml drop_high --corner typical
	signoff sim benches/ranges.toml drop_low --corner typical

# Line drops, efficiency against load and load steps at the ends of the Vref range, from the
# real-number model with block runs at each corner, outside CI; the tables land in doc/records
records: all
	signoff sim benches/records.toml records --corner typical,slow,fast --at vdd=1.0 -j 3 --out build/records
	$(PYTHON) -m measure.model_records --collect build/records

# Current from VIN of each block in the efficiency bench at fast and typical, outside CI;
# the figures land in build/breakdown/run/spec/values.csv and the notes record them
BREAKDOWN_CORNERS ?= fast,typical

breakdown: all
	@rm -rf build/breakdown && mkdir -p build/breakdown
	$(PYTHON) -m measure.breakdown build spice/sc_converter.spice benches/efficiency.sp build/breakdown
	signoff sim benches/breakdown.toml breakdown --corner $(BREAKDOWN_CORNERS) --at vdd=1.0 -j 2 --out build/breakdown/run

# Shortest bench of each block at the crossings of the specification's ranges, outside CI.
# Every result is kept in build/crossings.log, misses too, and the target fails on a miss.
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := slow_high,fast_low,fast_weak_passives,slow_strong_passives
CROSSING_BENCHES := bias comparator core
CROSSING_JOBS ?= 2

crossings: all
	@{ signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
		-j $(CROSSING_JOBS) --out build/crossings; echo $$? > build/crossings.status; } 2>&1 | tee build/crossings.log
	@exit $$(cat build/crossings.status)

# Match each cell's netlist against the cells of another revision (SAME_AS), outside CI
SAME_AS ?= HEAD

same-circuit: netlists
	$(PYTHON) -m tests.same_circuit --rev $(SAME_AS) $(CELLS)

clean:
	rm -rf build
