* mutex arbiter on an even line node pair, which rises on a hit
.include tap_buffer_even.sp

.subckt arbiter_even s f t vdd vss
xtap_s s tap_s vdd vss tap_buffer_even
xtap_f f tap_f vdd vss tap_buffer_even

* nand mutex
* stacks in two repeated halves, since the kit draws length mismatch per instance; the 1 um
* pull-ups return both nands high within the 1 ns that the inputs stay low at 250 MS/s
xmn_req_s1 mid_s tap_s vss vss sg13_lv_nmos w=1u l=0.13u ad=0.21p as=0.34p pd=2.42u ps=2.68u
xmn_req_s2 mid_s tap_s vss vss sg13_lv_nmos w=1u l=0.13u ad=0.21p as=0.34p pd=2.42u ps=2.68u
xmn_cross_s1 q_s q_f mid_s vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.21p pd=2.68u ps=2.42u
xmn_cross_s2 q_s q_f mid_s vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.21p pd=2.68u ps=2.42u
xmp_req_s q_s tap_s vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_cross_s1 q_s q_f vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_cross_s2 q_s q_f vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

xmn_req_f1 mid_f tap_f vss vss sg13_lv_nmos w=1u l=0.13u ad=0.21p as=0.34p pd=2.42u ps=2.68u
xmn_req_f2 mid_f tap_f vss vss sg13_lv_nmos w=1u l=0.13u ad=0.21p as=0.34p pd=2.42u ps=2.68u
xmn_cross_f1 q_f q_s mid_f vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.21p pd=2.68u ps=2.42u
xmn_cross_f2 q_f q_s mid_f vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.21p pd=2.68u ps=2.42u
xmp_req_f q_f tap_f vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_cross_f1 q_f q_s vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_cross_f2 q_f q_s vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* metastability filters
* each grant is pulled up from the other nand, so it stays low until the two nands differ by a threshold;
* the doubled cross pmos carries that pull-up into the flip-flop load
xmp_filter_s t q_s q_f vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_filter_s t q_s vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_filter_f grant_f q_f q_s vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_filter_f grant_f q_f vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* the stop grant carries a copy of the flip-flop input, so both nands see the same load
xmp_dummy dummy grant_f vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_dummy dummy grant_f vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* mutex wiring (estimate)
xwire_s q_s vss cparasitic c=0.5f
xwire_f q_f vss cparasitic c=0.5f
xwire_grant grant_f vss cparasitic c=2f
.ends
