* one slow and one fast cell of a Vernier stage
.include delay_cell.sp

.subckt stage_pair s_in s_out f_in f_out vbn_s vbp_s vbn_f vbp_f vdd vss
xslow s_in s_out vbn_s vbp_s vdd vss delay_cell
xfast f_in f_out vbn_f vbp_f vdd vss delay_cell
.ends
