# Dashu: benches, measurements and sign-off

CONFIG := signoff/dashu.toml
BENCH ?= power
CORNER ?= tt
SIGNOFF_JOBS ?=

.PHONY: test unit signoff sim demo settle shunt clean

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

# power bench at tt with 30 settling cycles in place of 6 (R6), outside CI.
# The stop time grows by 24 carrier periods; the post script measures the
# last four cycles either way.
settle:
	mkdir -p build/settle
	sed -e 's/^tran 0.1n 10.19u 0 0.5n$$/tran 0.1n 34.63u 0 0.5n/' -e 's|^.include fixture.spice$$|.include ../../benches/fixture.spice|' benches/power.sp > build/settle/power30.sp
	grep -q '^tran 0.1n 34.63u' build/settle/power30.sp
	printf '%s\n' 'kind = "models"' 'kit = "ihp-sg13g2"' \
	  '[models]' 'no_liberty = "power bench only"' \
	  '[[corner]]' 'name = "tt"' 'process = "tt"' 'vdd = 1.2' 'temp = 27' 'params = { vhv = 3.3 }' \
	  '[library]' \
	  'cells = ["dashu_bridge", "dashu_driver_high", "dashu_driver_low", "dashu_level_shifter", "dashu_enable_shifter", "dashu_bias", "dashu_shunt_cap"]' \
	  'schematic = "ip/{cell}.spice"' '[[bench]]' 'name = "power"' \
	  'deck = "build/settle/power30.sp"' 'post = "tclsh scripts/power_post.tcl"' \
	  '[[spec]]' 'name = "settle_vds_on"' 'figure = "power.vds_on_pct"' 'max = 10' 'unit = "% of vhv"' \
	  'about = "turn-on voltage after 30 settling cycles"' > build/settle/settle.toml
	signoff sim build/settle/settle.toml power --corner tt

shunt:
	tclsh scripts/shunt_cap.tcl $(UNITS)

# the drawn bridge (build/layout), and its picture in doc/
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

layout:
	$(MAGIC) layout/dashu_bridge.tcl
	test -s build/layout/dashu_bridge.mag

# Magic takes its layer colours from a display, so the plot runs under
# xvfb-run (Debian's xvfb) with the Cairo display.
layout-png: layout
	xvfb-run -a $(subst -dnull,-d XR,$(MAGIC)) layout/dashu_bridge_png.tcl
	test -s doc/dashu_bridge_layout.png

clean:
	rm -rf build
