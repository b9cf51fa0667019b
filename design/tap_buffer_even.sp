* tap buffer of an even line node, which rises on a hit

.subckt tap_buffer_even in out vdd vss

* input stage, skewed low
* a strong n trips it on the steep lower half of the rising node; the gate area equals the odd
* buffer's
xmn_in mid in vss vss sg13_lv_nmos w=3.4u l=0.25u ad=1.156p as=1.156p pd=7.48u ps=7.48u
xmp_in mid in vdd vdd sg13_lv_pmos w=0.5u l=0.25u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output stage, strong p for the rising request into the mutex
xmp_out out mid vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn_out out mid vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends
