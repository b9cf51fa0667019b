* slow and fast cells of an odd Vernier stage
.include delay_cell_odd.sp
.include line_load.sp

.subckt stage_pair_odd s_in s_out f_in f_out vbn_s vbp_s vbn_f vbp_f vdd vss

xslow s_in s_out vbn_s vbp_s vdd vss delay_cell_odd
xfast f_in f_out vbn_f vbp_f vdd vss delay_cell_odd

* the slow node's extra load sets the fast/slow ratio together with the bias ratio
xload s_out vdd vss line_load

* node wires to the next cell and the arbiter's tap (estimate)
xwire_s s_out vss cparasitic c=2f
xwire_f f_out vss cparasitic c=2f

.ends
