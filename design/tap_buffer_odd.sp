* tap buffer of an odd line node, which falls on a hit

.subckt tap_buffer_odd in out vdd vss

* input stage, skewed for the falling node
* six repeated 0.6 um p units trip near 0.75 V, where the starved fall is steepest, and average their length draws
xmp_in1 out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_in2 out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_in3 out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_in4 out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_in5 out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_in6 out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* reset pull-down, narrow so that it hardly fights the hit edge; at 0.15 um the grants took 340 ps to release
xmn_in out in vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends
