* Vernier stage array with its replica, clock path and end detect

* the replica has buses of its own, so conversions on the lines cannot move the locked delay

.subckt vernier_array start stop clk ref fb done
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ vbn_r vbp_r vbn_s vbp_s vbn_f vbp_f vdd vss

* line inputs
xin_start start s0 vdd vss input_buffer
xin_stop stop f0 vdd vss input_buffer

* stages
* the start dummy gives stage 1 the neighbour that every other stage has
xstart_dummy vss s_start_dummy vss f_start_dummy vbn_s vbp_s vbn_f vbp_f vdd vss stage_pair_even
xstage1 s0 s1 f0 f1 t1 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_odd
xstage2 s1 s2 f1 f2 t2 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_even
xstage3 s2 s3 f2 f3 t3 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_odd
xstage4 s3 s4 f3 f4 t4 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_even
xstage5 s4 s5 f4 f5 t5 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_odd
xstage6 s5 s6 f5 f6 t6 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_even
xstage7 s6 s7 f6 f7 t7 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_odd
xstage8 s7 s8 f7 f8 t8 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_even
xstage9 s8 s9 f8 f9 t9 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_odd
xstage10 s9 s10 f9 f10 t10 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_even
xstage11 s10 s11 f10 f11 t11 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_odd
xstage12 s11 s12 f11 f12 t12 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_even
xstage13 s12 s13 f12 f13 t13 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_odd
xstage14 s13 s14 f13 f14 t14 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_even
xstage15 s14 s15 f14 f15 t15 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_odd
xstage16 s15 s16 f15 f16 t16 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_even
xstage17 s16 s17 f16 f17 t17 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_odd
xstage18 s17 s18 f17 f18 t18 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_even
xstage19 s18 s19 f18 f19 t19 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_odd
xstage20 s19 s20 f19 f20 t20 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_even
xstage21 s20 s21 f20 f21 t21 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_odd
xstage22 s21 s22 f21 f22 t22 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_even
xstage23 s22 s23 f22 f23 t23 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_odd
xstage24 s23 s24 f23 f24 t24 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_even
xstage25 s24 s25 f24 f25 t25 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_odd
xstage26 s25 s26 f25 f26 t26 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_even
xstage27 s26 s27 f26 f27 t27 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_odd
xstage28 s27 s28 f27 f28 t28 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_even
xstage29 s28 s29 f28 f29 t29 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_odd
xstage30 s29 s30 f29 f30 t30 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_even
xstage31 s30 s31 f30 f31 t31 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_odd
xstage32 s31 s32 f31 f32 t32 vbn_s vbp_s vbn_f vbp_f vdd vss vernier_stage_even

* line ends
* a dummy pair gives node 32 the next cell's input that every other node carries
xend_dummy s32 s_dummy f32 f_dummy vbn_s vbp_s vbn_f vbp_f vdd vss stage_pair_odd
xend s32 f32 done vbn_s vbp_s vdd vss end_detect

* clock path and replica
* the input cell passes the clock's falling edge as a rising hit, so node 0 and node 16 rise
* on the edges that the PFD compares and every replica cell has the parity of its line cell
xin_clk clk clk_buffered vdd vss input_buffer
xlead clk_buffered r0 ref vbn_r vbp_r vdd vss replica_stage_even
xreplica1 r0 r1 r1_tap vbn_r vbp_r vdd vss replica_stage_odd
xreplica2 r1 r2 r2_tap vbn_r vbp_r vdd vss replica_stage_even
xreplica3 r2 r3 r3_tap vbn_r vbp_r vdd vss replica_stage_odd
xreplica4 r3 r4 r4_tap vbn_r vbp_r vdd vss replica_stage_even
xreplica5 r4 r5 r5_tap vbn_r vbp_r vdd vss replica_stage_odd
xreplica6 r5 r6 r6_tap vbn_r vbp_r vdd vss replica_stage_even
xreplica7 r6 r7 r7_tap vbn_r vbp_r vdd vss replica_stage_odd
xreplica8 r7 r8 r8_tap vbn_r vbp_r vdd vss replica_stage_even
xreplica9 r8 r9 r9_tap vbn_r vbp_r vdd vss replica_stage_odd
xreplica10 r9 r10 r10_tap vbn_r vbp_r vdd vss replica_stage_even
xreplica11 r10 r11 r11_tap vbn_r vbp_r vdd vss replica_stage_odd
xreplica12 r11 r12 r12_tap vbn_r vbp_r vdd vss replica_stage_even
xreplica13 r12 r13 r13_tap vbn_r vbp_r vdd vss replica_stage_odd
xreplica14 r13 r14 r14_tap vbn_r vbp_r vdd vss replica_stage_even
xreplica15 r14 r15 r15_tap vbn_r vbp_r vdd vss replica_stage_odd
xreplica16 r15 r16 fb vbn_r vbp_r vdd vss replica_stage_even
* node 16 gets a dummy cell input, so it carries the same load as node 0
xreplica_dummy r16 r_dummy r_dummy_tap vbn_r vbp_r vdd vss replica_stage_odd

* wires (estimate)
* the PFD belongs at the middle of the replica column, so ref and fb get equal runs
xwire_ref ref vss cparasitic c=10f
xwire_fb fb vss cparasitic c=10f
* bias buses along the 32 stages and along the replica
xwire_vbn_s vbn_s vss cparasitic c=50f
xwire_vbp_s vbp_s vss cparasitic c=50f
xwire_vbn_f vbn_f vss cparasitic c=50f
xwire_vbp_f vbp_f vss cparasitic c=50f
xwire_vbn_r vbn_r vss cparasitic c=25f
xwire_vbp_r vbp_r vss cparasitic c=25f
* thermometer outputs to the encoder's input register
xwire_t1 t1 vss cparasitic c=2f
xwire_t2 t2 vss cparasitic c=2f
xwire_t3 t3 vss cparasitic c=2f
xwire_t4 t4 vss cparasitic c=2f
xwire_t5 t5 vss cparasitic c=2f
xwire_t6 t6 vss cparasitic c=2f
xwire_t7 t7 vss cparasitic c=2f
xwire_t8 t8 vss cparasitic c=2f
xwire_t9 t9 vss cparasitic c=2f
xwire_t10 t10 vss cparasitic c=2f
xwire_t11 t11 vss cparasitic c=2f
xwire_t12 t12 vss cparasitic c=2f
xwire_t13 t13 vss cparasitic c=2f
xwire_t14 t14 vss cparasitic c=2f
xwire_t15 t15 vss cparasitic c=2f
xwire_t16 t16 vss cparasitic c=2f
xwire_t17 t17 vss cparasitic c=2f
xwire_t18 t18 vss cparasitic c=2f
xwire_t19 t19 vss cparasitic c=2f
xwire_t20 t20 vss cparasitic c=2f
xwire_t21 t21 vss cparasitic c=2f
xwire_t22 t22 vss cparasitic c=2f
xwire_t23 t23 vss cparasitic c=2f
xwire_t24 t24 vss cparasitic c=2f
xwire_t25 t25 vss cparasitic c=2f
xwire_t26 t26 vss cparasitic c=2f
xwire_t27 t27 vss cparasitic c=2f
xwire_t28 t28 vss cparasitic c=2f
xwire_t29 t29 vss cparasitic c=2f
xwire_t30 t30 vss cparasitic c=2f
xwire_t31 t31 vss cparasitic c=2f
xwire_t32 t32 vss cparasitic c=2f

.ends
