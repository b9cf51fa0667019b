* replica slow cell of an odd node, loaded as a slow line node
.include delay_cell_odd.sp
.include line_load.sp

.subckt replica_stage_odd in out vbn vbp vdd vss

xcell in out vbn vbp vdd vss delay_cell_odd
xload out vdd vss line_load

* dummy tap: the input devices of a tap buffer, output left open
xmn_tap tap out vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp_tap tap out vdd vdd sg13_lv_pmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* node wire (estimate)
xwire out vss cparasitic c=2f

.ends
