* dll lock from enable: replica, loop and bias, slow line cells loading the buses
.include ../design/input_buffer.sp
.include ../design/tap_buffer_even.sp

* supplies, split for the power figures
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_pump vdd_pump 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vdd_replica vdd_replica 0 {vdd}

* bias current source
ibias vdd ibias 20u
ribias vdd ibias 5meg
cibias vdd ibias 0.5p

* clock and enable behind the source impedance
* en rises 0.5 ns after a rising clk edge, on the falling edge that launches reference edge n,
* so a release taken straight from en would come just before that reference edge
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rclk clk_src clk 50
cclk clk 0 20f
ven en_src 0 pwl(0 0 10n 0 10.05n {vdd})
ren en_src en 50
cen en 0 20f

* replica: clock buffer, lead cell, 16 cells, equal taps
xclk_buffer clk clk_buffered vdd_replica 0 input_buffer
xlead clk_buffered node0 vbn_s vbp_s vdd_replica 0 replica_stage
xreplica1 node0 node1 vbn_s vbp_s vdd_replica 0 replica_stage
xreplica2 node1 node2 vbn_s vbp_s vdd_replica 0 replica_stage
xreplica3 node2 node3 vbn_s vbp_s vdd_replica 0 replica_stage
xreplica4 node3 node4 vbn_s vbp_s vdd_replica 0 replica_stage
xreplica5 node4 node5 vbn_s vbp_s vdd_replica 0 replica_stage
xreplica6 node5 node6 vbn_s vbp_s vdd_replica 0 replica_stage
xreplica7 node6 node7 vbn_s vbp_s vdd_replica 0 replica_stage
xreplica8 node7 node8 vbn_s vbp_s vdd_replica 0 replica_stage
xreplica9 node8 node9 vbn_s vbp_s vdd_replica 0 replica_stage
xreplica10 node9 node10 vbn_s vbp_s vdd_replica 0 replica_stage
xreplica11 node10 node11 vbn_s vbp_s vdd_replica 0 replica_stage
xreplica12 node11 node12 vbn_s vbp_s vdd_replica 0 replica_stage
xreplica13 node12 node13 vbn_s vbp_s vdd_replica 0 replica_stage
xreplica14 node13 node14 vbn_s vbp_s vdd_replica 0 replica_stage
xreplica15 node14 node15 vbn_s vbp_s vdd_replica 0 replica_stage
xreplica16 node15 node16 vbn_s vbp_s vdd_replica 0 replica_stage
xtap_ref node0 ref vdd_replica 0 tap_buffer_even
xtap_fb node16 fb vdd_replica 0 tap_buffer_even

* loop
xcontrol en ref vctrl vpark release vdd_logic 0 dll_control
xpfd ref fb release up dn vdd_logic 0 pfd
xpump up dn vctrl vbn_cp vdd_pump 0 charge_pump
xfilter vctrl 0 loop_filter
xbias vctrl ibias vpark vbn_cp vbn_s vbp_s vbn_f vbp_f vdd_bias 0 mirror_bias

* idle slow line and end dummies on the slow buses
xslow_load1 0 slow_load1 vbn_s vbp_s vdd 0 delay_cell
xslow_load2 vdd slow_load2 vbn_s vbp_s vdd 0 delay_cell
xslow_load3 0 slow_load3 vbn_s vbp_s vdd 0 delay_cell
xslow_load4 vdd slow_load4 vbn_s vbp_s vdd 0 delay_cell
xslow_load5 0 slow_load5 vbn_s vbp_s vdd 0 delay_cell
xslow_load6 vdd slow_load6 vbn_s vbp_s vdd 0 delay_cell
xslow_load7 0 slow_load7 vbn_s vbp_s vdd 0 delay_cell
xslow_load8 vdd slow_load8 vbn_s vbp_s vdd 0 delay_cell
xslow_load9 0 slow_load9 vbn_s vbp_s vdd 0 delay_cell
xslow_load10 vdd slow_load10 vbn_s vbp_s vdd 0 delay_cell
xslow_load11 0 slow_load11 vbn_s vbp_s vdd 0 delay_cell
xslow_load12 vdd slow_load12 vbn_s vbp_s vdd 0 delay_cell
xslow_load13 0 slow_load13 vbn_s vbp_s vdd 0 delay_cell
xslow_load14 vdd slow_load14 vbn_s vbp_s vdd 0 delay_cell
xslow_load15 0 slow_load15 vbn_s vbp_s vdd 0 delay_cell
xslow_load16 vdd slow_load16 vbn_s vbp_s vdd 0 delay_cell
xslow_load17 0 slow_load17 vbn_s vbp_s vdd 0 delay_cell
xslow_load18 vdd slow_load18 vbn_s vbp_s vdd 0 delay_cell
xslow_load19 0 slow_load19 vbn_s vbp_s vdd 0 delay_cell
xslow_load20 vdd slow_load20 vbn_s vbp_s vdd 0 delay_cell
xslow_load21 0 slow_load21 vbn_s vbp_s vdd 0 delay_cell
xslow_load22 vdd slow_load22 vbn_s vbp_s vdd 0 delay_cell
xslow_load23 0 slow_load23 vbn_s vbp_s vdd 0 delay_cell
xslow_load24 vdd slow_load24 vbn_s vbp_s vdd 0 delay_cell
xslow_load25 0 slow_load25 vbn_s vbp_s vdd 0 delay_cell
xslow_load26 vdd slow_load26 vbn_s vbp_s vdd 0 delay_cell
xslow_load27 0 slow_load27 vbn_s vbp_s vdd 0 delay_cell
xslow_load28 vdd slow_load28 vbn_s vbp_s vdd 0 delay_cell
xslow_load29 0 slow_load29 vbn_s vbp_s vdd 0 delay_cell
xslow_load30 vdd slow_load30 vbn_s vbp_s vdd 0 delay_cell
xslow_load31 0 slow_load31 vbn_s vbp_s vdd 0 delay_cell
xslow_load32 vdd slow_load32 vbn_s vbp_s vdd 0 delay_cell
xslow_load33 0 slow_load33 vbn_s vbp_s vdd 0 delay_cell
xslow_load34 vdd slow_load34 vbn_s vbp_s vdd 0 delay_cell

* idle fast line
xfast_load1 0 fast_load1 vbn_f vbp_f vdd 0 delay_cell
xfast_load2 vdd fast_load2 vbn_f vbp_f vdd 0 delay_cell
xfast_load3 0 fast_load3 vbn_f vbp_f vdd 0 delay_cell
xfast_load4 vdd fast_load4 vbn_f vbp_f vdd 0 delay_cell
xfast_load5 0 fast_load5 vbn_f vbp_f vdd 0 delay_cell
xfast_load6 vdd fast_load6 vbn_f vbp_f vdd 0 delay_cell
xfast_load7 0 fast_load7 vbn_f vbp_f vdd 0 delay_cell
xfast_load8 vdd fast_load8 vbn_f vbp_f vdd 0 delay_cell
xfast_load9 0 fast_load9 vbn_f vbp_f vdd 0 delay_cell
xfast_load10 vdd fast_load10 vbn_f vbp_f vdd 0 delay_cell
xfast_load11 0 fast_load11 vbn_f vbp_f vdd 0 delay_cell
xfast_load12 vdd fast_load12 vbn_f vbp_f vdd 0 delay_cell
xfast_load13 0 fast_load13 vbn_f vbp_f vdd 0 delay_cell
xfast_load14 vdd fast_load14 vbn_f vbp_f vdd 0 delay_cell
xfast_load15 0 fast_load15 vbn_f vbp_f vdd 0 delay_cell
xfast_load16 vdd fast_load16 vbn_f vbp_f vdd 0 delay_cell
xfast_load17 0 fast_load17 vbn_f vbp_f vdd 0 delay_cell
xfast_load18 vdd fast_load18 vbn_f vbp_f vdd 0 delay_cell
xfast_load19 0 fast_load19 vbn_f vbp_f vdd 0 delay_cell
xfast_load20 vdd fast_load20 vbn_f vbp_f vdd 0 delay_cell
xfast_load21 0 fast_load21 vbn_f vbp_f vdd 0 delay_cell
xfast_load22 vdd fast_load22 vbn_f vbp_f vdd 0 delay_cell
xfast_load23 0 fast_load23 vbn_f vbp_f vdd 0 delay_cell
xfast_load24 vdd fast_load24 vbn_f vbp_f vdd 0 delay_cell
xfast_load25 0 fast_load25 vbn_f vbp_f vdd 0 delay_cell
xfast_load26 vdd fast_load26 vbn_f vbp_f vdd 0 delay_cell
xfast_load27 0 fast_load27 vbn_f vbp_f vdd 0 delay_cell
xfast_load28 vdd fast_load28 vbn_f vbp_f vdd 0 delay_cell
xfast_load29 0 fast_load29 vbn_f vbp_f vdd 0 delay_cell
xfast_load30 vdd fast_load30 vbn_f vbp_f vdd 0 delay_cell
xfast_load31 0 fast_load31 vbn_f vbp_f vdd 0 delay_cell
xfast_load32 vdd fast_load32 vbn_f vbp_f vdd 0 delay_cell

.option klu

.control
save v(vdd) v(ref) v(fb) v(vctrl) v(release) v(en) v(vpark) i(vdd_bias) i(vdd_pump) i(vdd_logic) i(vdd_replica)
tran 5p 251n
set wr_singlescale
set wr_vecnames
wrdata dll_wave.txt v(ref) v(fb) v(vctrl) v(release) v(en)

* park level and replica delay before release
* the eighth rising edges of ref and fb come from the same clock edge whatever the delay
let half = v(vdd)[0]/2
let vpark_level = -1
let ref_edge = -1
let fb_edge = -1
meas tran vpark_level find v(vpark) at=9.9n
meas tran ref_edge when v(ref)=$&half rise=8
meas tran fb_edge when v(fb)=$&half rise=8
if vpark_level > 0
  echo "vpark_v = $&vpark_level"
else
  echo "error: park level not measured"
end
if ref_edge > 0 & fb_edge > 0
  let start_delay = (fb_edge - ref_edge)*1e12
  echo "start_delay_ps = $&start_delay"
else
  echo "error: start delay not measured"
end

* supply averages over the last 20 cycles
* each starts positive, which a supply that delivers power never reads
let bias_a = 1
let pump_a = 1
let logic_a = 1
let replica_a = 1
meas tran bias_a avg i(vdd_bias) from=231n to=251n
meas tran pump_a avg i(vdd_pump) from=231n to=251n
meas tran logic_a avg i(vdd_logic) from=231n to=251n
meas tran replica_a avg i(vdd_replica) from=231n to=251n
if bias_a < 0 & pump_a < 0 & logic_a < 0 & replica_a < 0
  let bias_uw = -bias_a*v(vdd)[0]*1e6
  let pump_uw = -pump_a*v(vdd)[0]*1e6
  let logic_uw = -logic_a*v(vdd)[0]*1e6
  let replica_uw = -replica_a*v(vdd)[0]*1e6
  echo "power in uW: bias $&bias_uw pump $&pump_uw pfd and control $&logic_uw replica $&replica_uw"
else
  echo "error: supply averages not measured"
end
.endc

.end
