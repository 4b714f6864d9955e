# Dashu: benches, measurements and sign-off

CONFIG := signoff/dashu.toml
BENCH ?= power
CORNER ?= tt
SIGNOFF_JOBS ?=

.PHONY: test unit signoff sim demo shunt clean

test: unit signoff

unit:
	tclsh tests/measure.test

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# burst bench at tt, then a plot of the switch node, both gates and the
# motional current
demo:
	signoff sim $(CONFIG) burst --corner tt
	tclsh scripts/burst_plot.tcl build/signoff/dashu.sim.burst/spec/burst/tt/burst.dat doc/burst_tt.png

shunt:
	tclsh scripts/shunt_cap.tcl $(UNITS)

clean:
	rm -rf build
