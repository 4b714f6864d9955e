Dashu bridge: loop resistance of each switch, RC extraction against the capacitance-only one
*
* Each switch is held on at DC with 35 mA through it, once in the RC
* extraction (dashu_bridge) and once in the merged capacitance-only one
* (dashu_bridge_c, renamed by make bridge-rc). The devices are the same in
* both, so the difference in port-to-port resistance is the wiring's.

.param iload=35m

vsup vhv 0 {vhv}

* P on (gp low), N off; out pulled to ground
xrc_p vhv vhv out_rc_p vhv 0 dashu_bridge
xc_p vhv vhv out_c_p vhv 0 dashu_bridge_c
irc_p out_rc_p 0 {iload}
ic_p out_c_p 0 {iload}

* N on (gn high), P off; out pushed from vhv
xrc_n 0 0 out_rc_n vhv 0 dashu_bridge
xc_n 0 0 out_c_n vhv 0 dashu_bridge_c
irc_n vhv out_rc_n {iload}
ic_n vhv out_c_n {iload}

.include ../build/rc/dashu_bridge_c.spice

.control
set num_threads=1
op
let ron_p = (v(vhv) - v(out_c_p))/35m
let ron_n = v(out_c_n)/35m
let loop_p = (v(out_c_p) - v(out_rc_p))/35m
let loop_n = (v(out_rc_n) - v(out_c_n))/35m
let loop_p_pct = 100*loop_p/ron_p
let loop_n_pct = 100*loop_n/ron_n
print ron_p ron_n loop_p loop_n loop_p_pct loop_n_pct
.endc
.end
