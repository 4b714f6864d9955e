* Kit cells, the load model and the IP's blocks for the whole-circuit benches

.include transducer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../ip/dashu_core.spice
.include ../ip/dashu_trim_pair.spice

* leaf blocks; a sign-off configuration that lists a block supplies its own view and drops these copies
.include ../ip/dashu_bridge.spice
.include ../ip/dashu_driver_high.spice
.include ../ip/dashu_driver_low.spice
.include ../ip/dashu_level_shifter.spice
.include ../ip/dashu_enable_shifter.spice
.include ../ip/dashu_bias.spice
.include ../ip/dashu_shunt_cap.spice
.include ../ip/dashu_power_switch.spice
.include ../ip/dashu_on_trim.spice
.include ../ip/dashu_decap.spice
