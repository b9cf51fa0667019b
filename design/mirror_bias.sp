* tracking bias: clamped v-to-i, reference diodes of the cells' own fingers, bus drivers

.subckt mirror_bias vctrl ibias vpark vbn_cp vbn_r vbp_r vbn_s vbp_s vbn_f vbp_f vdd vss

* ibias diode
* 5 uA a device; the pump mirrors 12 of these
xmn_ibias_1 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_ibias_2 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_ibias_3 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_ibias_4 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* pin and pump bias joined by a silicide link
xr_link ibias vbn_cp vss rsil w=2u l=0.5u

* 20 uA p level and follower sink level
xmn_aux pbias vbn_cp vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.36p as=1.36p pd=9.36u ps=9.36u
xmp_aux pbias pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xmp_sink_ref vbn_sink pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xmn_sink_ref vbn_sink vbn_sink vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.68p as=0.68p pd=5.36u ps=5.36u

* clamp level, 20 uA
xmp_clamp_ref vbn_clamp pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xmn_clamp_ref vbn_clamp vbn_clamp vss vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* v-to-i
* two units keep vctrl at lock inside the pump's range from fast_cold (45 uA an n finger)
* to slow_cold (130 uA); the limit device caps them at 42 times the clamp level, 210 uA an
* n finger, 1.6 times the largest lock current
xmn_vtoi_1 vbp_ref vctrl tail vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_vtoi_2 vbp_ref vctrl tail vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_limit tail vbn_clamp vss vss sg13_lv_nmos w=336u l=1u ng=42 ad=57.1p as=57.1p pd=352.8u ps=352.8u

* p reference
* every reference device is one starving finger of the cell, and every p diode has twice the
* units of the n diode that it copies, so a p finger carries half an n finger's current
xmp_ref_1 vbp_ref vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_ref_2 vbp_ref vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_ref_3 vbp_ref vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_ref_4 vbp_ref vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_ref_5 vbp_ref vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_ref_6 vbp_ref vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_ref_7 vbp_ref vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_ref_8 vbp_ref vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* replica n bus
* a diode of eight fingers drives the bus itself, because an n follower has no headroom at ss
* and 1.08 V, where the bus sits near 0.67 V
xmp_replica_copy_1 vbn_r vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_replica_copy_2 vbn_r vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_replica_copy_3 vbn_r vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_replica_copy_4 vbn_r vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_replica_copy_5 vbn_r vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_replica_copy_6 vbn_r vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_replica_copy_7 vbn_r vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_replica_copy_8 vbn_r vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_replica_copy_9 vbn_r vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_replica_copy_10 vbn_r vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_replica_copy_11 vbn_r vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_replica_copy_12 vbn_r vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_replica_copy_13 vbn_r vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_replica_copy_14 vbn_r vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_replica_copy_15 vbn_r vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_replica_copy_16 vbn_r vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_replica_1 vbn_r vbn_r vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_replica_2 vbn_r vbn_r vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_replica_3 vbn_r vbn_r vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_replica_4 vbn_r vbn_r vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_replica_5 vbn_r vbn_r vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_replica_6 vbn_r vbn_r vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_replica_7 vbn_r vbn_r vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_replica_8 vbn_r vbn_r vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* slow line n bus
xmp_slow_copy_1 vbn_s vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_slow_copy_2 vbn_s vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_slow_copy_3 vbn_s vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_slow_copy_4 vbn_s vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_slow_copy_5 vbn_s vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_slow_copy_6 vbn_s vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_slow_copy_7 vbn_s vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_slow_copy_8 vbn_s vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_slow_1 vbn_s vbn_s vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_slow_2 vbn_s vbn_s vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_slow_3 vbn_s vbn_s vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_slow_4 vbn_s vbn_s vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* fast line n bus
* thirteen copies into seven diodes set the fast line's current to 13/14 of the slow line's,
* the ratio that holds q at 0.75 on the ratio bench
xmp_fast_copy_1 vbn_f vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_copy_2 vbn_f vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_copy_3 vbn_f vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_copy_4 vbn_f vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_copy_5 vbn_f vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_copy_6 vbn_f vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_copy_7 vbn_f vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_copy_8 vbn_f vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_copy_9 vbn_f vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_copy_10 vbn_f vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_copy_11 vbn_f vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_copy_12 vbn_f vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_copy_13 vbn_f vbp_ref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_fast_1 vbn_f vbn_f vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_fast_2 vbn_f vbn_f vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_fast_3 vbn_f vbn_f vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_fast_4 vbn_f vbn_f vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_fast_5 vbn_f vbn_f vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_fast_6 vbn_f vbn_f vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_fast_7 vbn_f vbn_f vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* fast p reference
xmn_fast_copy_1 vbp_fref vbn_f vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_fast_copy_2 vbp_fref vbn_f vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_fast_copy_3 vbp_fref vbn_f vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_fast_copy_4 vbp_fref vbn_f vss vss sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_1 vbp_fref vbp_fref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_2 vbp_fref vbp_fref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_3 vbp_fref vbp_fref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_4 vbp_fref vbp_fref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_5 vbp_fref vbp_fref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_6 vbp_fref vbp_fref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_7 vbp_fref vbp_fref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_fast_8 vbp_fref vbp_fref vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* p bus followers
* each p bus follows its reference through a level shift of the same current density
xmp_feed_p vg_p pbias vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 ad=10.88p as=10.88p pd=69.44u ps=69.44u
xmn_shift_p vg_p vg_p vbp_ref vss sg13_lv_nmos w=24u l=0.25u ng=4 ad=4.08p as=4.08p pd=25.36u ps=25.36u
xmn_return_p vbp_ref vbn_sink vss vss sg13_lv_nmos w=16u l=0.5u ng=16 ad=2.72p as=2.72p pd=21.44u ps=21.44u
xmn_follow_vbp_r vdd vg_p vbp_r vss sg13_lv_nmos w=108u l=0.25u ng=18 ad=18.36p as=18.36p pd=114.1u ps=114.1u
xmn_sink_vbp_r vbp_r vbn_sink vss vss sg13_lv_nmos w=72u l=0.5u ng=18 ad=12.24p as=12.24p pd=78.12u ps=78.12u
xmn_follow_vbp_s vdd vg_p vbp_s vss sg13_lv_nmos w=24u l=0.25u ng=4 ad=4.08p as=4.08p pd=25.36u ps=25.36u
xmn_sink_vbp_s vbp_s vbn_sink vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xmp_feed_pf vg_pf pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xmn_shift_pf vg_pf vg_pf vbp_fref vss sg13_lv_nmos w=6u l=0.25u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmn_return_pf vbp_fref vbn_sink vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.68p as=0.68p pd=5.36u ps=5.36u
xmn_follow_vbp_f vdd vg_pf vbp_f vss sg13_lv_nmos w=24u l=0.25u ng=4 ad=4.08p as=4.08p pd=25.36u ps=25.36u
xmn_sink_vbp_f vbp_f vbn_sink vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=2.72p pd=17.36u ps=17.36u

* line bus decoupling
* each line bus holds its charge through a conversion while its driver restores it
xc_vbp_s vbp_s vdd cap_cmim w=36.5u l=36.5u
xc_vbn_s vbn_s vss cap_cmim w=36.5u l=36.5u
xc_vbp_f vbp_f vdd cap_cmim w=36.5u l=36.5u
xc_vbn_f vbn_f vss cap_cmim w=36.5u l=36.5u

* park level
* the park current from the loop control runs into one unit of the v-to-i, which puts vctrl
* where the v-to-i would draw 1.2 times its clamp
xmp_park vpark pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xmn_park vpark vpark vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends
