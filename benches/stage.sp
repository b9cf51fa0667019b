stage lsb, three Vernier stages with the slow bias locked on a 16-cell replica
.include ../design/input_buffer.sp
.include ../design/tap_buffer_even.sp
.include ../design/replica_stage_odd.sp
.include ../design/replica_stage_even.sp

.include ../design/vernier_stage_odd.sp
.include ../design/vernier_stage_even.sp

.param vcontrol=0.6

vdd vdd 0 {vdd}

* tracking bias from the control voltage, ibias from a 20 uA source of 5 MOhm and 0.5 pF
vctrl vctrl 0 {vcontrol}
ibias vdd ibias 20u
rbias vdd ibias 5meg
cbias vdd ibias 0.5p
xbias vctrl ibias vpark vbn_cp vbn_r vbp_r vbn_s vbp_s vbn_f vbp_f vdd 0 mirror_bias

* replica clock path on its own buses, as in the array
* the input cell passes the clock's falling edge as a rising hit, so node 0 and node 16 rise
vclk clk_src 0 pulse(0 {vdd} 100p 50p 50p 450p 1n)
rclk clk_src clk_pad 50
cclk clk_pad 0 20f
xbuf_clk clk_pad clk vdd 0 input_buffer
xlead clk node0 ref vbn_r vbp_r vdd 0 replica_stage_even
xrep1 node0 node1 node1_tap vbn_r vbp_r vdd 0 replica_stage_odd
xrep2 node1 node2 node2_tap vbn_r vbp_r vdd 0 replica_stage_even
xrep3 node2 node3 node3_tap vbn_r vbp_r vdd 0 replica_stage_odd
xrep4 node3 node4 node4_tap vbn_r vbp_r vdd 0 replica_stage_even
xrep5 node4 node5 node5_tap vbn_r vbp_r vdd 0 replica_stage_odd
xrep6 node5 node6 node6_tap vbn_r vbp_r vdd 0 replica_stage_even
xrep7 node6 node7 node7_tap vbn_r vbp_r vdd 0 replica_stage_odd
xrep8 node7 node8 node8_tap vbn_r vbp_r vdd 0 replica_stage_even
xrep9 node8 node9 node9_tap vbn_r vbp_r vdd 0 replica_stage_odd
xrep10 node9 node10 node10_tap vbn_r vbp_r vdd 0 replica_stage_even
xrep11 node10 node11 node11_tap vbn_r vbp_r vdd 0 replica_stage_odd
xrep12 node11 node12 node12_tap vbn_r vbp_r vdd 0 replica_stage_even
xrep13 node12 node13 node13_tap vbn_r vbp_r vdd 0 replica_stage_odd
xrep14 node13 node14 node14_tap vbn_r vbp_r vdd 0 replica_stage_even
xrep15 node14 node15 node15_tap vbn_r vbp_r vdd 0 replica_stage_odd
xrep16 node15 node16 fb vbn_r vbp_r vdd 0 replica_stage_even
xrep_dummy node16 node_dummy node_dummy_tap vbn_r vbp_r vdd 0 replica_stage_odd
xwire_ref ref 0 cparasitic c=10f
xwire_fb fb 0 cparasitic c=10f

* line piece, launched together
vstart start_src 0 pulse(0 {vdd} 200p 50p 50p 3n 10n)
rstart start_src start_pad 50
cstart start_pad 0 20f
vstop stop_src 0 pulse(0 {vdd} 200p 50p 50p 3n 10n)
rstop stop_src stop_pad 50
cstop stop_pad 0 20f
xbuf_start start_pad s0 vdd 0 input_buffer
xbuf_stop stop_pad f0 vdd 0 input_buffer
xstage1 s0 s1 f0 f1 t1 vbn_s vbp_s vbn_f vbp_f vdd 0 vernier_stage_odd
xstage2 s1 s2 f1 f2 t2 vbn_s vbp_s vbn_f vbp_f vdd 0 vernier_stage_even
xstage3 s2 s3 f2 f3 t3 vbn_s vbp_s vbn_f vbp_f vdd 0 vernier_stage_odd
xnext s3 s4 f3 f4 vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_even

* encoder flip-flop inputs
xmp_load1 load1 t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_load1 load1 t1 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xwire1 t1 0 cparasitic c=2f
xmp_load2 load2 t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_load2 load2 t2 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xwire2 t2 0 cparasitic c=2f
xmp_load3 load3 t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_load3 load3 t3 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xwire3 t3 0 cparasitic c=2f

.control
save ref fb xstage1.xarbiter.tap_s xstage1.xarbiter.tap_f xstage2.xarbiter.tap_s xstage2.xarbiter.tap_f xstage3.xarbiter.tap_s xstage3.xarbiter.tap_f

* bisection of vctrl on the replica delay from the second reference edge to its own feedback edge,
* 1 ns at lock; the first edge leaves a rested replica and runs fast, so it is not used
* a feedback edge that has not come by the end of a run counts as too slow
* bounds are kept as strings, because every run starts a new plot in which older vectors are not found
let half = @vdd[dc]/2
let top = @vdd[dc]
set low = 0.4
set high = "$&top"
set iteration = 0
while $iteration < 8
  let middle = ($low + $high)/2
  alterparam vcontrol = $&middle
  reset
  tran 10p 3n
  let middle = ($low + $high)/2
  let half = @vdd[dc]/2
  let search_ref = -1
  let search_fb = -1
  meas tran search_ref when v(ref)=$&half rise=2 > /dev/null
  meas tran search_fb when v(fb)=$&half rise=2 > /dev/null
  let delay = search_fb - search_ref
  if search_fb lt 0
    set low = "$&middle"
  else
    if delay gt 1n
      set low = "$&middle"
    else
      set high = "$&middle"
    end
  end
  let next = $iteration + 1
  set iteration = "$&next"
end

let vfound = ($low + $high)/2
set found = "$&vfound"
alterparam vcontrol = $found
reset
tran 5p 3n
let half = @vdd[dc]/2
meas tran ref_edge when v(ref)=$&half rise=2 > /dev/null
meas tran fb_edge when v(fb)=$&half rise=2 > /dev/null
meas tran slow1 when v(xstage1.xarbiter.tap_s)=$&half rise=1 > /dev/null
meas tran fast1 when v(xstage1.xarbiter.tap_f)=$&half rise=1 > /dev/null
meas tran slow2 when v(xstage2.xarbiter.tap_s)=$&half rise=1 > /dev/null
meas tran fast2 when v(xstage2.xarbiter.tap_f)=$&half rise=1 > /dev/null
meas tran slow3 when v(xstage3.xarbiter.tap_s)=$&half rise=1 > /dev/null
meas tran fast3 when v(xstage3.xarbiter.tap_f)=$&half rise=1 > /dev/null

let replica = (fb_edge - ref_edge)*1e12
let tau_s = replica/16
let lsb = ((slow3 - slow2) - (fast3 - fast2))*1e12
let lsb_even = ((slow2 - slow1) - (fast2 - fast1))*1e12
let vctrl_mv = $found*1e3
echo "replica_delay_ps = $&replica"
echo "tau_s_ps = $&tau_s"
echo "vctrl_mv = $&vctrl_mv"

* the stage is judged at lock only, so a search that ends away from 1 ns gives no lsb
if abs(replica - 1000) lt 20
  echo "lsb_ps = $&lsb"
  echo "lsb_even_ps = $&lsb_even"
else
  echo "stage: the replica ends at $&replica ps, not within 20 ps of 1 ns, so no lsb is taken"
end
.endc

.end
