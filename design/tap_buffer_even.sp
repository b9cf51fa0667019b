* tap buffer of an even line node, which rises on a hit

.subckt tap_buffer_even in out vdd vss

* input stage, skewed low
* a strong n trips it early on the rising node; the input carries 9.4 fF, as the odd buffer's
xmn_in mid in vss vss sg13_lv_nmos w=2.5u l=0.25u ad=0.85p as=0.85p pd=5.68u ps=5.68u
* reset pull-up at minimum length; at 0.25 um it missed the replica's 314 ps low phase at node 16
xmp_in mid in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* output stage, strong p for the rising request into the mutex
xmp_out out mid vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_out out mid vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends
