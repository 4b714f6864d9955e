Dashu powerdown bench, sequencer part: its share with the clock running and stopped, and with vdd lost
*
* The sequencer runs as its routed netlist on the kit's transistor-level
* cells behind the power switch's header, and drives the core through the
* fixture's output cells and the switch. With the enable low its supply is
* off and its reset held. The clock then runs at 3.928 MHz or stays low, and
* in the last case vdd is lost while the host still drives the clock and the
* counts. The share is the switch's vdd current, what the clock source
* delivers (scripts/powerdown_post.tcl takes its positive part) and the
* current of the count inputs.

.param tclk={1/3.928meg}
.param clock_on=1
.param supply_on=1
.param vcm=0
.param vc3=0
.param im=0
.param i3=0

vsup_hv vhv 0 {vhv}
vsup_dd vdd 0 {vdd*supply_on}
vsup_bench vdd_bench 0 {vdd*supply_on}

* host: clock with real edges, enable held low, on 196 and off 786 carrier
* cycles from one source for the ones
vclk clk 0 pulse(0 {vdd*clock_on} 5n 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
ven en_src 0 0
vcount one 0 {vdd}

xsequencer clk rst_seq_n en
+ 0 0 one 0 0 0 one one 0 0 0 0
+ 0 one 0 0 one 0 0 0 one one 0 0
+ pp_src pn_src vdd_block 0 dashu_sequencer
vblock vdd_seq vdd_block 0

.include macro.spice
.include ../build/sequencer/dashu_sequencer.spice

* The unpowered sequencer's nodes have no DC path but leakage, and without
* a shunt on every node the operating point failed at ss_cold. At 1 Tohm
* each adds about a picoampere.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save xcore.xbridge.gp xcore.xbridge.gn vhv i(vsup_hv) i(vsup_dd) i(vswitch) i(vclk) i(vcount)
set names = ( running stopped lost )
set clock_on = ( 1 0 1 )
set supply_on = ( 1 1 0 )
foreach index 1 2 3
  alterparam clock_on = $clock_on[$index]
  alterparam supply_on = $supply_on[$index]
  reset
  tran 0.1n 0.26u 0 0.5n
  let gp = v(xcore.xbridge.gp)
  let gn = v(xcore.xbridge.gn)
  let ihv = -i(vsup_hv)
  let ivdd = -i(vsup_dd) - i(vswitch)
  let iseq = i(vswitch)
  let iclk = -i(vclk)
  let iinput = -i(vcount)
  wrdata sequencer_$names[$index].dat ihv ivdd iseq iclk iinput gp gn vhv
end
.endc
.end
