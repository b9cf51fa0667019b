* tri-state phase-frequency detector, dynamic edge cells

.subckt pfd ref fb rst_n up dn vdd vss

* input buffers
* both inputs see one fixed gate load whatever the state; fb also carries a copy of the
* synchroniser's clock input that hangs on ref, so that the two taps are loaded alike;
* the inputs trip near 0.9 V because the tap's falling edge is slow and the
* low phase at node 16 is short, so fb may turn back up before it reaches the rail
xmp_ref_in ref_b ref vdd vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xmn_ref_in ref_b ref vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmp_ref_buf ref_i ref_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xmn_ref_buf ref_i ref_b vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmp_fb_in fb_b fb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xmn_fb_in fb_b fb vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmp_fb_buf fb_i fb_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xmn_fb_buf fb_i fb_b vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmp_fb_dummy fb_dummy fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_fb_dummy fb_dummy fb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* reset level
xmp_hold hold rst_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
xmn_hold hold rst_n vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* up cell
* the arm node is precharged while ref is low and cleared by up and dn together;
* the precharge pair is wide so that an edge 0.1 ns after a release is already armed and a
* low phase of 50 ps at the buffered input still arms the cell;
* the three-gate clear path sets the overlap of up and dn near 85 ps at typical, 55 ps at
* fast_cold and 145 ps at slow_cold
xmp_up_hold up_pre hold vdd vdd sg13_lv_pmos w=3.6u l=0.13u ad=0.756p as=1.224p pd=7.62u ps=7.88u
xmp_up_pre up_arm ref_i up_pre vdd sg13_lv_pmos w=3.6u l=0.13u ad=1.224p as=0.756p pd=7.88u ps=7.62u
xmn_up_clear_a up_arm up up_clear vss sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=0.756p pd=7.88u ps=7.62u
xmn_up_clear_b up_clear dn vss vss sg13_lv_nmos w=3.6u l=0.13u ad=0.756p as=1.224p pd=7.62u ps=7.88u
xmn_up_reset up_arm hold vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_up_off up_b up_arm vdd vdd sg13_lv_pmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
xmn_up_set_a up_b ref_i up_set vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.126p pd=1.88u ps=1.62u
xmn_up_set_b up_set up_arm vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.126p as=0.204p pd=1.62u ps=1.88u
xmp_up_out up up_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_up_out up up_b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* dn cell
xmp_dn_hold dn_pre hold vdd vdd sg13_lv_pmos w=3.6u l=0.13u ad=0.756p as=1.224p pd=7.62u ps=7.88u
xmp_dn_pre dn_arm fb_i dn_pre vdd sg13_lv_pmos w=3.6u l=0.13u ad=1.224p as=0.756p pd=7.88u ps=7.62u
xmn_dn_clear_a dn_arm dn dn_clear vss sg13_lv_nmos w=3.6u l=0.13u ad=1.224p as=0.756p pd=7.88u ps=7.62u
xmn_dn_clear_b dn_clear up vss vss sg13_lv_nmos w=3.6u l=0.13u ad=0.756p as=1.224p pd=7.62u ps=7.88u
xmn_dn_reset dn_arm hold vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_dn_off dn_b dn_arm vdd vdd sg13_lv_pmos w=3.6u l=0.13u ad=1.224p as=1.224p pd=7.88u ps=7.88u
xmn_dn_set_a dn_b fb_i dn_set vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.126p pd=1.88u ps=1.62u
xmn_dn_set_b dn_set dn_arm vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.126p as=0.204p pd=1.62u ps=1.88u
xmp_dn_out dn dn_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_dn_out dn dn_b vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

.ends
