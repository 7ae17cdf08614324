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

.PHONY: all netlists controller layout extracted plot main test unit smoke ranges crossings records clean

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

# Extract the drawn core and fold its fingers back into multi-finger devices,
# which simulate several times faster than one device a finger
extracted: build/extracted/power_core_folded.spice

build/extracted/power_core_folded.spice: build/layout/power_core.gds build/xschem/power_core.spice layout/fold_fingers.py
	@echo "extract power_core"
	@signoff extract signoff/power_core.toml power_core -D folded= --out build/layout/extract > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	@$(PYTHON) -m layout.fold_fingers build/extracted/power_core.spice $@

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

# Load step at the typical corner
main: all
	signoff sim $(CONFIG) load_step --corner typical

# Measurement tests, then the whole sign-off
unit:
	$(PYTHON) -m unittest discover -s tests -v

# Controller sequence through d_cosim at the typical corner
smoke: controller
	$(PYTHON) tests/controller_smoke.py build/smoke --corner typical

test: all unit smoke
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# Line drops at the ends of the Vref range, outside CI
ranges: all
	signoff sim benches/ranges.toml drop_high --corner typical
	signoff sim benches/ranges.toml drop_low --corner typical

# Line drops, efficiency against load and load steps at the ends of the Vref range, from the
# real-number model with block runs at each corner, outside CI; the tables land in doc/records
records: all
	signoff sim benches/records.toml records --corner typical,slow,fast --at vdd=1.0 -j 3 --out build/records
	$(PYTHON) -m measure.model_records --collect build/records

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

clean:
	rm -rf build
