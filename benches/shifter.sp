Dashu phase and enable shifters

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4

* supplies, split so each block's current can be read
vvdd vdd 0 {vdd}
vvhv vhv 0 {vhv}
vshift vhv_shift 0 {vhv}
venable vhv_enable 0 {vhv}

* bias as the reference makes it, 3 to 8 uA across corners
.param iref=5u
xref vbp vbp vhv vhv sg13_hv_pmos w=2u l=2u ng=1
iref vbp 0 {iref}
xwire_vbp vbp 0 cparasitic c=50f

* phases at the carrier's 25 percent, P then N half a period later
vphase_p src_p 0 pulse(0 {vdd} 0.5u 0.1n 0.1n 254.6n 1018.3n)
vphase_n src_n 0 pulse(0 {vdd} 1.00915u 0.1n 0.1n 254.6n 1018.3n)
xbuf_p in_p src_p vdd 0 sg13g2_buf_1
xbuf_n in_n src_n vdd 0 sg13g2_buf_1
xwire_in_p in_p 0 cparasitic c=10f
xwire_in_n in_n 0 cparasitic c=10f

xshift_p in_p out_p vbp vdd vhv_shift 0 dashu_level_shifter
xshift_n in_n out_n vbp vdd vhv_shift 0 dashu_level_shifter
xwire_out_p out_p 0 cparasitic c=20f
xwire_out_n out_n 0 cparasitic c=20f

* driver input NANDs, enable input held high
xnand_p_n1 nand_p out_p mid_p 0 sg13_hv_nmos w=1u l=0.6u ng=1
xnand_p_n2 mid_p vhv 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xnand_p_p1 nand_p out_p vhv vhv sg13_hv_pmos w=1u l=0.5u ng=1
xnand_p_p2 nand_p vhv vhv vhv sg13_hv_pmos w=1u l=0.5u ng=1
xnand_n_n1 nand_n out_n mid_n 0 sg13_hv_nmos w=1u l=0.6u ng=1
xnand_n_n2 mid_n vhv 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xnand_n_p1 nand_n out_n vhv vhv sg13_hv_pmos w=1u l=0.5u ng=1
xnand_n_p2 nand_n vhv vhv vhv sg13_hv_pmos w=1u l=0.5u ng=1
xwire_nand_p nand_p 0 cparasitic c=10f
xwire_nand_n nand_n 0 cparasitic c=10f

* enable translator, one pulse
vbias_en src_en 0 pwl(0 0 0.3u 0 0.3001u {vdd} 3.3u {vdd} 3.3001u 0)
xbuf_en bias_en src_en vdd 0 sg13g2_buf_1
xwire_bias_en bias_en 0 cparasitic c=20f
xenable bias_en en_hv vhv_enable 0 dashu_enable_shifter
xwire_en_hv en_hv 0 cparasitic c=100f

* en_hv loads: reference enable and both driver NANDs
xen_load1_n en_load1 en_hv 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xen_load1_p en_load1 en_hv vhv vhv sg13_hv_pmos w=1u l=0.5u ng=1
xen_load2_n en_load2 en_hv 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xen_load2_p en_load2 en_hv vhv vhv sg13_hv_pmos w=1u l=0.5u ng=1
xen_load3_n en_load3 en_hv 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xen_load3_p en_load3 en_hv vhv vhv sg13_hv_pmos w=1u l=0.5u ng=1

* wake-up case: both latch nodes start at 0 V and vbp ramps from vhv to its bias over 1 us
vwake_in src_wake 0 0
xbuf_wake in_wake src_wake vdd 0 sg13g2_buf_1
bwake vbp_wake 0 v = v(vhv) - (v(vhv) - v(vbp))*min(time/1u, 1)
xshift_wake in_wake out_wake vbp_wake vdd vhv 0 dashu_level_shifter
xwire_out_wake out_wake 0 cparasitic c=20f
xnand_w_n1 nand_w out_wake mid_w 0 sg13_hv_nmos w=1u l=0.6u ng=1
xnand_w_n2 mid_w vhv 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
xnand_w_p1 nand_w out_wake vhv vhv sg13_hv_pmos w=1u l=0.5u ng=1
xnand_w_p2 nand_w vhv vhv vhv sg13_hv_pmos w=1u l=0.5u ng=1
.ic v(out_wake)=0 v(xshift_wake.out_bar)=0

