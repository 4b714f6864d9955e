# Dashu: benches, measurements and sign-off

CONFIG := signoff/dashu.toml
BENCH ?= power
CORNER ?= tt
SIGNOFF_JOBS ?=

# the kit and the stock flow where the machine image installs them, unless
# the environment names others
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PDK := ihp-sg13g2
export PDK_ROOT FLOW_HOME PDK

.PHONY: test unit signoff sim demo settle shunt clean tools plot-tools

test: tools unit signoff

# Debian packages, installed where missing: Tcl with tcltest and tcllib for
# every script, gnuplot for the plots
APT := apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq

tools:
	@echo 'package require tcltest; package require json' | tclsh >/dev/null 2>&1 || { $(APT) tcl tcllib; }
	@echo 'package require tcltest; package require json' | tclsh >/dev/null

plot-tools: tools
	@command -v gnuplot >/dev/null || { $(APT) gnuplot-nox; }

unit: tools
	tclsh tests/measure.test
	tclsh tests/model.test
	tclsh tests/trim.test
	tclsh tests/state.test

# every configuration in signoff/, the drawn bridge first
signoff: extracted cosim flow sequencer
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/dashu_bridge.toml
	signoff run $(CONFIG)

sim: extracted cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# burst bench at tt, then a plot of the switch node, both gates and the
# motional current
demo: plot-tools extracted cosim
	signoff sim $(CONFIG) burst --corner tt
	tclsh scripts/burst_plot.tcl build/signoff/dashu.sim.burst/spec/burst/tt/burst.dat doc/burst_tt.png

# power bench with 30 settling cycles from the ideal state and no fixed-point
# start, the reference for the bench's own start (R13), outside CI
settle:
	mkdir -p build/settle
	sed -e 's/^let settle = 4$$/let settle = 30/' -e 's/^let restate = 1$$/let restate = 0/' \
	  -e 's|^.include fixture.spice$$|.include ../../benches/fixture.spice|' benches/power.sp > build/settle/power30.sp
	grep -q '^let settle = 30$$' build/settle/power30.sp
	grep -q '^let restate = 0$$' build/settle/power30.sp
	sed -e '/^\[\[bench\]\]/,$$d' $(CONFIG) > build/settle/settle.toml
	printf '%s\n' '[[bench]]' 'name = "power"' 'deck = "build/settle/power30.sp"' \
	  'post = "tclsh scripts/power_post.tcl"' >> build/settle/settle.toml
	signoff sim build/settle/settle.toml power --corner $(CORNER) --samples 0

shunt:
	tclsh scripts/shunt_cap.tcl $(UNITS)

# power bench on a transducer with element values changed by a case file,
# at a trim code, outside CI:
# make load-power LOAD=tests/cases/load_rm_low.txt CORNER=tt ON_TRIM=0
LOAD ?= tests/cases/load_rm_low.txt
ON_TRIM ?= 0
LOAD_FOLDER = build/loads/$(basename $(notdir $(LOAD)))_$(ON_TRIM)

.PHONY: load-power
load-power: extracted
	tclsh scripts/load_variant.tcl $(LOAD) $(LOAD_FOLDER) $(ON_TRIM)
	signoff sim $(LOAD_FOLDER)/variant.toml power --corner $(CORNER) --samples 0

# each block's shortest bench once at the corner crossings, outside CI, then
# doc/crossings.rst from the run's values. The table is written whatever the
# verdict, and the target then fails if signoff did.
CROSSINGS := crossings/dashu_crossings.toml
CROSSINGS_RUN ?= crossings
CROSSINGS_JOBS ?= 2

.PHONY: crossings
crossings: cosim
	mkdir -p build
	signoff run $(CROSSINGS) -j $(CROSSINGS_JOBS) > build/crossings.log 2>&1; echo $$? > build/crossings.status
	tail -n 40 build/crossings.log
	tclsh scripts/crossings_table.tcl $(CROSSINGS) build/signoff/dashu_crossings/spec/values.csv $(CROSSINGS_RUN) doc/crossings.rst
	exit $$(cat build/crossings.status)

# the drawn bridge (build/layout), and its picture in doc/
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout extracted layout-png

layout:
	$(MAGIC) layout/dashu_bridge.tcl
	test -s build/layout/dashu_bridge.mag

