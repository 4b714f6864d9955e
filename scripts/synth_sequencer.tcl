# Sequencer on the kit's standard cells: yosys -c scripts/synth_sequencer.tcl
#
# Mapped against the slow Liberty, as the stock flow times it. The bias
# buffer and the clock gate are instantiated kit cells. They are marked keep,
# so that a clock gate whose output goes unused still stays in the netlist,
# and the script stops if either is lost.

set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_slow_1p08V_125C.lib]
set source ip/dashu_sequencer.sv
set output build/sequencer/dashu_sequencer.v
file mkdir [file dirname $output]

# read
yosys read_liberty -lib $liberty
yosys read_slang $source --top dashu_sequencer
yosys hierarchy -check -top dashu_sequencer
yosys select -assert-count 1 t:sg13g2_lgcp_1 c:clock_gate %i
yosys select -assert-count 1 t:sg13g2_buf_2 c:bias_buffer %i
yosys setattr -set keep 1 c:clock_gate c:bias_buffer

# Low-leakage mapping. Only the least leaky cell of each footprint is
# offered, by the Liberty's cell_leakage_power, and abc maps for area with
# amap in place of its delay-driven default, because every path has most of
# a 254.6 ns clock to spare.
set channel [open $liberty]
set cell ""
set leakage {}
set footprints {}
foreach line [split [read $channel] \n] {
  if {[regexp {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} $line -> cell]} { continue }
  if {[regexp {^\s*cell_footprint\s*:\s*"?(\w+)"?} $line -> footprint]} { dict lappend footprints $footprint $cell }
  if {[regexp {^\s*cell_leakage_power\s*:\s*([0-9.eE+-]+)} $line -> power]} { dict set leakage $cell $power }
}
close $channel
set dont_use {}
dict for {footprint cells} $footprints {
  set ranked [lsort -real -index 1 [lmap cell $cells {list $cell [dict get $leakage $cell]}]]
  foreach entry [lrange $ranked 1 end] { lappend dont_use -dont_use [lindex $entry 0] }
}
if {[llength $dont_use] < 20} { error "too few leaky cells found in $liberty" }

# map
yosys synth -top dashu_sequencer -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use -script "+strash;dch -f;amap"
yosys opt_clean -purge

# ties and port buffers
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

# checks
yosys select -assert-count 1 t:sg13g2_lgcp_1 c:clock_gate %i
yosys select -assert-count 1 t:sg13g2_buf_2 c:bias_buffer %i
yosys select -assert-none t:\$*
yosys check -assert
yosys tee -o build/sequencer/dashu_sequencer.stat stat -liberty $liberty

yosys write_verilog -noattr -noexpr $output
