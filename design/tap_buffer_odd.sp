* tap buffer of an odd line node, which falls on a hit

.subckt tap_buffer_odd in out vdd vss

* one inverter turns the falling node into a rising tap
* same input devices as the even buffer, so both lines and both parities load their nodes alike
xmp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn out in vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends
