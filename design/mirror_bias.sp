* tracking bias: clamped v-to-i, replica reference diodes, line copies and followers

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
* the limit device caps the v-to-i at 26 times the 20 uA clamp level
xmn_vtoi_1 vbp_ref vctrl tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_vtoi_2 vbp_ref vctrl tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_vtoi_3 vbp_ref vctrl tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_vtoi_4 vbp_ref vctrl tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_vtoi_5 vbp_ref vctrl tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_vtoi_6 vbp_ref vctrl tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_vtoi_7 vbp_ref vctrl tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_vtoi_8 vbp_ref vctrl tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_vtoi_9 vbp_ref vctrl tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_vtoi_10 vbp_ref vctrl tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_vtoi_11 vbp_ref vctrl tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_vtoi_12 vbp_ref vctrl tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_vtoi_13 vbp_ref vctrl tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_vtoi_14 vbp_ref vctrl tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_vtoi_15 vbp_ref vctrl tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_vtoi_16 vbp_ref vctrl tail vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_limit tail vbn_clamp vss vss sg13_lv_nmos w=208u l=1u ng=26 ad=35.36p as=35.36p pd=216.8u ps=216.8u

* slow p reference
xmp_ref_1 vbp_ref vbp_ref vdd vdd sg13_lv_pmos w=24u l=0.25u ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmp_ref_2 vbp_ref vbp_ref vdd vdd sg13_lv_pmos w=24u l=0.25u ad=8.16p as=8.16p pd=48.68u ps=48.68u

* slow n reference
xmp_ref_copy_1 vbn_ref vbp_ref vdd vdd sg13_lv_pmos w=24u l=0.25u ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmp_ref_copy_2 vbn_ref vbp_ref vdd vdd sg13_lv_pmos w=24u l=0.25u ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmn_ref_1 vbn_ref vbn_ref vss vss sg13_lv_nmos w=12u l=0.25u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmn_ref_2 vbn_ref vbn_ref vss vss sg13_lv_nmos w=12u l=0.25u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* fast references
xmp_fast_copy_1 vbn_fref vbp_s vdd vdd sg13_lv_pmos w=24u l=0.25u ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmp_fast_copy_2 vbn_fref vbp_s vdd vdd sg13_lv_pmos w=24u l=0.25u ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmn_fast_1 vbn_fref vbn_fref vss vss sg13_lv_nmos w=12u l=0.25u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmn_fast_2 vbn_fref vbn_fref vss vss sg13_lv_nmos w=12u l=0.25u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmn_fast_copy_1 vbp_fref vbn_fref vss vss sg13_lv_nmos w=12u l=0.25u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmn_fast_copy_2 vbp_fref vbn_fref vss vss sg13_lv_nmos w=12u l=0.25u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xmp_fast_1 vbp_fref vbp_fref vdd vdd sg13_lv_pmos w=24u l=0.25u ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmp_fast_2 vbp_fref vbp_fref vdd vdd sg13_lv_pmos w=24u l=0.25u ad=8.16p as=8.16p pd=48.68u ps=48.68u

* bus followers
* every bus follows its reference through a level shift of the same current density
xmp_feed_p vg_p pbias vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 ad=10.88p as=10.88p pd=69.44u ps=69.44u
xmn_shift_p vg_p vg_p vbp_ref vss sg13_lv_nmos w=24u l=0.25u ng=4 ad=4.08p as=4.08p pd=25.36u ps=25.36u
xmn_return_p vbp_ref vbn_sink vss vss sg13_lv_nmos w=16u l=0.5u ng=16 ad=2.72p as=2.72p pd=21.44u ps=21.44u
xmn_follow_vbp_r vdd vg_p vbp_r vss sg13_lv_nmos w=108u l=0.25u ng=18 ad=18.36p as=18.36p pd=114.1u ps=114.1u
xmn_sink_vbp_r vbp_r vbn_sink vss vss sg13_lv_nmos w=72u l=0.5u ng=18 ad=12.24p as=12.24p pd=78.12u ps=78.12u
xmn_follow_vbp_s vdd vg_p vbp_s vss sg13_lv_nmos w=24u l=0.25u ng=4 ad=4.08p as=4.08p pd=25.36u ps=25.36u
xmn_sink_vbp_s vbp_s vbn_sink vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xmp_feed_n vg_n pbias vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 ad=10.88p as=10.88p pd=69.44u ps=69.44u
xmn_shift_n vg_n vg_n vbn_ref vss sg13_lv_nmos w=24u l=0.25u ng=4 ad=4.08p as=4.08p pd=25.36u ps=25.36u
xmn_return_n vbn_ref vbn_sink vss vss sg13_lv_nmos w=16u l=0.5u ng=16 ad=2.72p as=2.72p pd=21.44u ps=21.44u
xmn_follow_vbn_r vdd vg_n vbn_r vss sg13_lv_nmos w=48u l=0.25u ng=8 ad=8.16p as=8.16p pd=50.72u ps=50.72u
xmn_sink_vbn_r vbn_r vbn_sink vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=5.44p as=5.44p pd=34.72u ps=34.72u
xmn_follow_vbn_s vdd vg_n vbn_s vss sg13_lv_nmos w=18u l=0.25u ng=3 ad=4.08p as=4.08p pd=25.36u ps=25.36u
xmn_sink_vbn_s vbn_s vbn_sink vss vss sg13_lv_nmos w=12u l=0.5u ng=3 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xmp_feed_pf vg_pf pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xmn_shift_pf vg_pf vg_pf vbp_fref vss sg13_lv_nmos w=6u l=0.25u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmn_return_pf vbp_fref vbn_sink vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.68p as=0.68p pd=5.36u ps=5.36u
xmn_follow_vbp_f vdd vg_pf vbp_f vss sg13_lv_nmos w=24u l=0.25u ng=4 ad=4.08p as=4.08p pd=25.36u ps=25.36u
xmn_sink_vbp_f vbp_f vbn_sink vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xmp_feed_nf vg_nf pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xmn_shift_nf vg_nf vg_nf vbn_fref vss sg13_lv_nmos w=6u l=0.25u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmn_return_nf vbn_fref vbn_sink vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.68p as=0.68p pd=5.36u ps=5.36u
xmn_follow_vbn_f vdd vg_nf vbn_f vss sg13_lv_nmos w=18u l=0.25u ng=3 ad=4.08p as=4.08p pd=25.36u ps=25.36u
xmn_sink_vbn_f vbn_f vbn_sink vss vss sg13_lv_nmos w=12u l=0.5u ng=3 ad=2.72p as=2.72p pd=17.36u ps=17.36u

* line bus decoupling
* each line bus holds its charge through a conversion while its follower restores it
xc_vbp_s vbp_s vdd cap_cmim w=36.5u l=36.5u
xc_vbn_s vbn_s vss cap_cmim w=36.5u l=36.5u
xc_vbp_f vbp_f vdd cap_cmim w=36.5u l=36.5u
xc_vbn_f vbn_f vss cap_cmim w=36.5u l=36.5u

* park level
* the park current from the loop control runs into these units, which put vctrl where
* the v-to-i would draw 1.3 times its clamp
xmp_park vpark pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xmn_park_1 vpark vpark vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_park_2 vpark vpark vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_park_3 vpark vpark vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends
