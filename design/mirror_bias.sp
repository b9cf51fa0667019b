* tracking bias: v-to-i with clamp, reference diodes, followers on the slow buses

.subckt mirror_bias vctrl ibias vpark vbn_cp vbn_s vbp_s vbn_f vbp_f vdd vss

* ibias diode
* 5 uA a device; the pump mirrors 12 of these
xmn_ibias_1 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_ibias_2 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_ibias_3 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_ibias_4 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* pin and pump bias joined by a silicide link
xr_link ibias vbn_cp vss rsil w=2u l=0.5u

* 5 uA pmos level and sink level
xmn_aux pbias vbn_cp vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmp_aux pbias pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmp_sink_ref vbn_sink pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmn_sink_ref vbn_sink vbn_sink vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* clamp level
* the limit devices are sized for the slow corners' lock current; at typical the slow
* v-to-i levels off first, near 0.44 mA or 4.7 times its lock current, as its drain
* runs out of headroom, which puts the start delay near 0.7 ns
xmp_clamp_ref vbn_clamp pbias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=10.88p as=10.88p pd=64.68u ps=64.68u
xmn_clamp_ref vbn_clamp vbn_clamp vss vss sg13_lv_nmos w=4u l=0.25u ng=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* slow v-to-i
* six 0.75/0.5 um devices put vctrl at lock near 0.55 V, inside the pump's range
xmn_vtoi_1 vbp_r vctrl tail_s vss sg13_lv_nmos w=0.75u l=0.5u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn_vtoi_2 vbp_r vctrl tail_s vss sg13_lv_nmos w=0.75u l=0.5u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn_vtoi_3 vbp_r vctrl tail_s vss sg13_lv_nmos w=0.75u l=0.5u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn_vtoi_4 vbp_r vctrl tail_s vss sg13_lv_nmos w=0.75u l=0.5u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn_vtoi_5 vbp_r vctrl tail_s vss sg13_lv_nmos w=0.75u l=0.5u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn_vtoi_6 vbp_r vctrl tail_s vss sg13_lv_nmos w=0.75u l=0.5u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn_limit tail_s vbn_clamp vss vss sg13_lv_nmos w=64u l=0.25u ng=4 ad=21.76p as=21.76p pd=128.7u ps=128.7u

* slow reference diodes
* 1 um units, shared by the ratio devices of both lines
xmp_slow_1 vbp_r vbp_r vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_slow_2 vbp_r vbp_r vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_slow_3 vbp_r vbp_r vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_slow_4 vbp_r vbp_r vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_slow_5 vbp_r vbp_r vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_slow_6 vbp_r vbp_r vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_slow_7 vbp_r vbp_r vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_slow_8 vbp_r vbp_r vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_slow_mirror_1 vbn_r vbp_r vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_slow_mirror_2 vbn_r vbp_r vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_slow_mirror_3 vbn_r vbp_r vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_slow_mirror_4 vbn_r vbp_r vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_slow_mirror_5 vbn_r vbp_r vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_slow_1 vbn_r vbn_r vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_slow_2 vbn_r vbn_r vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_slow_3 vbn_r vbn_r vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_slow_4 vbn_r vbn_r vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_slow_5 vbn_r vbn_r vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_slow_6 vbn_r vbn_r vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_slow_7 vbn_r vbn_r vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_slow_8 vbn_r vbn_r vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_slow_9 vbn_r vbn_r vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_slow_10 vbn_r vbn_r vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* p bus follower
* a diode strong enough to settle 51 cells of gate within 0.8 ns needs about 0.8 mA,
* so the bus is driven by a follower near weak inversion, 20 uA in the replica,
* 260 uA in eleven equal fingers; the return sink cancels the replica current
xmp_feed_p vg_p pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmn_replica_p vg_p vg_p vbp_r vss sg13_lv_nmos w=12.8u l=0.13u ad=4.352p as=4.352p pd=26.28u ps=26.28u
xmn_return_p vbp_r vbn_sink vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_follow_p vdd vg_p vbp_s vss sg13_lv_nmos w=140.8u l=0.13u ng=11 ad=47.87p as=47.87p pd=282.3u ps=282.3u
xmn_load_p vbp_s vbn_sink vss vss sg13_lv_nmos w=30u l=0.5u ng=6 ad=10.2p as=10.2p pd=60.68u ps=60.68u

* n bus follower
* half the gate of the p bus, so five fingers
xmp_feed_n vg_n pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmn_replica_n vg_n vg_n vbn_r vss sg13_lv_nmos w=12.8u l=0.13u ad=4.352p as=4.352p pd=26.28u ps=26.28u
xmn_return_n vbn_r vbn_sink vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn_follow_n vdd vg_n vbn_s vss sg13_lv_nmos w=64u l=0.13u ng=5 ad=21.76p as=21.76p pd=128.7u ps=128.7u
xmn_load_n vbn_s vbn_sink vss vss sg13_lv_nmos w=15u l=0.5u ng=3 ad=5.1p as=5.1p pd=30.68u ps=30.68u

* fast v-to-i
* nine units against six, with five diodes against eight, set the fast current
* to 2.16 times the slow one in unit terms; this gives 46.9 ps against 62.5 ps at typical
xmn_vtoi_fast_1 vbp_f vctrl tail_f vss sg13_lv_nmos w=0.75u l=0.5u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn_vtoi_fast_2 vbp_f vctrl tail_f vss sg13_lv_nmos w=0.75u l=0.5u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn_vtoi_fast_3 vbp_f vctrl tail_f vss sg13_lv_nmos w=0.75u l=0.5u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn_vtoi_fast_4 vbp_f vctrl tail_f vss sg13_lv_nmos w=0.75u l=0.5u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn_vtoi_fast_5 vbp_f vctrl tail_f vss sg13_lv_nmos w=0.75u l=0.5u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn_vtoi_fast_6 vbp_f vctrl tail_f vss sg13_lv_nmos w=0.75u l=0.5u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn_vtoi_fast_7 vbp_f vctrl tail_f vss sg13_lv_nmos w=0.75u l=0.5u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn_vtoi_fast_8 vbp_f vctrl tail_f vss sg13_lv_nmos w=0.75u l=0.5u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn_vtoi_fast_9 vbp_f vctrl tail_f vss sg13_lv_nmos w=0.75u l=0.5u ad=0.255p as=0.255p pd=2.18u ps=2.18u
xmn_limit_fast tail_f vbn_clamp vss vss sg13_lv_nmos w=64u l=0.25u ng=4 ad=21.76p as=21.76p pd=128.7u ps=128.7u

* fast reference diodes
* no follower here: the fast buses are outside the loop
xmp_fast_1 vbp_f vbp_f vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_fast_2 vbp_f vbp_f vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_fast_3 vbp_f vbp_f vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_fast_4 vbp_f vbp_f vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_fast_5 vbp_f vbp_f vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_fast_mirror_1 vbn_f vbp_f vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_fast_mirror_2 vbn_f vbp_f vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_fast_mirror_3 vbn_f vbp_f vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_fast_mirror_4 vbn_f vbp_f vdd vdd sg13_lv_pmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_fast_1 vbn_f vbn_f vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_fast_2 vbn_f vbn_f vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_fast_3 vbn_f vbn_f vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_fast_4 vbn_f vbn_f vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_fast_5 vbn_f vbn_f vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* park level
* half a v-to-i unit fed with 40 uA parks vctrl where the slow v-to-i draws 0.38 mA
xmp_park vpark pbias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=10.88p as=10.88p pd=64.68u ps=64.68u
xmn_park vpark vpark tail_p vss sg13_lv_nmos w=0.375u l=0.5u ad=0.1275p as=0.1275p pd=1.43u ps=1.43u
xmn_park_limit tail_p vbn_clamp vss vss sg13_lv_nmos w=8u l=0.25u ad=2.72p as=2.72p pd=16.68u ps=16.68u

.ends