.control
set num_threads=1
save vdd vhv in_p in_n out_p out_n bias_en en_hv out_wake nand_w vshift#branch venable#branch
tran 0.05n 4.5u 0 0.5n

let half_vdd = 0.5*v(vdd)[0]
let half_vhv = 0.5*v(vhv)[0]

* phase shifter delay, worst of two edges on each phase
meas tran dr_p1 trig v(in_p) val=$&half_vdd rise=2 targ v(out_p) val=$&half_vhv rise=2
meas tran dr_p2 trig v(in_p) val=$&half_vdd rise=3 targ v(out_p) val=$&half_vhv rise=3
meas tran dr_n1 trig v(in_n) val=$&half_vdd rise=2 targ v(out_n) val=$&half_vhv rise=2
meas tran dr_n2 trig v(in_n) val=$&half_vdd rise=3 targ v(out_n) val=$&half_vhv rise=3
meas tran df_p1 trig v(in_p) val=$&half_vdd fall=2 targ v(out_p) val=$&half_vhv fall=2
meas tran df_p2 trig v(in_p) val=$&half_vdd fall=3 targ v(out_p) val=$&half_vhv fall=3
meas tran df_n1 trig v(in_n) val=$&half_vdd fall=2 targ v(out_n) val=$&half_vhv fall=2
meas tran df_n2 trig v(in_n) val=$&half_vdd fall=3 targ v(out_n) val=$&half_vhv fall=3
let rise_all = vector(4)
let fall_all = vector(4)
let rise_all[0] = dr_p1
let rise_all[1] = dr_p2
let rise_all[2] = dr_n1
let rise_all[3] = dr_n2
let fall_all[0] = df_p1
let fall_all[1] = df_p2
let fall_all[2] = df_n1
let fall_all[3] = df_n2
let delay_rise_ns = vecmax(rise_all)*1e9
let delay_fall_ns = vecmax(fall_all)*1e9
print delay_rise_ns delay_fall_ns

* static current of both phase shifters, P high then both low
meas tran shift_high_avg avg vshift#branch from=1.65u to=1.77u
meas tran shift_low_avg avg vshift#branch from=1.85u to=2.0u
let ishift_high_ua = -shift_high_avg*1e6
let ishift_low_ua = -shift_low_avg*1e6
print ishift_high_ua ishift_low_ua

* enable translator
meas tran ten_rise trig v(bias_en) val=$&half_vdd rise=1 targ v(en_hv) val=$&half_vhv rise=1
meas tran ten_fall trig v(bias_en) val=$&half_vdd fall=1 targ v(en_hv) val=$&half_vhv fall=1
let en_rise_ns = ten_rise*1e9
let en_fall_ns = ten_fall*1e9
meas tran ienable avg venable#branch from=2.5u to=3.2u
meas tran idisable avg venable#branch from=4.2u to=4.5u
let ien_ua = -ienable*1e6
let idis_ua = -idisable*1e6
print en_rise_ns en_fall_ns ien_ua idis_ua

* wake-up
meas tran wake_max max v(out_wake) from=0 to=2u
meas tran wake_final find v(out_wake) at=4.5u
meas tran nand_wake_min min v(nand_w) from=0 to=2u
let out_wake_max_v = wake_max
let out_final_v = wake_final
let nand_wake_min_v = nand_wake_min
print out_wake_max_v out_final_v nand_wake_min_v
.endc
.end
