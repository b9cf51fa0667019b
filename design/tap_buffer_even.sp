* tap buffer of an even line node, which rises on a hit

.subckt tap_buffer_even in out vdd vss

* input stage, skewed for the rising node
* eight repeated n units of 0.2 um length: the rising edge crawls above about 0.8 V, so the stage must trip below it,
* and the longer units cut the length draw that dominates at 0.13 um
xmn_in1 mid in vss vss sg13_lv_nmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_in2 mid in vss vss sg13_lv_nmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_in3 mid in vss vss sg13_lv_nmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_in4 mid in vss vss sg13_lv_nmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_in5 mid in vss vss sg13_lv_nmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_in6 mid in vss vss sg13_lv_nmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_in7 mid in vss vss sg13_lv_nmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_in8 mid in vss vss sg13_lv_nmos w=0.3u l=0.2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* reset pull-up, minimum width
xmp_in mid in vdd vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* output stage, strong p for the rising tap into the mutex
xmp_out out mid vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmn_out out mid vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends
