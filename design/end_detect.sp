* end of conversion from node 32 of both lines
.include delay_cell_odd.sp
.include delay_cell_even.sp
.include line_load.sp
.include tap_buffer_odd.sp
.include tap_buffer_even.sp

.subckt end_detect s32 f32 done vbn_s vbp_s vdd vss

* line taps, as in the arbiters
xtap_s s32 tap_s vdd vss tap_buffer_even
xtap_f f32 tap_f vdd vss tap_buffer_even

* later of the two edges
* each input repeats the mutex request devices, so the taps see an arbiter's load
xmn_and_s1 both_n tap_s stack vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.21p pd=2.68u ps=2.42u
xmn_and_s2 both_n tap_s stack vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.21p pd=2.68u ps=2.42u
xmn_and_f1 stack tap_f vss vss sg13_lv_nmos w=1u l=0.13u ad=0.21p as=0.34p pd=2.42u ps=2.68u
xmn_and_f2 stack tap_f vss vss sg13_lv_nmos w=1u l=0.13u ad=0.21p as=0.34p pd=2.42u ps=2.68u
xmp_and_s both_n tap_s vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_and_f both_n tap_f vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp_both both both_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn_both both both_n vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* resolution time for the arbiters
* two slow cells on the slow bias, each passing its hit edge and loaded as a slow line node,
* so that the wait follows the line delay
xwait1 both wait vbn_s vbp_s vdd vss delay_cell_odd
xwait2 wait late vbn_s vbp_s vdd vss delay_cell_even
xslow_load1 wait vdd vss line_load
xslow_load2 late vdd vss line_load
xload1 wait load1 vdd vss tap_buffer_odd
xload2 late load2 vdd vss tap_buffer_even

* driver for the encoder's clock net
* two stages, each at a fan-out near 4.5, into about 60 fF
xmp_drive1 late_n late vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn_drive1 late_n late vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_drive2 done late_n vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmn_drive2 done late_n vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

.ends
