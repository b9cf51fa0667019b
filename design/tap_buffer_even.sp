* tap buffer of an even line node, which rises on a hit

.subckt tap_buffer_even in out vdd vss

* input stage, skewed low
* a strong n trips it early on the rising node; the input carries 9.4 fF, as the odd buffer's
xmn_in mid in vss vss sg13_lv_nmos w=2.5u l=0.25u ad=0.85p as=0.85p pd=5.68u ps=5.68u
* reset pull-up at minimum length; at 0.6 um the tap missed the replica's low phases of 180 to
* 195 ps at node 16 at ss, and at 1.2 um the extra load took the cells' current spare at ss
xmp_in mid in vdd vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u

* output stage, skewed low
* mid rises slowly through the weak pull-up, so a low trip lets the output fall within the
* short low phase; with a 3 um p and a 1 um n it stayed above 0.8 V at ss
xmp_out out mid vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmn_out out mid vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

.ends
