* one even Vernier stage: the two line cells and the arbiter on their outputs
.include stage_pair_even.sp
.include arbiter_even.sp

.subckt vernier_stage_even s_in s_out f_in f_out t vbn_s vbp_s vbn_f vbp_f vdd vss
xpair s_in s_out f_in f_out vbn_s vbp_s vbn_f vbp_f vdd vss stage_pair_even
xarbiter s_out f_out t vdd vss arbiter_even
.ends
