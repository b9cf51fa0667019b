stage lsb, a start stage and two Vernier stages of each parity with the slow bias locked on a 16-cell replica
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
* the operating point failed at ibias on one fast_cold sample at vctrl 0.423 V (gmin, source
* stepping and the transient start all stopped), and a start near the diode's level cures it
.nodeset v(ibias)=0.35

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
xstage4 s3 s4 f3 f4 t4 vbn_s vbp_s vbn_f vbp_f vdd 0 vernier_stage_even
xstage5 s4 s5 f4 f5 t5 vbn_s vbp_s vbn_f vbp_f vdd 0 vernier_stage_odd
xnext s5 s6 f5 f6 vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_even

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
xmp_load4 load4 t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_load4 load4 t4 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xwire4 t4 0 cparasitic c=2f
xmp_load5 load5 t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_load5 load5 t5 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xwire5 t5 0 cparasitic c=2f

.control
save ref fb xstage1.xarbiter.tap_s xstage1.xarbiter.tap_f xstage2.xarbiter.tap_s xstage2.xarbiter.tap_f xstage3.xarbiter.tap_s xstage3.xarbiter.tap_f xstage4.xarbiter.tap_s xstage4.xarbiter.tap_f xstage5.xarbiter.tap_s xstage5.xarbiter.tap_f

* bisection of vctrl on the replica delay from the second reference edge to its own feedback edge,
* 1 ns at lock; the first edge leaves a rested replica and runs fast, so it is not used
* a feedback edge that has not come by the end of a run counts as too slow
* bounds and their delays are kept as strings, because every run starts a new plot in which older
* vectors are not found; a delay of 0 marks a bound with no feedback edge
let half = @vdd[dc]/2
let top = @vdd[dc]
set low = 0
set high = "$&top"
set low_delay = 0
set high_delay = 0
set low_moved = 0
set high_moved = 0
set iteration = 0
while $iteration < 7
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
    set low_delay = 0
    set low_moved = 1
  else
    if delay gt 1n
      set low = "$&middle"
      set low_delay = "$&delay"
      set low_moved = 1
    else
      set high = "$&middle"
      set high_delay = "$&delay"
      set high_moved = 1
    end
  end
  let next = $iteration + 1
  set iteration = "$&next"
end

* a bound that never moved holds the lock outside the range, and the stage is not taken off lock
set bounded = 1
if $low_moved = 0
  set bounded = 0
  echo "stage: the search ends at ground, the replica is faster than 1 ns at every bias tried"
end
if $high_moved = 0
  set bounded = 0
  echo "stage: the search ends at the supply, the replica is slower than 1 ns at every bias tried"
end
if $bounded = 0
  let last_delay = delay*1e12
  if search_fb gt 0
    echo "search_delay_ps = $&last_delay"
  end
end

if $bounded = 1

* the last bracket is interpolated on its delays, which brings the replica within the 5 ps window
* in fewer runs than more halvings; without a delay at the low end its middle is taken
  let vfound = ($low + $high)/2
  if $low_delay gt 0
    let vfound = $low + ($high - $low)*($low_delay - 1n)/($low_delay - $high_delay)
  end
  set found = "$&vfound"
  alterparam vcontrol = $found
  reset
  tran 5p 3n
  let half = @vdd[dc]/2
  let ref_edge = -1
  let fb_edge = -1
  let slow1 = -1
  let fast1 = -1
  let slow2 = -1
  let fast2 = -1
  let slow3 = -1
  let fast3 = -1
  let slow4 = -1
  let fast4 = -1
  let slow5 = -1
  let fast5 = -1
  meas tran ref_edge when v(ref)=$&half rise=2 > /dev/null
  meas tran fb_edge when v(fb)=$&half rise=2 > /dev/null
  meas tran slow1 when v(xstage1.xarbiter.tap_s)=$&half rise=1 > /dev/null
  meas tran fast1 when v(xstage1.xarbiter.tap_f)=$&half rise=1 > /dev/null
  meas tran slow2 when v(xstage2.xarbiter.tap_s)=$&half rise=1 > /dev/null
  meas tran fast2 when v(xstage2.xarbiter.tap_f)=$&half rise=1 > /dev/null
  meas tran slow3 when v(xstage3.xarbiter.tap_s)=$&half rise=1 > /dev/null
  meas tran fast3 when v(xstage3.xarbiter.tap_f)=$&half rise=1 > /dev/null
  meas tran slow4 when v(xstage4.xarbiter.tap_s)=$&half rise=1 > /dev/null
  meas tran fast4 when v(xstage4.xarbiter.tap_f)=$&half rise=1 > /dev/null
  meas tran slow5 when v(xstage5.xarbiter.tap_s)=$&half rise=1 > /dev/null
  meas tran fast5 when v(xstage5.xarbiter.tap_f)=$&half rise=1 > /dev/null
  let fired = ref_edge gt 0 and fb_edge gt 0 and slow1 gt 0 and fast1 gt 0 and slow2 gt 0 and fast2 gt 0 and slow3 gt 0 and fast3 gt 0 and slow4 gt 0 and fast4 gt 0 and slow5 gt 0 and fast5 gt 0

* each stage's lsb is the growth of the skew between its arbiter's inputs; two stages of one
* parity differ by their own mismatch only, since the bias copies are common to both
  if fired
    let replica = (fb_edge - ref_edge)*1e12
    let tau_s = replica/16
    let lsb2 = ((slow2 - fast2) - (slow1 - fast1))*1e12
    let lsb3 = ((slow3 - fast3) - (slow2 - fast2))*1e12
    let lsb4 = ((slow4 - fast4) - (slow3 - fast3))*1e12
    let lsb5 = ((slow5 - fast5) - (slow4 - fast4))*1e12
    let lsb = (lsb5 - lsb3)/sqrt(2)
    let lsb_even = (lsb4 - lsb2)/sqrt(2)
    let vctrl_mv = $found*1e3
    echo "replica_delay_ps = $&replica"
    echo "tau_s_ps = $&tau_s"
    echo "vctrl_mv = $&vctrl_mv"
    echo "lsb_stage2_ps = $&lsb2"
    echo "lsb_stage3_ps = $&lsb3"
    echo "lsb_stage4_ps = $&lsb4"
    echo "lsb_stage5_ps = $&lsb5"

* the stage is judged at lock only, the replica within 5 ps of 1 ns; an lsb that is not positive
* comes from swapped edges
    let ordered = lsb2 gt 0 and lsb3 gt 0 and lsb4 gt 0 and lsb5 gt 0
    if abs(replica - 1000) lt 5
      if ordered
        echo "lsb_ps = $&lsb"
        echo "lsb_even_ps = $&lsb_even"
      else
        echo "stage: a stage lsb is not positive, so no sigma is taken"
      end
    else
      echo "stage: the replica ends at $&replica ps, not within 5 ps of 1 ns, so no lsb is taken"
    end
  else
    echo "stage: a measure at the found bias did not fire, no figures"
  end
end
.endc

.end
