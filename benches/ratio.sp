anktick ratio: fast/slow delay ratio of the line cells at the slow line's lock current
.include ../design/input_buffer.sp
.include ../design/tap_buffer_odd.sp
.include ../design/tap_buffer_even.sp

* ratio is the fast line's current over the slow line's (r), unit the current of an n finger
.param ratio=0.93
.param unit=40u
.param start_level=1 clock_level=0 rail_drive=0

* starving finger, and the share of an n finger's current that a p finger carries, because
* the p references have twice the units of the n references
.param finger=4u finger_length=0.18u
.param p_share=0.5
.csparam p_share={p_share}

* bus levels at the v-to-i clamp, a gate overdrive short of the rails
.param clamp_margin=0.3

vvdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* reference diodes, four units of one starving finger each, so the buses copy the cells'
* fingers as the mirror bias does
.subckt unit_n drain gate source
xmn drain gate source source sg13_lv_nmos w={finger} l={finger_length} ad={finger*0.34} as={finger*0.34} pd={2*finger+0.68u} ps={2*finger+0.68u}
.ends
.subckt unit_p drain gate source
xmp drain gate source source sg13_lv_pmos w={finger} l={finger_length} ad={finger*0.34} as={finger*0.34} pd={2*finger+0.68u} ps={2*finger+0.68u}
.ends
.subckt reference vbn vbp vdd vss current=40u
xmn1 vbn vbn vss unit_n
xmn2 vbn vbn vss unit_n
xmn3 vbn vbn vss unit_n
xmn4 vbn vbn vss unit_n
xmp1 vbp vbp vdd unit_p
xmp2 vbp vbp vdd unit_p
xmp3 vbp vbp vdd unit_p
xmp4 vbp vbp vdd unit_p
iref_n vdd vbn {4*current}
iref_p vbp vss {4*current*p_share}
* bus drivers hold the buses through the edges; 5 pF stands in for them
cbus_n vbn vss 5p
cbus_p vbp vdd 5p
* full drive ties the gates to the rails
rrail_n vbn vdd {1/(1e-12 + rail_drive)}
rrail_p vbp vss {1/(1e-12 + rail_drive)}
.ends

.subckt tap_odd node vdd vss
xbuffer node tap vdd vss tap_buffer_odd
* mutex input (estimate)
ctap tap vss 3f
.ends

.subckt tap_even node vdd vss
xbuffer node tap vdd vss tap_buffer_even
* mutex input (estimate)
ctap tap vss 3f
.ends

xslow_bias vbn_s vbp_s vdd 0 reference current={unit}
xfast_bias vbn_f vbp_f vdd 0 reference current={unit*ratio}

* START and STOP together, 50 ps edges behind 50 ohm and 20 fF
vstart start_source 0 pulse(0 {vdd*start_level} 0.2n 50p 50p 1.5n 20n)
rstart start_source start 50
cstart start 0 20f
vstop stop_source 0 pulse(0 {vdd*start_level} 0.2n 50p 50p 1.5n 20n)
rstop stop_source stop 50
cstop stop 0 20f
xin_start start s0 vdd 0 input_buffer
xin_stop stop f0 vdd 0 input_buffer

* eight stages of both lines with their taps; cells 3 to 6 are measured
xpair1 s0 s1 f0 f1 vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_odd
xtap_s1 s1 vdd 0 tap_odd
xtap_f1 f1 vdd 0 tap_odd
xpair2 s1 s2 f1 f2 vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_even
xtap_s2 s2 vdd 0 tap_even
xtap_f2 f2 vdd 0 tap_even
xpair3 s2 s3 f2 f3 vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_odd
xtap_s3 s3 vdd 0 tap_odd
xtap_f3 f3 vdd 0 tap_odd
xpair4 s3 s4 f3 f4 vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_even
xtap_s4 s4 vdd 0 tap_even
xtap_f4 f4 vdd 0 tap_even
xpair5 s4 s5 f4 f5 vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_odd
xtap_s5 s5 vdd 0 tap_odd
xtap_f5 f5 vdd 0 tap_odd
xpair6 s5 s6 f5 f6 vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_even
xtap_s6 s6 vdd 0 tap_even
xtap_f6 f6 vdd 0 tap_even
xpair7 s6 s7 f6 f7 vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_odd
xtap_s7 s7 vdd 0 tap_odd
xtap_f7 f7 vdd 0 tap_odd
xpair8 s7 s8 f7 f8 vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_even
xtap_s8 s8 vdd 0 tap_even
xtap_f8 f8 vdd 0 tap_even

* replica from the clock buffer to the node-16 dummy, on the slow buses
vclk clk_source 0 pulse(0 {vdd*clock_level} 0.2n 50p 50p 450p 1n)
rclk clk_source clk 50
cclk clk 0 20f
xin_clk clk clk_buffered vdd 0 input_buffer
xlead clk_buffered r0 ref vbn_s vbp_s vdd 0 replica_stage_even
xreplica1 r0 r1 r1_tap vbn_s vbp_s vdd 0 replica_stage_odd
xreplica2 r1 r2 r2_tap vbn_s vbp_s vdd 0 replica_stage_even
xreplica3 r2 r3 r3_tap vbn_s vbp_s vdd 0 replica_stage_odd
xreplica4 r3 r4 r4_tap vbn_s vbp_s vdd 0 replica_stage_even
xreplica5 r4 r5 r5_tap vbn_s vbp_s vdd 0 replica_stage_odd
xreplica6 r5 r6 r6_tap vbn_s vbp_s vdd 0 replica_stage_even
xreplica7 r6 r7 r7_tap vbn_s vbp_s vdd 0 replica_stage_odd
xreplica8 r7 r8 r8_tap vbn_s vbp_s vdd 0 replica_stage_even
xreplica9 r8 r9 r9_tap vbn_s vbp_s vdd 0 replica_stage_odd
xreplica10 r9 r10 r10_tap vbn_s vbp_s vdd 0 replica_stage_even
xreplica11 r10 r11 r11_tap vbn_s vbp_s vdd 0 replica_stage_odd
xreplica12 r11 r12 r12_tap vbn_s vbp_s vdd 0 replica_stage_even
xreplica13 r12 r13 r13_tap vbn_s vbp_s vdd 0 replica_stage_odd
xreplica14 r13 r14 r14_tap vbn_s vbp_s vdd 0 replica_stage_even
xreplica15 r14 r15 r15_tap vbn_s vbp_s vdd 0 replica_stage_odd
xreplica16 r15 r16 fb vbn_s vbp_s vdd 0 replica_stage_even
xreplica_dummy r16 r_dummy r_dummy_tap vbn_s vbp_s vdd 0 replica_stage_odd
cref ref 0 10f
cfb fb 0 10f

* one reference unit of each kind at the clamp's bus level, the most that a unit can carry
vclamp_n clamp_n 0 {vdd-clamp_margin}
vprobe_n clamp_n probe_n 0
xprobe_n probe_n clamp_n 0 unit_n
vclamp_p clamp_p 0 {clamp_margin}
vprobe_p probe_p clamp_p 0
xprobe_p probe_p clamp_p vdd unit_p

.control
save v(half) v(vbn_s) v(vbp_s) v(s2) v(s3) v(s4) v(s5) v(s6) v(f2) v(f3) v(f4) v(f5) v(f6) v(r0) v(r16) i(vprobe_n) i(vprobe_p)

* bisection on the unit current, in steps of its logarithm, for 62.5 ps a slow cell
* the hit crosses cells 3 to 6, two falling and two rising edges; a hit that has not
* reached node 6 by the end of a run counts as too slow
set low = 3e-6
set high = 300e-6
set low_moved = 0
set high_moved = 0
set iteration = 0
while $iteration < 16
  let middle = sqrt($low * $high)
  alterparam unit = $&middle
  reset
  tran 2p 1.3n
  let middle = sqrt($low * $high)
  let search_first = -1
  let search_last = -1
  meas tran search_first when v(s2)=v(half) rise=1
  meas tran search_last when v(s6)=v(half) rise=1
  let cell = (search_last - search_first) / 4
  if search_last lt 0
    set low = "$&middle"
    set low_moved = 1
  else
    if cell gt 62.5e-12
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
let lock = sqrt($low * $high)
set lock = "$&lock"

* a bound that never moved holds the lock current outside the range, and no figure is taken there
set bounded = 1
if $low_moved = 0
  set bounded = 0
  echo "ratio: the search ends at its least current, the cell is faster than 62.5 ps at every current tried"
end
if $high_moved = 0
  set bounded = 0
  echo "ratio: the search ends at its greatest current, the cell is slower than 62.5 ps at every current tried"
end

* hit and reset edges of both lines at the lock current
alterparam unit = $lock
reset
tran 2p 3.2n
let hit_s2 = -1
let hit_s3 = -1
let hit_s4 = -1
let hit_s5 = -1
let hit_s6 = -1
let reset_s2 = -1
let reset_s6 = -1
let hit_f2 = -1
let hit_f3 = -1
let hit_f4 = -1
let hit_f5 = -1
let hit_f6 = -1
let reset_f2 = -1
let reset_f6 = -1
let clamp_n = 0
let clamp_p = 0
let bus_n = 0
let bus_p = 0
meas tran hit_s2 when v(s2)=v(half) rise=1
meas tran hit_s3 when v(s3)=v(half) fall=1
meas tran hit_s4 when v(s4)=v(half) rise=1
meas tran hit_s5 when v(s5)=v(half) fall=1
meas tran hit_s6 when v(s6)=v(half) rise=1
meas tran reset_s2 when v(s2)=v(half) fall=1
meas tran reset_s6 when v(s6)=v(half) fall=1
meas tran hit_f2 when v(f2)=v(half) rise=1
meas tran hit_f3 when v(f3)=v(half) fall=1
meas tran hit_f4 when v(f4)=v(half) rise=1
meas tran hit_f5 when v(f5)=v(half) fall=1
meas tran hit_f6 when v(f6)=v(half) rise=1
meas tran reset_f2 when v(f2)=v(half) fall=1
meas tran reset_f6 when v(f6)=v(half) fall=1
meas tran clamp_n find i(vprobe_n) at=0.1n
meas tran clamp_p find i(vprobe_p) at=0.1n
meas tran bus_n find v(vbn_s) at=0.1n
meas tran bus_p find v(vbp_s) at=0.1n
let lock_fired = hit_s2 gt 0 and hit_s3 gt 0 and hit_s4 gt 0 and hit_s5 gt 0 and hit_s6 gt 0 and reset_s2 gt 0 and reset_s6 gt 0 and hit_f2 gt 0 and hit_f3 gt 0 and hit_f4 gt 0 and hit_f5 gt 0 and hit_f6 gt 0 and reset_f2 gt 0 and reset_f6 gt 0
let slow_cell = (hit_s6 - hit_s2) / 4 * 1e12
let slow_fall = ((hit_s3 - hit_s2) + (hit_s5 - hit_s4)) / 2 * 1e12
let slow_rise = ((hit_s4 - hit_s3) + (hit_s6 - hit_s5)) / 2 * 1e12
let fast_cell = (hit_f6 - hit_f2) / 4 * 1e12
let fast_fall = ((hit_f3 - hit_f2) + (hit_f5 - hit_f4)) / 2 * 1e12
let fast_rise = ((hit_f4 - hit_f3) + (hit_f6 - hit_f5)) / 2 * 1e12
let slow_reset = (reset_s6 - reset_s2) / 4 * 1e12
let fast_reset = (reset_f6 - reset_f2) / 4 * 1e12
let clamp_n_ua = abs(clamp_n) * 1e6
let clamp_p_ua = abs(clamp_p) * 1e6
let clamp_unit = abs(clamp_n)
if abs(clamp_p) / p_share lt clamp_unit
  let clamp_unit = abs(clamp_p) / p_share
end
set clamp_n_ua = "$&clamp_n_ua"
set clamp_p_ua = "$&clamp_p_ua"
set bus_n = "$&bus_n"
set bus_p = "$&bus_p"
set slow_cell = "$&slow_cell"
set slow_fall = "$&slow_fall"
set slow_rise = "$&slow_rise"
set fast_cell = "$&fast_cell"
set fast_fall = "$&fast_fall"
set fast_rise = "$&fast_rise"
set slow_reset = "$&slow_reset"
set fast_reset = "$&fast_reset"
set clamp_unit = "$&clamp_unit"
set lock_fired = "$&lock_fired"

* slow cell with 15% more current, which the clamp must leave to spare
let spare = $lock * 1.15
alterparam unit = $&spare
reset
tran 2p 1.3n
let spare_first = -1
let spare_last = -1
meas tran spare_first when v(s2)=v(half) rise=1
meas tran spare_last when v(s6)=v(half) rise=1
let spare_cell = (spare_last - spare_first) / 4 * 1e12
set spare_fired = "$&spare_last"
set spare_cell = "$&spare_cell"