# Magic's extraction with the parallel fingers merged, the netlist that the
# benches simulate
extracted: layout
	mkdir -p build/merged
	grep -v '^extracted = ' signoff/dashu_bridge.toml > build/merged/extract.toml
	signoff extract build/merged/extract.toml dashu_bridge
	tclsh layout/merge_fingers.tcl build/extracted/dashu_bridge.spice build/merged/dashu_bridge.spice

# Magic takes its layer colours from a display, so the plot runs under
# xvfb-run (Debian's xvfb) with the Cairo display.
layout-png: layout
	xvfb-run -a $(subst -dnull,-d XR,$(MAGIC)) layout/dashu_bridge_png.tcl
	test -s doc/dashu_bridge_layout.png

# the bridge's checks outside CI: RC extraction of its loop resistance
# against the merged capacitance-only netlist, and the kit's density,
# latch-up and antenna decks on the GDS that Magic writes. They write into
# build/ only; the sign-off itself stays on capacitance.
KIT_DRC := python3 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
BRIDGE_GDS := build/layout/dashu_bridge.gds

.PHONY: bridge-rc bridge-density bridge-latchup bridge-antenna
bridge-rc: extracted
	mkdir -p build/rc
	sed -e '/^extracted = /d' -e 's/^parasitics = "c"$$/parasitics = "rc"/' -e '/^\[\[bench\]\]/,$$d' \
	  signoff/dashu_bridge.toml > build/rc/bridge_rc.toml
	grep -q '^parasitics = "rc"$$' build/rc/bridge_rc.toml
	printf '%s\n' '[[bench]]' 'name = "loop"' 'deck = "layout/bridge_rc.sp"' >> build/rc/bridge_rc.toml
	sed -e 's/^\.subckt dashu_bridge /.subckt dashu_bridge_c /' -e 's/^\.ends dashu_bridge$$/.ends dashu_bridge_c/' \
	  build/merged/dashu_bridge.spice > build/rc/dashu_bridge_c.spice
	grep -q '^\.subckt dashu_bridge_c ' build/rc/dashu_bridge_c.spice
	signoff sim build/rc/bridge_rc.toml loop --corner tt --samples 0

bridge-density: layout
	mkdir -p build/drc
	$(KIT_DRC) --path=$(BRIDGE_GDS) --topcell=dashu_bridge --run_dir=build/drc/density --mp=1 --density_thr=1 \
	  --density_only > build/drc/density.log 2>&1 || true
	grep -E '(Area|Density %) *=|Violated rules' build/drc/density.log | sed 's/^.*: //'
	grep -q 'Density %' build/drc/density.log

bridge-latchup: layout
	mkdir -p build/drc
	$(KIT_DRC) --path=$(BRIDGE_GDS) --topcell=dashu_bridge --run_dir=build/drc/latchup --mp=1 --table=latchup

bridge-antenna: layout
	mkdir -p build/drc
	$(KIT_DRC) --path=$(BRIDGE_GDS) --topcell=dashu_bridge --run_dir=build/drc/antenna --mp=1 --antenna_only

# the internal supply record of the state bench (tests/cases/internal_supply.txt),
# from the wake bench's cases at CORNER, the worst corner unless named. The
# cases are found whether the run keeps them in one folder or one a case.
WAKE_RUN = build/signoff/dashu.sim.wake/spec/wake/$(CORNER)

.PHONY: supply-record
supply-record: CORNER = ff_hot
supply-record: extracted cosim
	signoff sim $(CONFIG) wake --corner $(CORNER) --samples 0
	tclsh scripts/supply_record.tcl --corner $(CORNER) $$(find $(WAKE_RUN) -maxdepth 2 -name 'wake_*.dat' | sort)

# Icarus copy of the kit's cell models, for the sequencer's benches and co-simulation
.PHONY: cells
cells: build/cells/sg13g2_cells.v

build/cells/sg13g2_cells.v: scripts/cell_models.tcl
	tclsh scripts/cell_models.tcl $@

# the sequencer compiled for co-simulation: one copy for the burst bench, two
# for the interlock bench's cases and four for the wake bench's, since d_cosim
# runs one Icarus a process
COSIM_SOURCES := benches/sequencer_cosim.sv ip/dashu_sequencer.sv

.PHONY: cosim
cosim: build/cosim/sequencer_1.vvp build/cosim/sequencer_2.vvp build/cosim/sequencer_4.vvp

build/cosim/sequencer_%.vvp: $(COSIM_SOURCES)
	mkdir -p build/cosim
	iverilog -g2012 -Psequencer_cosim.COPIES=$* -o $@ $(COSIM_SOURCES)

