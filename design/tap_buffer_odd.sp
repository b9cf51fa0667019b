* tap buffer of an odd line node, which falls on a hit

.subckt tap_buffer_odd in out vdd vss

* input stage, skewed high
* a strong p and a weak n move the trip up the falling node, away from its starved tail; the input
* carries 9.4 fF, the load of the replica's dummy tap, since the cell has no margin for more at ss
xmp_in out in vdd vdd sg13_lv_pmos w=2.9u l=0.25u ad=0.986p as=0.986p pd=6.48u ps=6.48u
* reset pull-down at minimum length, since at 0.25 um the grants were still held 0.95 ns after
* the inputs fell at slow_hot
xmn_in out in vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends
