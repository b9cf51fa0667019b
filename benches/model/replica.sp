model bench: VCTRL search on the array's clock path and replica

.param vctrl=0.6

vvdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* bias, IBIAS from a source with 5 Mohm and 0.5 pF
vbias_supply bias_supply 0 {vdd}
iibias bias_supply ibias 20u
rbias_source bias_supply ibias 5meg
cbias_source bias_supply ibias 0.5p
vvctrl vctrl 0 {vctrl}
xbias vctrl ibias vpark vbn_cp vbn_r vbp_r vbn_s vbp_s vbn_f vbp_f vdd 0 mirror_bias

* clock, 50 ps edges behind 50 ohm and 20 fF
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p 450p 1n)
rclk clk_source clk 50
cclk clk 0 20f

* clock path and replica, as in the array
xin_clk clk clk_buffered vdd 0 input_buffer
xlead clk_buffered r0 ref vbn_r vbp_r vdd 0 replica_stage_even
xreplica1 r0 r1 r1_tap vbn_r vbp_r vdd 0 replica_stage_odd
xreplica2 r1 r2 r2_tap vbn_r vbp_r vdd 0 replica_stage_even
xreplica3 r2 r3 r3_tap vbn_r vbp_r vdd 0 replica_stage_odd
xreplica4 r3 r4 r4_tap vbn_r vbp_r vdd 0 replica_stage_even
xreplica5 r4 r5 r5_tap vbn_r vbp_r vdd 0 replica_stage_odd
xreplica6 r5 r6 r6_tap vbn_r vbp_r vdd 0 replica_stage_even
xreplica7 r6 r7 r7_tap vbn_r vbp_r vdd 0 replica_stage_odd
xreplica8 r7 r8 r8_tap vbn_r vbp_r vdd 0 replica_stage_even
xreplica9 r8 r9 r9_tap vbn_r vbp_r vdd 0 replica_stage_odd
xreplica10 r9 r10 r10_tap vbn_r vbp_r vdd 0 replica_stage_even
xreplica11 r10 r11 r11_tap vbn_r vbp_r vdd 0 replica_stage_odd
xreplica12 r11 r12 r12_tap vbn_r vbp_r vdd 0 replica_stage_even
xreplica13 r12 r13 r13_tap vbn_r vbp_r vdd 0 replica_stage_odd
xreplica14 r13 r14 r14_tap vbn_r vbp_r vdd 0 replica_stage_even
xreplica15 r14 r15 r15_tap vbn_r vbp_r vdd 0 replica_stage_odd
xreplica16 r15 r16 fb vbn_r vbp_r vdd 0 replica_stage_even
xreplica_dummy r16 r_dummy r_dummy_tap vbn_r vbp_r vdd 0 replica_stage_odd
xwire_ref ref 0 cparasitic c=10f
xwire_fb fb 0 cparasitic c=10f
xwire_vbn_r vbn_r 0 cparasitic c=25f
xwire_vbp_r vbp_r 0 cparasitic c=25f

* PFD inputs
xmp_ref ref_n ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_ref ref_n ref 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_fb fb_n fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_fb fb_n fb 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.control
save v(half) v(ref) v(fb)

* bisection of VCTRL from ground to the supply on the second replica edge, which the array runs use too;
* the first edge leaves a rested replica and its buses and runs about 8 ps fast
* a feedback edge that has not come by the end of a run counts as too slow
* VCTRL is a plain source, so alter sets it without the reset that would read the kit's models again
* bounds are kept as strings, because every run starts a new plot in which older vectors are not found
tran 10p 10p
let top = 2 * v(half)[0]
set low = 0
set high = "$&top"
set iteration = 0
while $iteration < 11
  let middle = ($low + $high) / 2
  alter vvctrl dc = $&middle
  tran 10p 3n
  let middle = ($low + $high) / 2
  let search_ref = -1
  let search_fb = -1
  meas tran search_ref when v(ref)=v(half) rise=2 > /dev/null
  meas tran search_fb when v(fb)=v(half) rise=2 > /dev/null
  let delay = (search_fb - search_ref) * 1e12
  if search_fb < 0
    let delay = 9999
  end
  echo "point$iteration = $&middle $&delay"
  if delay > 1000
    set low = "$&middle"
  else
    set high = "$&middle"
  end
  let next = $iteration + 1
  set iteration = "$&next"
end

* the third edge, to show how far the second one runs from the periodic state
let middle = ($low + $high) / 2
set found = "$&middle"
alter vvctrl dc = $found
tran 10p 4n
let second_ref = -1
let second_fb = -1
let third_ref = -1
let third_fb = -1
meas tran second_ref when v(ref)=v(half) rise=2
meas tran second_fb when v(fb)=v(half) rise=2
meas tran third_ref when v(ref)=v(half) rise=3
meas tran third_fb when v(fb)=v(half) rise=3
let second = (second_fb - second_ref) * 1e12
let third = (third_fb - third_ref) * 1e12
echo "vctrl_v = $found"
echo "second_edge_ps = $&second"
echo "third_edge_ps = $&third"
.endc
.end
