* replica slow cell, loaded as a line node is loaded by its arbiter
.include delay_cell.sp

.subckt replica_stage in out vbn vbp vdd vss
xcell in out vbn vbp vdd vss delay_cell

* dummy tap: the input inverter of a tap buffer, left unconnected at its output
xmp_dummy dummy out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_dummy dummy out vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xwire dummy vss cparasitic c=0.5f
.ends
