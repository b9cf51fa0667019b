model bench: noise of the line cells and tap buffers held at their switching points, and their edges at lock

.param vctrl=0.6

vvdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* bias, IBIAS from a source with 5 Mohm and 0.5 pF, VCTRL at lock
vbias_supply bias_supply 0 {vdd}
iibias bias_supply ibias 20u
rbias_source bias_supply ibias 5meg
cbias_source bias_supply ibias 0.5p
vvctrl vctrl 0 {vctrl}
xbias vctrl ibias vpark vbn_cp vbn_r vbp_r vbn_s vbp_s vbn_f vbp_f vdd 0 mirror_bias

* line cells held where their outputs sit at mid-rail, each loaded as a line node
vin_s_odd in_s_odd 0 dc 0.6 ac 1
vin_f_odd in_f_odd 0 dc 0.6 ac 1
xheld_odd in_s_odd s_odd in_f_odd f_odd vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_odd
xheld_odd_next s_odd s_odd_next f_odd f_odd_next vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_even
xheld_odd_taps_s s_odd s_odd_tap vdd 0 tap_buffer_odd
xheld_odd_taps_f f_odd f_odd_tap vdd 0 tap_buffer_odd
vin_s_even in_s_even 0 dc 0.6 ac 1
vin_f_even in_f_even 0 dc 0.6 ac 1
xheld_even in_s_even s_even in_f_even f_even vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_even
xheld_even_next s_even s_even_next f_even f_even_next vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_odd
xheld_even_taps_s s_even s_even_tap vdd 0 tap_buffer_even
xheld_even_taps_f f_even f_even_tap vdd 0 tap_buffer_even

* tap buffers held at their switching points in an arbiter whose other input is idle,
* so that the mutex follows the held side instead of sitting metastable
* only the input stage is held, because the even tap's second stage would multiply the first one's
* noise by its gain at rest, which the edge never sees
vin_tap_odd in_tap_odd 0 dc 0.6 ac 1
xarbiter_odd in_tap_odd vdd grant_odd vdd 0 arbiter_odd
vin_tap_even in_tap_even 0 dc 0.6 ac 1
xarbiter_even in_tap_even 0 grant_even vdd 0 arbiter_even

* line piece for the edges at lock, START and STOP launched together
vstart start_source 0 pulse(0 {vdd} 100p 50p 50p 3n 10n)
rstart start_source start 50
cstart start 0 20f
vstop stop_source 0 pulse(0 {vdd} 100p 50p 50p 3n 10n)
rstop stop_source stop 50
cstop stop 0 20f
xin_start start s0 vdd 0 input_buffer
xin_stop stop f0 vdd 0 input_buffer
xstage1 s0 s1 f0 f1 t1 vbn_s vbp_s vbn_f vbp_f vdd 0 vernier_stage_odd
xstage2 s1 s2 f1 f2 t2 vbn_s vbp_s vbn_f vbp_f vdd 0 vernier_stage_even
xstage3 s2 s3 f2 f3 t3 vbn_s vbp_s vbn_f vbp_f vdd 0 vernier_stage_odd
xstage4 s3 s4 f3 f4 t4 vbn_s vbp_s vbn_f vbp_f vdd 0 vernier_stage_even
xend s4 s5 f4 f5 vbn_s vbp_s vbn_f vbp_f vdd 0 stage_pair_odd

* encoder flip-flop inputs
.subckt register_input d vdd vss
xmp q d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn q d vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends
xreg_odd grant_odd vdd 0 register_input
xreg_even grant_even vdd 0 register_input
xreg1 t1 vdd 0 register_input
xreg2 t2 vdd 0 register_input
xreg3 t3 vdd 0 register_input
xreg4 t4 vdd 0 register_input

.control
* switching points, all six bisections in one loop of operating points
let half = @vvdd[dc] / 2
let low = vector(6) * 0
let high = vector(6) * 0 + 2 * half
let middle = vector(6) * 0
let output = vector(6) * 0
let n = 0
while n < 26
  let middle = (low + high) / 2
  let held = middle[0]
  alter vin_s_odd dc = $&held
  let held = middle[1]
  alter vin_f_odd dc = $&held
  let held = middle[2]
  alter vin_s_even dc = $&held
  let held = middle[3]
  alter vin_f_even dc = $&held
  let held = middle[4]
  alter vin_tap_odd dc = $&held
  let held = middle[5]
  alter vin_tap_even dc = $&held
  op
  let output[0] = v(s_odd)
  let output[1] = v(f_odd)
  let output[2] = v(s_even)
  let output[3] = v(f_even)
  let output[4] = v(xarbiter_odd.tap_s)
  let output[5] = v(xarbiter_even.xtap_s.mid)
  let k = 0
  while k < 6
    if output[k] gt half
      let low[k] = middle[k]
    else
      let high[k] = middle[k]
    end
    let k = k + 1
  end
  let n = n + 1
end
let middle = (low + high) / 2
let held = middle[0]
alter vin_s_odd dc = $&held
echo "held_s_odd_v = $&held"
let held = output[0]
echo "output_s_odd_v = $&held"
let held = middle[1]
alter vin_f_odd dc = $&held
echo "held_f_odd_v = $&held"
let held = output[1]
echo "output_f_odd_v = $&held"
let held = middle[2]
alter vin_s_even dc = $&held
echo "held_s_even_v = $&held"
let held = output[2]
echo "output_s_even_v = $&held"
let held = middle[3]
alter vin_f_even dc = $&held
echo "held_f_even_v = $&held"
let held = output[3]
echo "output_f_even_v = $&held"
let held = middle[4]
alter vin_tap_odd dc = $&held
echo "held_tap_odd_v = $&held"
let held = output[4]
echo "output_tap_odd_v = $&held"
let held = middle[5]
alter vin_tap_even dc = $&held
echo "held_tap_even_v = $&held"
let held = output[5]
echo "output_tap_even_v = $&held"

* output noise of each held stage, the spectrum being the plot before the integrated one
* KLU breaks .noise, so the default solver stays
noise v(s_odd) vin_s_odd dec 20 1k 1T
setplot previous
wrdata noise_s_odd.txt onoise_spectrum
noise v(f_odd) vin_f_odd dec 20 1k 1T
setplot previous
wrdata noise_f_odd.txt onoise_spectrum
noise v(s_even) vin_s_even dec 20 1k 1T
setplot previous
wrdata noise_s_even.txt onoise_spectrum
noise v(f_even) vin_f_even dec 20 1k 1T
setplot previous
wrdata noise_f_even.txt onoise_spectrum
noise v(xarbiter_odd.tap_s) vin_tap_odd dec 20 1k 1T
setplot previous
wrdata noise_tap_odd.txt onoise_spectrum
noise v(xarbiter_even.xtap_s.mid) vin_tap_even dec 20 1k 1T
setplot previous
wrdata noise_tap_even.txt onoise_spectrum

* edges on the hit at lock, odd nodes falling, even nodes and the odd tap rising, the even tap's input stage falling
tran 2p 0.6n
wrdata edges.txt v(s3) v(f3) v(s4) v(f4) v(xstage3.xarbiter.tap_s) v(xstage4.xarbiter.xtap_s.mid)
.endc
.end
