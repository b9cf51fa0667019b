* delay cell in the single form that the end detect's wait cells instantiate
.include delay_cell_odd.sp
.include delay_cell_even.sp

* the wait passes one falling and one rising hit edge; the odd cell passes the rising one on
* its reset switch, which adds about 15 ps to the wait at ss
.subckt delay_cell in out vbn vbp vdd vss
xcell in out vbn vbp vdd vss delay_cell_odd
.ends
