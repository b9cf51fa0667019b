anktick array: full scale of the stage array with the replica locked to 1 ns by a bias search
.include ../design/input_buffer.sp
.include ../design/vernier_stage_odd.sp
.include ../design/vernier_stage_even.sp
.include ../design/vernier_array.sp
.include ../design/mirror_bias.sp

.param vctrl=0.6
* START and STOP stay low during the search, so each search run switches the clock path alone
.param launch=10n

vvdd vdd 0 {vdd}
* mid-rail for the measures, on a node so that the control block reads it
vhalf half 0 {vdd/2}

* bias, IBIAS from a source with 5 Mohm and 0.5 pF, VCTRL from the search
vbias_supply bias_supply 0 {vdd}
iibias bias_supply ibias 20u
rbias_source bias_supply ibias 5meg
cbias_source bias_supply ibias 0.5p
vvctrl vctrl 0 {vctrl}
xbias vctrl ibias vpark vbn_cp vbn_r vbp_r vbn_s vbp_s vbn_f vbp_f vdd 0 mirror_bias

* clock, START and STOP, 50 ps edges behind 50 ohm and 20 fF
vclk clk_source 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
rclk clk_source clk 50
cclk clk 0 20f
vstart start_source 0 pulse(0 {vdd} {launch} 50p 50p 4n 20n)
rstart start_source start 50
cstart start 0 20f
vstop stop_source 0 pulse(0 {vdd} {launch} 50p 50p 4n 20n)
rstop stop_source stop 50
cstop stop 0 20f

xarray start stop clk ref fb done
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ vbn_r vbp_r vbn_s vbp_s vbn_f vbp_f vdd 0 vernier_array

* PFD inputs
xmp_ref ref_n ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_ref ref_n ref 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_fb fb_n fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_fb fb_n fb 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* encoder clock net, 32 flip-flop clocks and wire (estimate)
xload_done done 0 cparasitic c=60f

* encoder input flip-flops
.subckt register_input d vdd vss
xmp q d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn q d vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends
xreg1 t1 vdd 0 register_input
xreg2 t2 vdd 0 register_input
xreg3 t3 vdd 0 register_input
xreg4 t4 vdd 0 register_input
xreg5 t5 vdd 0 register_input
xreg6 t6 vdd 0 register_input
xreg7 t7 vdd 0 register_input
xreg8 t8 vdd 0 register_input
xreg9 t9 vdd 0 register_input
xreg10 t10 vdd 0 register_input
xreg11 t11 vdd 0 register_input
xreg12 t12 vdd 0 register_input
xreg13 t13 vdd 0 register_input
xreg14 t14 vdd 0 register_input
xreg15 t15 vdd 0 register_input
xreg16 t16 vdd 0 register_input
xreg17 t17 vdd 0 register_input
xreg18 t18 vdd 0 register_input
xreg19 t19 vdd 0 register_input
xreg20 t20 vdd 0 register_input
xreg21 t21 vdd 0 register_input
xreg22 t22 vdd 0 register_input
xreg23 t23 vdd 0 register_input
xreg24 t24 vdd 0 register_input
xreg25 t25 vdd 0 register_input
xreg26 t26 vdd 0 register_input
xreg27 t27 vdd 0 register_input
xreg28 t28 vdd 0 register_input
xreg29 t29 vdd 0 register_input
xreg30 t30 vdd 0 register_input
xreg31 t31 vdd 0 register_input
xreg32 t32 vdd 0 register_input

.control
save v(half) v(ref) v(fb) v(done) v(xarray.s0) v(xarray.f0) v(xarray.s32) v(xarray.f32) v(xarray.xend.tap_s) v(xarray.xend.tap_f) v(xarray.xstage32.xarbiter.tap_s) v(xarray.xstage32.xarbiter.tap_f)