# the sequencer through the stock OpenROAD flow (build/flow), and a picture of
# the routed block in doc/, outside CI
ROUTED := build/flow/results/ihp-sg13g2/dashu_sequencer/base/6_final.v

.PHONY: flow flow-png
flow: $(ROUTED)

$(ROUTED): ip/dashu_sequencer.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)
	tclsh flow/run.tcl
	test -s $@

flow-png: flow
	QT_QPA_PLATFORM=offscreen openroad -no_init -exit flow/layout_png.tcl
	test -s doc/dashu_sequencer_layout.png

# the sequencer's supply power in a continuous burst, outside CI, for the
# efficiency's total (CORNER=)
.PHONY: sequencer-power
sequencer-power: sequencer
	mkdir -p build/sequencer_power
	sed -e '/^\[\[bench\]\]/,$$d' -e '/^\[\[cell\]\]/,/^$$/d' $(CONFIG) > build/sequencer_power/seqpower_$(CORNER).toml
	printf '%s\n' '[[bench]]' 'name = "sequencer_power"' 'deck = "benches/sequencer_power.sp"' >> build/sequencer_power/seqpower_$(CORNER).toml
	signoff sim build/sequencer_power/seqpower_$(CORNER).toml sequencer_power --corner $(CORNER)

# sequencer: the routed netlist on the kit's transistor-level cells, and the
# Icarus benches
SEQUENCER := build/sequencer/dashu_sequencer
SEQUENCER_SPICE ?= $(SEQUENCER).spice

.PHONY: sequencer logic sequencer-tran
sequencer: $(SEQUENCER).spice

$(SEQUENCER).spice: $(ROUTED) scripts/sequencer_spice.tcl
	tclsh scripts/sequencer_spice.tcl $< $@

logic:
	tclsh scripts/logic_bench.tcl

# one transient of the transistor netlist at tt, outside CI. The deck is
# copied with the netlist's path made absolute, so SEQUENCER_SPICE can name
# another build of it.
sequencer-tran: sequencer
	mkdir -p build/sequencer-tran
	sed -e 's|^.include ../../build/sequencer/dashu_sequencer.spice$$|.include $(abspath $(SEQUENCER_SPICE))|' \
	  benches/logic/sequencer_tran.sp > build/sequencer-tran/sequencer_tran.sp
	grep -q '^.include $(abspath $(SEQUENCER_SPICE))$$' build/sequencer-tran/sequencer_tran.sp
	sed -e '/^\[\[bench\]\]/,$$d' $(CONFIG) > build/sequencer-tran/tran.toml
	printf '%s\n' '[[bench]]' 'name = "sequencer_tran"' 'deck = "build/sequencer-tran/sequencer_tran.sp"' >> build/sequencer-tran/tran.toml
	signoff sim build/sequencer-tran/tran.toml sequencer_tran --corner tt --samples 0

# the model bench at tt, then a plot of its 1 kHz train, outside CI
.PHONY: model-plot
model-plot: plot-tools extracted
	signoff sim $(CONFIG) model --corner tt
	tclsh scripts/model_plot.tcl build/signoff/dashu.sim.model/spec/model/tt/model doc/model_train_tt.png

# the datasheet from the sign-off run in build/signoff (make test first), with
# the power bench run again with the bridge as schematic at each corner, and
# its plots; outside CI. DATASHEET_RUN names the sign-off run.
DATASHEET_RUN ?= signoff
DATASHEET_CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: datasheet datasheet-schematic
datasheet-schematic: extracted
	mkdir -p build/datasheet
	for corner in $(DATASHEET_CORNERS); do \
	  cp $(CONFIG) build/datasheet/datasheet_$$corner.toml && \
	  signoff sim build/datasheet/datasheet_$$corner.toml power --corner $$corner --schematic --samples 0 || exit 1; \
	done

datasheet: plot-tools
	tclsh scripts/datasheet.tcl $(DATASHEET_RUN) doc/datasheet_template.rst doc/datasheet.rst
	tclsh scripts/datasheet_plots.tcl build/signoff/dashu/spec/power/tt/power.dat \
	  build/signoff/dashu/spec/wake/tt/low_after/wake_low_after.dat doc/steady_tt.png doc/wake_tt.png
	tclsh scripts/model_plot.tcl build/signoff/dashu/spec/model/tt/model doc/model_train_tt.png

clean:
	rm -rf build
