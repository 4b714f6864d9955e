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

# map
yosys synth -top dashu_sequencer -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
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