* bisection of VCTRL from ground to the supply
* each search run ends 1.2 ns after the reference edge, and a feedback edge that has not come by then counts as too slow
* bounds are kept as strings, because every run starts a new plot in which older vectors are not found
tran 5p 10p
let top = 2 * v(half)[0]
set low = 0
set high = "$&top"
set low_moved = 0
set high_moved = 0
set iteration = 0
while $iteration < 11
  let middle = ($low + $high) / 2
  alterparam vctrl = $&middle
  reset
  tran 5p 2.2n
  let middle = ($low + $high) / 2
  let search_ref = -1
  let search_fb = -1
  meas tran search_ref when v(ref)=v(half) rise=1
  meas tran search_fb when v(fb)=v(half) rise=1
  let delay = search_fb - search_ref
  if search_fb < 0
    set low = "$&middle"
    set low_moved = 1
  else
    if delay > 1n
      set low = "$&middle"
      set low_moved = 1
    else
      set high = "$&middle"
      set high_moved = 1
    end
  end
  let next = $iteration + 1
  set iteration = "$&next"
end

* a bound that never moved holds the lock outside the range, so the search gives no bias and the
* full scale is not taken; the last search run's delay is printed in its place
let last_delay = delay * 1e12
set bounded = 1
if $low_moved = 0
  set bounded = 0
  echo "array: the search ends at ground, the replica is faster than 1 ns at every bias tried"
end
if $high_moved = 0
  set bounded = 0
  echo "array: the search ends at the supply, the replica is slower than 1 ns at every bias tried"
end
if $bounded = 0
  if search_fb > 0
    echo "search_delay_ps = $&last_delay"
  end
  echo "array: no full scale off lock"
else

  * START and STOP launched together at the found bias, after the replica's edge has reached fb
  * so that the lines' kick on the bias buses stays out of the replica delay
  let middle = ($low + $high) / 2
  set found = "$&middle"
  alterparam vctrl = $&middle
  alterparam launch = 2.5n
  reset
  tran 5p 7n
  let tref = -1
  let tfb = -1
  let ts0 = -1
  let tf0 = -1
  let ts32 = -1
  let tf32 = -1
  let tap_s = -1
  let tap_f = -1
  let end_s = -1
  let end_f = -1
  let tdone = -1
  meas tran tref when v(ref)=v(half) rise=1
  meas tran tfb when v(fb)=v(half) rise=1
  meas tran ts0 when v(xarray.s0)=v(half) rise=1
  meas tran tf0 when v(xarray.f0)=v(half) rise=1
  meas tran ts32 when v(xarray.s32)=v(half) rise=1
  meas tran tf32 when v(xarray.f32)=v(half) rise=1
  meas tran tap_s when v(xarray.xstage32.xarbiter.tap_s)=v(half) rise=1
  meas tran tap_f when v(xarray.xstage32.xarbiter.tap_f)=v(half) rise=1
  meas tran end_s when v(xarray.xend.tap_s)=v(half) rise=1
  meas tran end_f when v(xarray.xend.tap_f)=v(half) rise=1
  meas tran tdone when v(done)=v(half) rise=1

  * the row is judged at lock only, the replica within 5 ps of 1 ns
  let fired = tref gt 0 and tfb gt 0 and ts0 gt 0 and tf0 gt 0 and ts32 gt 0 and tf32 gt 0 and tap_s gt 0 and tap_f gt 0 and end_s gt 0 and end_f gt 0 and tdone gt 0
  if fired
    let replica = (tfb - tref) * 1e12
    let full_scale = (tap_s - tap_f) * 1e12
    let slow_cell = (ts32 - ts0) / 32 * 1e12
    let fast_cell = (tf32 - tf0) / 32 * 1e12
    let later = end_s
    if end_f > end_s
      let later = end_f
    end
    let done_wait = (tdone - later) * 1e12
    echo "replica_delay_ps = $&replica"
    echo "vctrl_v = $found"
    if abs(replica - 1000) < 5
      echo "full_scale_ps = $&full_scale"
      echo "slow_cell_ps = $&slow_cell"
      echo "fast_cell_ps = $&fast_cell"
      echo "done_wait_ps = $&done_wait"
    else
      echo "array: the replica ends at $&replica ps, not within 5 ps of 1 ns, so no full scale is taken"
    end
  else
    echo "array: a measure at the found bias did not fire, no figures"
  end
end
.endc
.end
