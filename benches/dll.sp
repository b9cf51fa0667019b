* dll start-up and lock: supply ramp, replica on its own buses, loop and bias
.include ../design/input_buffer.sp
.include ../design/tap_buffer_even.sp

* supplies from 0 V, split for the power figures
vdd vdd 0 pwl(0 0 1n {vdd})
vdd_bias vdd_bias 0 pwl(0 0 1n {vdd})
vdd_pump vdd_pump 0 pwl(0 0 1n {vdd})
vdd_logic vdd_logic 0 pwl(0 0 1n {vdd})
vdd_replica vdd_replica 0 pwl(0 0 1n {vdd})

* bias current, ramped with the supply
ibias vdd ibias pwl(0 0 1n 20u)
ribias vdd ibias 5meg
cibias vdd ibias 0.5p

* clock from 2 ns, en behind the source impedance
* reference edges follow falling clk edges about 0.25 ns later; en crosses mid-rail
* 0.95 ns after the falling edge at 20.525 ns, after feedback edge n and well before
* reference edge n + 1, where a release taken straight from en pairs the wrong edges
vclk clk_src 0 pulse(0 1.2 2n 50p 50p 450p 1n)
rclk clk_src clk 50
cclk clk 0 20f
ven en_src 0 pwl(0 0 21.45n 0 21.5n 1.2)
ren en_src en 50
cen en 0 20f

* replica: clock buffer, lead cell, 16 cells, a dummy input on node 16, equal taps
xclk_buffer clk clk_buffered vdd_replica 0 input_buffer
xlead clk_buffered node0 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica1 node0 node1 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica2 node1 node2 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica3 node2 node3 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica4 node3 node4 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica5 node4 node5 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica6 node5 node6 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica7 node6 node7 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica8 node7 node8 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica9 node8 node9 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica10 node9 node10 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica11 node10 node11 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica12 node11 node12 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica13 node12 node13 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica14 node13 node14 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica15 node14 node15 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica16 node15 node16 vbn_r vbp_r vdd_replica 0 replica_stage
xreplica_dummy node16 node_dummy vbn_r vbp_r vdd_replica 0 replica_stage
xtap_ref node0 ref vdd_replica 0 tap_buffer_even
xtap_fb node16 fb vdd_replica 0 tap_buffer_even
xwire_ref ref 0 cparasitic c=10f
xwire_fb fb 0 cparasitic c=10f

* loop
xcontrol en ref vctrl vpark vbn_cp release vdd_logic 0 dll_control
xpfd ref fb release up dn vdd_logic 0 pfd
xpump up dn vctrl vbn_cp vdd_pump 0 charge_pump
xfilter vctrl 0 loop_filter
xbias vctrl ibias vpark vbn_cp vbn_r vbp_r vbn_s vbp_s vbn_f vbp_f vdd_bias 0 mirror_bias

* bus wires (estimate)
xwire_vbn_r vbn_r 0 cparasitic c=50f
xwire_vbp_r vbp_r 0 cparasitic c=50f
xwire_vbn_s vbn_s 0 cparasitic c=50f
xwire_vbp_s vbp_s 0 cparasitic c=50f
xwire_vbn_f vbn_f 0 cparasitic c=50f
xwire_vbp_f vbp_f 0 cparasitic c=50f

* idle lines
* an idle cell's starving devices sit in triode with drain at their rail, so each line
* loads its buses as one gate per bus with source and drain on the rail: 35 slow cells
* (32 stages, end dummy, two end-detect waits) and 33 fast ones
xload_p_s vdd vbp_s vdd vdd sg13_lv_pmos w=915u l=0.25u ng=35 ad=155.6p as=155.6p pd=938.8u ps=938.8u
xload_n_s 0 vbn_s 0 0 sg13_lv_nmos w=481u l=0.25u ng=35 ad=81.8p as=81.8p pd=504.8u ps=504.8u
xload_p_f vdd vbp_f vdd vdd sg13_lv_pmos w=863u l=0.25u ng=33 ad=146.7p as=146.7p pd=885.4u ps=885.4u
xload_n_f 0 vbn_f 0 0 sg13_lv_nmos w=453u l=0.25u ng=33 ad=77.0p as=77.0p pd=475.4u ps=475.4u

.option klu

.control
save v(vdd) v(ref) v(fb) v(vctrl) v(release) v(en) v(node16) v(vpark) i(vdd_bias) i(vdd_pump) i(vdd_logic) i(vdd_replica)
tran 5p 200n uic
set wr_singlescale
set wr_vecnames
wrdata dll_wave.txt v(ref) v(fb) v(vctrl) v(release) v(en) v(node16)

* park level before the release
let vpark_level = -1
meas tran vpark_level find v(vctrl) at=21.4n
if vpark_level > 0
  echo "vctrl_park_v = $&vpark_level"
else
  echo "error: park level not measured"
end

* supply averages over the last 20 cycles
* each starts positive, which a supply that delivers power never reads
let bias_a = 1
let pump_a = 1
let logic_a = 1
let replica_a = 1
let supply = -1
meas tran supply find v(vdd) at=199n
meas tran bias_a avg i(vdd_bias) from=180n to=200n
meas tran pump_a avg i(vdd_pump) from=180n to=200n
meas tran logic_a avg i(vdd_logic) from=180n to=200n
meas tran replica_a avg i(vdd_replica) from=180n to=200n
if bias_a < 0 & pump_a < 0 & logic_a < 0 & replica_a < 0 & supply > 0
  let bias_uw = -bias_a*supply*1e6
  let pump_uw = -pump_a*supply*1e6
  let logic_uw = -logic_a*supply*1e6
  let replica_uw = -replica_a*supply*1e6
  echo "bias_uw = $&bias_uw"
  echo "pump_uw = $&pump_uw"
  echo "control_uw = $&logic_uw"
  echo "replica_uw = $&replica_uw"
else
  echo "error: supply averages not measured"
end
.endc

.end
