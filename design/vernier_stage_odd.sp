* one odd Vernier stage: the two line cells and the arbiter on their outputs
.include stage_pair_odd.sp
.include arbiter_odd.sp

.subckt vernier_stage_odd s_in s_out f_in f_out t vbn_s vbp_s vbn_f vbp_f vdd vss
xpair s_in s_out f_in f_out vbn_s vbp_s vbn_f vbp_f vdd vss stage_pair_odd
xarbiter s_out f_out t vdd vss arbiter_odd
.ends
