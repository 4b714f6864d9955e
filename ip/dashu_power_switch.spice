* Sequencer power switch: enable buffer, header, reset release and phase isolation, on the always-on vdd
.subckt dashu_power_switch en rst_n phase_p_seq phase_n_seq bias_en vdd_seq rst_seq_n phase_p phase_n vdd vss

* bias_en buffer
xen_b_p en_b en vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1              ; as the kit's buf_1 input stage
xen_b_n en_b en vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1
xbias_p bias_en en_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1         ; as buf_1's output, drives the enable translator's gate
xbias_n bias_en en_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1

* header
* Thick oxide, because a thin header wide enough for the drop leaks about
* 0.4 uA at ff_hot. 150 fingers give about 15 ohm at ss_cold.
xheader vdd_seq gate vdd vdd sg13_hv_pmos w=1500u l=0.4u ng=150

* header gate
* The weak pull-down ramps the gate over about 20 ns, so the header opens
* gradually and the inrush into vdd_seq stays at a few mA. The pull-up is
* strong and shuts the header within a few ns.
xgate_p gate en vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2                  ; closes the header quickly
xgate_n gate en vss vss sg13_hv_nmos w=1u l=0.45u ng=1                  ; slow ramp of the gate, soft start

* clamp
xclamp vdd_seq en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1              ; holds vdd_seq at 0 V in power-down

* supply-good comparator
* Both inputs are divided down to about 0.7 of the rail, where an NMOS pair
* has headroom at 1.08 V: 10/14 of vdd against 10/13 of vdd_seq, so the
* comparator trips at vdd_seq = 13/14 vdd. The dividers' switches are at
* their feet, so the vdd tap starts at vdd and the vdd_seq tap at 0 V when
* the comparator wakes, and it reads not good until vdd_seq is up.
xr_dd_1 vdd dd_1 vss rppd w=0.5u l=10u
xr_dd_2 dd_1 dd_2 vss rppd w=0.5u l=10u
xr_dd_3 dd_2 dd_3 vss rppd w=0.5u l=10u
xr_dd_4 dd_3 tap_dd vss rppd w=0.5u l=10u
xr_dd_5 tap_dd dd_5 vss rppd w=0.5u l=10u
xr_dd_6 dd_5 dd_6 vss rppd w=0.5u l=10u
xr_dd_7 dd_6 dd_7 vss rppd w=0.5u l=10u
xr_dd_8 dd_7 dd_8 vss rppd w=0.5u l=10u
xr_dd_9 dd_8 dd_9 vss rppd w=0.5u l=10u
xr_dd_10 dd_9 dd_10 vss rppd w=0.5u l=10u
xr_dd_11 dd_10 dd_11 vss rppd w=0.5u l=10u
xr_dd_12 dd_11 dd_12 vss rppd w=0.5u l=10u
xr_dd_13 dd_12 dd_13 vss rppd w=0.5u l=10u
xr_dd_14 dd_13 dd_foot vss rppd w=0.5u l=10u
xr_seq_1 vdd_seq seq_1 vss rppd w=0.5u l=10u
xr_seq_2 seq_1 seq_2 vss rppd w=0.5u l=10u
xr_seq_3 seq_2 tap_seq vss rppd w=0.5u l=10u
xr_seq_4 tap_seq seq_4 vss rppd w=0.5u l=10u
xr_seq_5 seq_4 seq_5 vss rppd w=0.5u l=10u
xr_seq_6 seq_5 seq_6 vss rppd w=0.5u l=10u
xr_seq_7 seq_6 seq_7 vss rppd w=0.5u l=10u
xr_seq_8 seq_7 seq_8 vss rppd w=0.5u l=10u
xr_seq_9 seq_8 seq_9 vss rppd w=0.5u l=10u
xr_seq_10 seq_9 seq_10 vss rppd w=0.5u l=10u
xr_seq_11 seq_10 seq_11 vss rppd w=0.5u l=10u
xr_seq_12 seq_11 seq_12 vss rppd w=0.5u l=10u
xr_seq_13 seq_12 seq_foot vss rppd w=0.5u l=10u
xfoot_dd dd_foot compare vss vss sg13_hv_nmos w=4u l=0.45u ng=1      ; thick oxide, leaks nothing in power-down
xfoot_seq seq_foot compare vss vss sg13_hv_nmos w=4u l=0.45u ng=1    ; the same, so both feet match
xtail tail compare vss vss sg13_hv_nmos w=1u l=1u ng=1                ; a few uA, only while waking
xpair_seq mirror tap_seq tail vss sg13_lv_nmos w=2u l=0.5u ng=1       ; wide and long, for a few mV of offset
xpair_dd sense tap_dd tail vss sg13_lv_nmos w=2u l=0.5u ng=1
xmirror_d mirror mirror vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xmirror_o sense mirror vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xsense_rst sense compare_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; holds sense low while the comparator is off
xsense_p sense_b sense vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xsense_n sense_b sense vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1

* set pulse: set = nor(sense_b, compare_b)
xset_p1 set_x sense_b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xset_p2 set compare_b set_x vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xset_n1 set sense_b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xset_n2 set compare_b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1

* supply-good latch, cleared by en_b: good = nor(en_b, held), held = nor(set, good)
xgood_p1 good_x en_b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xgood_p2 good held good_x vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xgood_n1 good en_b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xgood_n2 good held vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xheld_p1 held_x set vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xheld_p2 held good held_x vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xheld_n1 held set vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xheld_n2 held good vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1

* comparator enable while en is high and the supply not yet good: compare = nor(en_b, good)
xcompare_p1 compare_x en_b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xcompare_p2 compare good compare_x vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xcompare_n1 compare en_b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xcompare_n2 compare good vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xcompare_b_p compare_b compare vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xcompare_b_n compare_b compare vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1

* isolation: open = nor(en_b, good_b), so it closes on en itself and never sees rst_n
xgood_b_p good_b good vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xgood_b_n good_b good vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xopen_p1 open_x en_b vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1
xopen_p2 open good_b open_x vdd sg13_lv_pmos w=1.68u l=0.13u ng=1
xopen_n1 open en_b vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1
xopen_n2 open good_b vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1

* phase gates, nand and inverter each, the output stage as the kit's buf_1
xpass_p_p1 pass_p_b phase_p_seq vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xpass_p_p2 pass_p_b open vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xpass_p_n1 pass_p_b phase_p_seq pass_p_x vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xpass_p_n2 pass_p_x open vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xout_p_p phase_p pass_p_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xout_p_n phase_p pass_p_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xpass_n_p1 pass_n_b phase_n_seq vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xpass_n_p2 pass_n_b open vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xpass_n_n1 pass_n_b phase_n_seq pass_n_x vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xpass_n_n2 pass_n_x open vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xout_n_p phase_n pass_n_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xout_n_n phase_n pass_n_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1

* reset release: rst_seq_n = rst_n and good
xrelease_p1 release_b rst_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xrelease_p2 release_b good vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xrelease_n1 release_b rst_n release_x vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xrelease_n2 release_x good vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xrst_p rst_seq_n release_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xrst_n rst_seq_n release_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends
