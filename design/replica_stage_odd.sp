* replica slow cell of an odd node, loaded as a slow line node
.include delay_cell_odd.sp
.include line_load.sp
.include tap_buffer_odd.sp

.subckt replica_stage_odd in out tap vbn vbp vdd vss

xcell in out vbn vbp vdd vss delay_cell_odd
xload out vdd vss line_load

* tap, the arbiter's tap buffer with its mutex input (estimate)
* nodes 0 and 16 feed the PFD from it, so they carry no load beyond a line node's
xtap out tap vdd vss tap_buffer_odd
xwire_tap tap vss cparasitic c=3f

* node wire (estimate)
xwire out vss cparasitic c=2f

.ends
