* Sequencer power switch: enable buffer, header, reset release and phase isolation, on the always-on vdd
.subckt dashu_power_switch en rst_n phase_p_seq phase_n_seq bias_en vdd_seq rst_seq_n phase_p phase_n vdd vss

* bias_en buffer; en_b is also the header's gate
* The pull-down is weak, so en_b falls over 15 to 50 ns and the header opens
* gradually, which holds the inrush into vdd_seq under a milliampere. The
* same slow edge delays bias_en's rise by 17 to 36 ns, which also arms the
* supply-good latch after the comparator has settled. The pull-up is strong,
* so bias_en falls and the header shuts a few ns after en falls.
xen_b_p en_b en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1                 ; charges the header's gate in a few ns
xen_b_n en_b en vss vss sg13_hv_nmos w=1u l=0.45u ng=1                 ; weak, the soft start
xbias_p bias_en en_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1         ; the kit buf_1's output stage
xbias_n bias_en en_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1         ; the same

* header and clamp
xheader vdd_seq en_b vdd vdd sg13_hv_pmos w=1500u l=0.4u ng=150       ; about 15 ohm at ss_cold; thick oxide, as a thin one this strong leaks 0.4 uA at ff_hot
xclamp vdd_seq en_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1           ; weak, only holds vdd_seq at 0 V in power-down

* supply-good comparator
* Both inputs are divided to about 0.7 of the rail, where an NMOS pair has
* headroom at 1.08 V: 10/14 of vdd against 10/13 of vdd_seq, so it trips at
* vdd_seq = 13/14 vdd. It runs only while en is high and the flag is low.
* The dividers' switches are at their feet, so the vdd tap starts at vdd and
* the vdd_seq tap at 0 V, and the comparator reads not good until vdd_seq is
* up.
xr_dd_top vdd tap_dd vss rppd w=0.5u l=40u                             ; 4 of 14 units of 10 um, about 16 uA in all
xr_dd_foot tap_dd foot_dd vss rppd w=0.5u l=100u                       ; 10 of 14
xr_seq_top vdd_seq tap_seq vss rppd w=0.5u l=30u                       ; 3 of 13
xr_seq_foot tap_seq foot_seq vss rppd w=0.5u l=100u                    ; 10 of 13
xfoot_en foot_dd en foot_x vss sg13_hv_nmos w=4u l=0.45u ng=1          ; a few hundred ohm; thick oxide, leaks nothing in power-down
xfoot_good foot_x good_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1        ; the same
xfoot_seq foot_seq good_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1       ; half the current of the vdd divider's foot; vdd_seq is 0 V in power-down
xtail_en tail en tail_x vss sg13_hv_nmos w=1u l=1u ng=1                ; a few uA of tail
xtail_good tail_x good_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1        ; switch only
xpair_seq mirror tap_seq tail vss sg13_lv_nmos w=2u l=0.5u ng=1        ; wide and long, for a few mV of offset
xpair_dd sense tap_dd tail vss sg13_lv_nmos w=2u l=0.5u ng=1           ; the same
xmirror_d mirror mirror vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1          ; long, for matching
xmirror_o sense mirror vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1           ; the same
xsense_down sense en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; minimum, holds sense while the comparator is off
xsense_good sense good_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1      ; the same

* The pair's low output sits at its tail, up to 0.5 V at ff_hot, so the
* first inverter is skewed to switch at about 0.7 of vdd.
xsense_b_p sense_b sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; strong against the long pull-down, for the high threshold
xsense_b_n sense_b sense vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1       ; weak
xdetect_p detect sense_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1     ; small, drives one gate
xdetect_n detect sense_b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1     ; the same

* supply-good latch
* en low clears it, and the comparator sets it once bias_en is up. The
* keeper only holds good_b between the two.
xclear good_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1                ; wins over the keeper and over the set stack until bias_en falls
xset_detect good_b detect set_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; several times the keeper's pull-up
xset_arm set_x bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; the same
xgood_p good good_b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1          ; drives six gates
xgood_n good good_b vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1          ; the same
xkeep_p good_b good vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1            ; weak, the set stack overrides it
xkeep_n good_b good vss vss sg13_hv_nmos w=0.3u l=1u ng=1              ; weak, thick oxide against leakage
xopen_b_p open_b good vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1        ; drives four gates
xopen_b_n open_b good vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1        ; the same

* break before make at a reset
* The sequencer's reset drops phase_p and raises phase_n at the same
* instant, and at ss_hot the P path turns off about 0.4 ns after the N path
* turns on. So phase_n may rise only once phase_p has been low for a few ns.
* In every sequence the sequencer makes otherwise, a dead quarter already
* lies between the two, so no other edge waits.
xidle_p p_idle phase_p vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1           ; weak, p_idle rises 5 to 8 ns after phase_p falls
xidle_n p_idle phase_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; falls at once
xidle_c vss p_idle vss vss sg13_hv_nmos w=3u l=2u ng=1                 ; about 30 fF, thick oxide so it does not leak
xopen_n_b_p1 open_n_b good vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1   ; nand(good, p_idle), as the kit's nand2_1
xopen_n_b_p2 open_n_b p_idle vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ; the same
xopen_n_b_n1 open_n_b good open_n_x vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; the same
xopen_n_b_n2 open_n_x p_idle vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ; the same
xopen_n_p open_n open_n_b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1    ; drives one gate
xopen_n_n open_n open_n_b vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1    ; the same

* isolation and reset release: a transmission gate each, open while good,
* and a pull-down while not
xpass_p_n phase_p good phase_p_seq vss sg13_lv_nmos w=1u l=0.13u ng=1    ; about 1 kohm with the PMOS, into the shifter's input inverter
xpass_p_p phase_p open_b phase_p_seq vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; the same
xhold_p phase_p open_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; holds only a gate and its wire low
xpass_n_n phase_n open_n phase_n_seq vss sg13_lv_nmos w=1u l=0.13u ng=1  ; as the P gate, so both phases match
xpass_n_p phase_n open_n_b phase_n_seq vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; the same
xhold_n phase_n open_n_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; the same
xpass_rst_n rst_seq_n good rst_n vss sg13_lv_nmos w=1u l=0.13u ng=1      ; as the phase gates
xpass_rst_p rst_seq_n open_b rst_n vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  ; the same
xhold_rst rst_seq_n open_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; the same
.ends
