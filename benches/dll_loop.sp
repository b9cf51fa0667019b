* replica, loop and bias from a supply ramp, shared by the dll benches
* each deck adds its ibias source, its enable and its charge pump
.include ../design/input_buffer.sp
.include ../design/tap_buffer_even.sp

* supplies from 0 V, split for the power figures
* the dc values serve the small-signal run after the transient
vdd vdd 0 dc {vdd} pwl(0 0 1n {vdd})
vdd_bias vdd_bias 0 dc {vdd} pwl(0 0 1n {vdd})
vdd_pump vdd_pump 0 dc {vdd} pwl(0 0 1n {vdd})
vdd_logic vdd_logic 0 dc {vdd} pwl(0 0 1n {vdd})
vdd_replica vdd_replica 0 dc {vdd} pwl(0 0 1n {vdd})

* clock from 2 ns
* the clock is a behavioural source, because a pulse source sets four breakpoints a period and
* each one cuts the 5 ps step to 0.5 ps
.func clock_phase(t) {t - 2n - 1n*floor((t - 2n)/1n)}
bclk clk_src 0 v = {vdd} * (time >= 2n)
+ * max(0, min(1, min(clock_phase(time)/50p, (550p - clock_phase(time))/50p)))
rclk clk_src clk 50
cclk clk 0 20f

* enable
* en rises just after the first feedback edge past 20.6 ns. A release taken straight from en
* would then pair each reference edge with the feedback edge of its own clock edge and drive
* the loop to its least delay. That window is only about 60 ps wide at ss and 1.08 V, so no
* fixed clock phase finds it at every corner. Without feedback edges en rises at 40 ns.
barm 0 arm i = (time > 20.6n) * (v(fb) < {vdd/2}) * (v(arm) < 1) * 1m
carm arm 0 1p
rarm arm 0 1g
bset 0 set i = max((v(arm) > 0.5) * (v(fb) > {vdd/2}), time > 40n) * (v(set) < {vdd}) * 24m
cset set 0 1p
rset set 0 1g
* each deck drives en_src from set
ren en_src en 50
cen en 0 20f

* replica: clock buffer, input cell, 16 cells, a dummy input on node 16, equal taps
xclk_buffer clk clk_buffered vdd_replica 0 input_buffer
xlead clk_buffered node0 ref vbn_r vbp_r vdd_replica 0 replica_stage_even
xreplica1 node0 node1 node1_tap vbn_r vbp_r vdd_replica 0 replica_stage_odd
xreplica2 node1 node2 node2_tap vbn_r vbp_r vdd_replica 0 replica_stage_even
xreplica3 node2 node3 node3_tap vbn_r vbp_r vdd_replica 0 replica_stage_odd
xreplica4 node3 node4 node4_tap vbn_r vbp_r vdd_replica 0 replica_stage_even
xreplica5 node4 node5 node5_tap vbn_r vbp_r vdd_replica 0 replica_stage_odd
xreplica6 node5 node6 node6_tap vbn_r vbp_r vdd_replica 0 replica_stage_even
xreplica7 node6 node7 node7_tap vbn_r vbp_r vdd_replica 0 replica_stage_odd
xreplica8 node7 node8 node8_tap vbn_r vbp_r vdd_replica 0 replica_stage_even
xreplica9 node8 node9 node9_tap vbn_r vbp_r vdd_replica 0 replica_stage_odd
xreplica10 node9 node10 node10_tap vbn_r vbp_r vdd_replica 0 replica_stage_even
xreplica11 node10 node11 node11_tap vbn_r vbp_r vdd_replica 0 replica_stage_odd
xreplica12 node11 node12 node12_tap vbn_r vbp_r vdd_replica 0 replica_stage_even
xreplica13 node12 node13 node13_tap vbn_r vbp_r vdd_replica 0 replica_stage_odd
xreplica14 node13 node14 node14_tap vbn_r vbp_r vdd_replica 0 replica_stage_even
xreplica15 node14 node15 node15_tap vbn_r vbp_r vdd_replica 0 replica_stage_odd
xreplica16 node15 node16 fb vbn_r vbp_r vdd_replica 0 replica_stage_even
xreplica_dummy node16 node_dummy node_dummy_tap vbn_r vbp_r vdd_replica 0 replica_stage_odd
xwire_ref ref 0 cparasitic c=10f
xwire_fb fb 0 cparasitic c=10f

* loop
* each deck adds its charge pump from up and dn to vctrl
xcontrol en ref vctrl vpark vbn_cp release vdd_logic 0 dll_control
xpfd ref fb release up dn vdd_logic 0 pfd
xfilter vctrl 0 loop_filter
xbias vctrl ibias vpark vbn_cp vbn_r vbp_r vbn_s vbp_s vbn_f vbp_f vdd_bias 0 mirror_bias

* vctrl probe
* open during the transient; the small-signal run closes it to hold vctrl at its lock level
vprobe probe 0 dc 0 ac 1
rprobe probe vctrl 1e13

* bus wires (estimate)
xwire_vbn_r vbn_r 0 cparasitic c=25f
xwire_vbp_r vbp_r 0 cparasitic c=25f
xwire_vbn_s vbn_s 0 cparasitic c=50f
xwire_vbp_s vbp_s 0 cparasitic c=50f
xwire_vbn_f vbn_f 0 cparasitic c=50f
xwire_vbp_f vbp_f 0 cparasitic c=50f

* idle lines
* an idle cell's starving devices sit in triode with drain at their rail, so each line loads its
* buses as the starving gates with source and drain on the rail: 35 slow cells (32 stages, the
* end dummy and two end-detect waits, 19 odd and 16 even) and 33 fast ones (17 odd, 16 even),
* 12 n and 24 p fingers of 4 um an odd cell, 14 and 30 an even one
xload_n_s 0 vbn_s 0 0 sg13_lv_nmos w=1808u l=0.18u ng=452 ad=343.5p as=388.7p pd=1980u ps=2304u
xload_p_s vdd vbp_s vdd vdd sg13_lv_pmos w=3744u l=0.18u ng=936 ad=711.4p as=758.2p pd=4100u ps=4437u
xload_n_f 0 vbn_f 0 0 sg13_lv_nmos w=1712u l=0.18u ng=428 ad=325.3p as=368.1p pd=1875u ps=2181u
xload_p_f vdd vbp_f vdd vdd sg13_lv_pmos w=3552u l=0.18u ng=888 ad=674.9p as=719.3p pd=3889u ps=4209u

.option klu