* least delay, with the starving gates at the rails
alterparam unit = $lock
alterparam rail_drive = 1
reset
tran 2p 1.3n
let floor_s2 = -1
let floor_s6 = -1
let floor_f2 = -1
let floor_f6 = -1
meas tran floor_s2 when v(s2)=v(half) rise=1
meas tran floor_s6 when v(s6)=v(half) rise=1
meas tran floor_f2 when v(f2)=v(half) rise=1
meas tran floor_f6 when v(f6)=v(half) rise=1
let floor_fired = floor_s2 gt 0 and floor_s6 gt 0 and floor_f2 gt 0 and floor_f6 gt 0
let slow_floor = (floor_s6 - floor_s2) / 4 * 1e12
let fast_floor = (floor_f6 - floor_f2) / 4 * 1e12
set floor_fired = "$&floor_fired"
set slow_floor = "$&slow_floor"
set fast_floor = "$&fast_floor"

* replica at the lock current, clocked at 1 GHz with the lines at rest
* node 16 rises on the hit edge, so its high phase is the one that t_r - t_m widens
alterparam rail_drive = 0
alterparam start_level = 0
alterparam clock_level = 1
reset
tran 5p 6.5n
let replica_fall = -1
let replica_rise = -1
let replica_next_fall = -1
let replica_r0 = -1
meas tran replica_fall when v(r16)=v(half) fall=4
meas tran replica_rise when v(r16)=v(half) rise=4
meas tran replica_next_fall when v(r16)=v(half) fall=5
meas tran replica_r0 when v(r0)=v(half) rise=4
let replica_fired = replica_fall gt 0 and replica_rise gt replica_fall and replica_next_fall gt replica_rise and replica_r0 gt 0
let phase_high = (replica_next_fall - replica_rise) * 1e12
let phase_low = (replica_rise - replica_fall) * 1e12
let replica_cell = (replica_rise - replica_r0) / 16 * 1e12

if $bounded = 0
  echo "ratio: no figures off the lock current"
else
  if $lock_fired and $spare_fired gt 0 and $floor_fired
    let q = $fast_cell / $slow_cell
    let lsb = $slow_cell - $fast_cell
    let lsb_odd = $slow_fall - $fast_fall
    let lsb_even = $slow_rise - $fast_rise
    let full_scale = 32 * lsb
    let lock_ua = $lock * 1e6
    let spare_ratio = $clamp_unit / $lock
    let slow_reset_minus_hit = $slow_reset - $slow_cell
    let fast_reset_minus_hit = $fast_reset - $fast_cell
    echo "q = $&q"
    echo "slow_cell_ps = $slow_cell"
    echo "fast_cell_ps = $fast_cell"
    echo "slow_fall_ps = $slow_fall"
    echo "slow_rise_ps = $slow_rise"
    echo "fast_fall_ps = $fast_fall"
    echo "fast_rise_ps = $fast_rise"
    echo "lsb_ps = $&lsb"
    echo "lsb_odd_ps = $&lsb_odd"
    echo "lsb_even_ps = $&lsb_even"
    echo "full_scale_est_ps = $&full_scale"
    echo "lock_current_ua = $&lock_ua"
    echo "clamp_n_ua = $clamp_n_ua"
    echo "clamp_p_ua = $clamp_p_ua"
    echo "current_spare = $&spare_ratio"
    echo "bus_n_v = $bus_n"
    echo "bus_p_v = $bus_p"
    echo "slow_spare_ps = $spare_cell"
    echo "slow_floor_ps = $slow_floor"
    echo "fast_floor_ps = $fast_floor"
    echo "reset_minus_hit_ps = $&slow_reset_minus_hit"
    echo "fast_reset_minus_hit_ps = $&fast_reset_minus_hit"
  else
    echo "ratio: a measure of the lines at the lock current did not fire, no line figures"
  end
  if replica_fired
    echo "replica_cell_ps = $&replica_cell"
    echo "phase_high_ps = $&phase_high"
    echo "phase_low_ps = $&phase_low"
  else
    echo "ratio: node 16 of the replica lost a clock phase, no replica figures"
  end
end
.endc
.end
