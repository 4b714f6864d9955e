* Dashu core: hierarchy only
.subckt dashu_core bias_en phase_p phase_n out vdd vhv vss

* enable and reference
xenable bias_en en_hv vhv vss dashu_enable_shifter
xbias en_hv vbp vhv vss dashu_bias

* phase shifters
xshift_p phase_p phase_p_hv vbp vdd vhv vss dashu_level_shifter
xshift_n phase_n phase_n_hv vbp vdd vhv vss dashu_level_shifter

* gate drivers and bridge
xdrive_p phase_p_hv en_hv drive_p vhv vss dashu_driver_high
xdrive_n phase_n_hv en_hv drive_n vhv vss dashu_driver_low
xbridge drive_p drive_n out vhv vss dashu_bridge
xshunt out vss dashu_shunt_cap

* wires between blocks: en_hv and vbp cross the core, about 300 um each;
* the shifter outputs run about 50 um to the drivers, and the phase inputs
* about 30 um from the trim pair to the shifters
xwire_en en_hv vss cparasitic c=30f
xwire_vbp vbp vss cparasitic c=30f
xwire_p phase_p_hv vss cparasitic c=5f
xwire_n phase_n_hv vss cparasitic c=5f
xwire_phase_p phase_p vss cparasitic c=3f
xwire_phase_n phase_n vss cparasitic c=3f
.ends dashu_core
