arbiter offset, odd and even arbiters each driven by a stage pair on the slow bias
.include ../design/input_buffer.sp
.include ../design/tap_buffer_odd.sp
.include ../design/tap_buffer_even.sp

.param islow=113u skew_odd=0 skew_even=0 width=0.8n

vdd vdd 0 {vdd}

* slow bias references, four units of one starving finger each, held by 5 pF as the bus drivers hold the buses
ibias_n vdd vbn {islow}
xmd_n1 vbn vbn 0 0 sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmd_n2 vbn vbn 0 0 sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmd_n3 vbn vbn 0 0 sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmd_n4 vbn vbn 0 0 sg13_lv_nmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cbus_n vbn 0 5p
ibias_p vbp 0 {islow}
xmd_p1 vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmd_p2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmd_p3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmd_p4 vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.18u ad=1.36p as=1.36p pd=8.68u ps=8.68u
cbus_p vbp vdd 5p

* odd arbiter, falling launch edges into an even launch pair, so the arbiter's nodes fall
* the launch nodes rise and carry even tap buffers, as the line's even nodes do
vstart_odd start_src_odd 0 pulse({vdd} 0 100p 50p 50p {width} 10n)
rstart_odd start_src_odd start_pad_odd 50
cstart_odd start_pad_odd 0 20f
vstop_odd stop_src_odd 0 pulse({vdd} 0 {100p+skew_odd} 50p 50p {width} 10n)
rstop_odd stop_src_odd stop_pad_odd 50
cstop_odd stop_pad_odd 0 20f
xbuf_start_odd start_pad_odd start_odd vdd 0 input_buffer
xbuf_stop_odd stop_pad_odd stop_odd vdd 0 input_buffer
xlead_odd start_odd lead_s_odd stop_odd lead_f_odd vbn vbp vbn vbp vdd 0 stage_pair_even
xtap_s_odd lead_s_odd tap_s_odd vdd 0 tap_buffer_even
xtap_f_odd lead_f_odd tap_f_odd vdd 0 tap_buffer_even
xcells_odd lead_s_odd s_odd lead_f_odd f_odd vbn vbp vbn vbp vdd 0 stage_pair_odd
xnext_odd s_odd next_s_odd f_odd next_f_odd vbn vbp vbn vbp vdd 0 stage_pair_even
xarbiter_odd s_odd f_odd t_odd vdd 0 arbiter_odd

* even arbiter, rising launch edges into an odd launch pair, so the arbiter's nodes rise
vstart_even start_src_even 0 pulse(0 {vdd} 100p 50p 50p {width} 10n)
rstart_even start_src_even start_pad_even 50
cstart_even start_pad_even 0 20f
vstop_even stop_src_even 0 pulse(0 {vdd} {100p+skew_even} 50p 50p {width} 10n)
rstop_even stop_src_even stop_pad_even 50
cstop_even stop_pad_even 0 20f
xbuf_start_even start_pad_even start_even vdd 0 input_buffer
xbuf_stop_even stop_pad_even stop_even vdd 0 input_buffer
xlead_even start_even lead_s_even stop_even lead_f_even vbn vbp vbn vbp vdd 0 stage_pair_odd
xtap_s_even lead_s_even tap_s_even vdd 0 tap_buffer_odd
xtap_f_even lead_f_even tap_f_even vdd 0 tap_buffer_odd
xcells_even lead_s_even s_even lead_f_even f_even vbn vbp vbn vbp vdd 0 stage_pair_even
xnext_even s_even next_s_even f_even next_f_even vbn vbp vbn vbp vdd 0 stage_pair_odd
xarbiter_even s_even f_even t_even vdd 0 arbiter_even

* encoder flip-flop inputs
xmp_load_odd load_odd t_odd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_load_odd load_odd t_odd 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xwire_odd t_odd 0 cparasitic c=2f
xmp_load_even load_even t_even vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_load_even load_even t_even 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xwire_even t_even 0 cparasitic c=2f

.control
save lead_s_odd s_odd f_odd t_odd xarbiter_odd.grant_f xarbiter_odd.q_s xarbiter_odd.q_f
save lead_s_even s_even f_even t_even xarbiter_even.grant_f xarbiter_even.q_s xarbiter_even.q_f

* search state lives in the first plot, which later plots can still see
let half = @vdd[dc]/2
let settled = 0.9*@vdd[dc]
let failures = 0
let n = 0
let i_old = 120e-6
let i_new = 200e-6
let error_old = 0
let error_new = 0
let i_next = 0
let islow_found = 0
let lo_odd = 0
let hi_odd = 0
let lo_even = 0
let hi_even = 0
let centre_odd = 0
let centre_even = 0
let cell_delay = 0
let offset = 0
let offset_even = 0
let resolve_odd = 0
let resolve_even = 0
let mid_odd = 0
let mid_even = 0
let lead_odd = 0
let lead_even = 0
let spread_odd = 0
let spread_even = 0

* slow current for 62.5 ps per cell, mean of both edges
* secant steps in 1/islow, since a starved cell's delay is close to linear in it
alterparam islow = $&i_old
reset
tran 10p 0.6n
meas tran delay_fall trig v(lead_s_odd) val=$&half rise=1 targ v(s_odd) val=$&half fall=1 > /dev/null
meas tran delay_rise trig v(lead_s_even) val=$&half fall=1 targ v(s_even) val=$&half rise=1 > /dev/null
let error_old = (delay_fall + delay_rise)/2 - 62.5e-12
while n < 2
  alterparam islow = $&i_new
  reset
  tran 10p 0.6n
  meas tran delay_fall trig v(lead_s_odd) val=$&half rise=1 targ v(s_odd) val=$&half fall=1 > /dev/null
  meas tran delay_rise trig v(lead_s_even) val=$&half fall=1 targ v(s_even) val=$&half rise=1 > /dev/null
  let error_new = (delay_fall + delay_rise)/2 - 62.5e-12
  if abs(error_new - error_old) gt 1e-14
    let i_next = 1/(1/i_new - error_new*(1/i_new - 1/i_old)/(error_new - error_old))
  else
    let i_next = i_new
  end
  if i_next lt 30e-6
    let i_next = 30e-6
  end
  if i_next gt 1e-3
    let i_next = 1e-3
  end
  let i_old = i_new
  let error_old = error_new
  let i_new = i_next
  let n = n + 1
end
let islow_found = i_new
alterparam islow = $&islow_found

* a current held at a clamp leaves the cells off 62.5 ps, and the offset is not taken there
if islow_found le 30e-6 | islow_found ge 1e-3
  let failures = failures + 1
  echo "arbiter bias search ends at a bound"
end

* bisection on the launch skew, 24 ps / 2^7 = 0.19 ps
* the fast cells carry no line load, so the bracket is centred where both nodes arrive together
reset
tran 10p 0.6n
meas tran delay_fall trig v(lead_s_odd) val=$&half rise=1 targ v(s_odd) val=$&half fall=1 > /dev/null
meas tran delay_rise trig v(lead_s_even) val=$&half fall=1 targ v(s_even) val=$&half rise=1 > /dev/null
let cell_delay = (delay_fall + delay_rise)/2*1e12
meas tran lead_s_odd_edge when v(s_odd)=$&half fall=1 > /dev/null
meas tran lead_f_odd_edge when v(f_odd)=$&half fall=1 > /dev/null
meas tran lead_s_even_edge when v(s_even)=$&half rise=1 > /dev/null
meas tran lead_f_even_edge when v(f_even)=$&half rise=1 > /dev/null
let centre_odd = lead_s_odd_edge - lead_f_odd_edge
let centre_even = lead_s_even_edge - lead_f_even_edge
let lo_odd = centre_odd - 12e-12
let hi_odd = centre_odd + 12e-12
let lo_even = centre_even - 12e-12
let hi_even = centre_even + 12e-12

* the nands are read in place of the grants, since their sign is set long before a close call resolves;
* a grant that disagrees with a settled nand pair counts as a failure
let n = 0
while n < 7
  let mid_odd = (lo_odd + hi_odd)/2
  let mid_even = (lo_even + hi_even)/2
  alterparam skew_odd = $&mid_odd
  alterparam skew_even = $&mid_even
  reset
  tran 5p 0.7n
  meas tran nand_s_odd find v(xarbiter_odd.q_s) at=0.65n > /dev/null
  meas tran nand_f_odd find v(xarbiter_odd.q_f) at=0.65n > /dev/null
  meas tran nand_s_even find v(xarbiter_even.q_s) at=0.65n > /dev/null
  meas tran nand_f_even find v(xarbiter_even.q_f) at=0.65n > /dev/null
  meas tran grant_s_odd find v(t_odd) at=0.65n > /dev/null
  meas tran grant_f_odd find v(xarbiter_odd.grant_f) at=0.65n > /dev/null
  meas tran grant_s_even find v(t_even) at=0.65n > /dev/null
  meas tran grant_f_even find v(xarbiter_even.grant_f) at=0.65n > /dev/null
  let lead_odd = nand_f_odd - nand_s_odd
  let lead_even = nand_f_even - nand_s_even
  let spread_odd = grant_s_odd - grant_f_odd
  let spread_even = grant_s_even - grant_f_even
  if abs(lead_odd) gt settled & lead_odd*spread_odd lt half*half
    let failures = failures + 1
    echo "odd arbiter grant disagrees with its mutex"
  end
  if abs(lead_even) gt settled & lead_even*spread_even lt half*half
    let failures = failures + 1
    echo "even arbiter grant disagrees with its mutex"
  end
  if lead_odd gt 0
    let hi_odd = mid_odd
  else
    let lo_odd = mid_odd
  end
  if lead_even gt 0
    let hi_even = mid_even
  else
    let lo_even = mid_even
  end
  let n = n + 1
end

* the flip must lie inside the starting bracket
if hi_odd gt centre_odd + 11.9e-12 | lo_odd lt centre_odd - 11.9e-12
  let failures = failures + 1
  echo "odd arbiter does not flip inside the skew bracket"
end
if hi_even gt centre_even + 11.9e-12 | lo_even lt centre_even - 11.9e-12
  let failures = failures + 1
  echo "even arbiter does not flip inside the skew bracket"
end

* input skew at the flip, with no double grant while metastable and both grants gone after release
let mid_odd = (lo_odd + hi_odd)/2
let mid_even = (lo_even + hi_even)/2
alterparam skew_odd = $&mid_odd
alterparam skew_even = $&mid_even
reset
tran 5p 2n
meas tran arrive_s_odd when v(s_odd)=$&half fall=1 > /dev/null
meas tran arrive_f_odd when v(f_odd)=$&half fall=1 > /dev/null
meas tran arrive_s_even when v(s_even)=$&half rise=1 > /dev/null
meas tran arrive_f_even when v(f_even)=$&half rise=1 > /dev/null
meas tran rest_s_odd find v(t_odd) at=1.9n > /dev/null
meas tran rest_f_odd find v(xarbiter_odd.grant_f) at=1.9n > /dev/null
meas tran rest_s_even find v(t_even) at=1.9n > /dev/null
meas tran rest_f_even find v(xarbiter_even.grant_f) at=1.9n > /dev/null
let both_odd = vecmax(v(t_odd)*v(xarbiter_odd.grant_f))
let both_even = vecmax(v(t_even)*v(xarbiter_even.grant_f))
if rest_s_odd + rest_f_odd gt 0.1
  let failures = failures + 1
  echo "odd arbiter holds a grant after release"
end
if rest_s_even + rest_f_even gt 0.1
  let failures = failures + 1
  echo "even arbiter holds a grant after release"
end
if both_odd gt half*half
  let failures = failures + 1
  echo "odd arbiter grants both inputs"
end
if both_even gt half*half
  let failures = failures + 1
  echo "even arbiter grants both inputs"
end

let offset = (arrive_f_odd - arrive_s_odd)*1e12
let offset_even = (arrive_f_even - arrive_s_even)*1e12

* resolution time with START 1 ps past the flip, from the later node to the start grant,
* within the 0.95 ns before START falls
let mid_odd = mid_odd + 1e-12
let mid_even = mid_even + 1e-12
alterparam skew_odd = $&mid_odd
alterparam skew_even = $&mid_even
reset
tran 5p 1.1n
let grant_odd = -1
let grant_even = -1
meas tran late_s_odd when v(s_odd)=$&half fall=1 > /dev/null
meas tran late_f_odd when v(f_odd)=$&half fall=1 > /dev/null
meas tran late_s_even when v(s_even)=$&half rise=1 > /dev/null
meas tran late_f_even when v(f_even)=$&half rise=1 > /dev/null
meas tran grant_odd when v(t_odd)=$&half rise=1 > /dev/null
meas tran grant_even when v(t_even)=$&half rise=1 > /dev/null

* a grant that has not come before the inputs start to fall counts from the end of the run
if grant_odd lt 0
  let grant_odd = 1.1e-9
  echo "odd arbiter unresolved 1 ps past its flip"
end
if grant_even lt 0
  let grant_even = 1.1e-9
  echo "even arbiter unresolved 1 ps past its flip"
end
let resolve_odd = (grant_odd - late_s_odd)*1e12
if late_f_odd gt late_s_odd
  let resolve_odd = (grant_odd - late_f_odd)*1e12
end
let resolve_even = (grant_even - late_s_even)*1e12
if late_f_even gt late_s_even
  let resolve_even = (grant_even - late_f_even)*1e12
end

let islow_ua = islow_found*1e6
echo "islow_ua = $&islow_ua"
echo "cell_delay_ps = $&cell_delay"
if failures = 0
  echo "offset_ps = $&offset"
  echo "offset_even_ps = $&offset_even"
  echo "resolve_odd_ps = $&resolve_odd"
  echo "resolve_even_ps = $&resolve_even"
else
  echo "arbiter check failed: $&failures of the faults above, so no offset is taken"
end
.endc

.end
