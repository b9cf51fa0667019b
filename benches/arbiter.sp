arbiter offset, odd and even arbiters each driven by a stage pair on the slow bias
.include ../design/input_buffer.sp

.param islow=113u skew_odd=0 skew_even=0 width=0.8n

vdd vdd 0 {vdd}

* slow bias references, copies of the starving devices
ibias_n vdd vbn {islow}
xmd_n1 vbn vbn 0 0 sg13_lv_nmos w=3u l=0.25u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmd_n2 vbn vbn 0 0 sg13_lv_nmos w=3u l=0.25u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmd_n3 vbn vbn 0 0 sg13_lv_nmos w=3u l=0.25u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmd_n4 vbn vbn 0 0 sg13_lv_nmos w=3u l=0.25u ad=1.02p as=1.02p pd=6.68u ps=6.68u
ibias_p vbp 0 {islow}
xmd_p1 vbp vbp vdd vdd sg13_lv_pmos w=6u l=0.25u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmd_p2 vbp vbp vdd vdd sg13_lv_pmos w=6u l=0.25u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmd_p3 vbp vbp vdd vdd sg13_lv_pmos w=6u l=0.25u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmd_p4 vbp vbp vdd vdd sg13_lv_pmos w=6u l=0.25u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* odd arbiter, falling launch edges so its nodes fall
* a lead pair with tap loads shapes the edges as in the line
vstart_odd start_src_odd 0 pulse({vdd} 0 100p 50p 50p {width} 10n)
rstart_odd start_src_odd start_pad_odd 50
cstart_odd start_pad_odd 0 20f
vstop_odd stop_src_odd 0 pulse({vdd} 0 {100p+skew_odd} 50p 50p {width} 10n)
rstop_odd stop_src_odd stop_pad_odd 50
cstop_odd stop_pad_odd 0 20f
xbuf_start_odd start_pad_odd start_odd vdd 0 input_buffer
xbuf_stop_odd stop_pad_odd stop_odd vdd 0 input_buffer
xlead_odd start_odd lead_s_odd stop_odd lead_f_odd vbn vbp vbn vbp vdd 0 stage_pair
xmp_tap_s_odd tap_s_odd lead_s_odd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_tap_s_odd tap_s_odd lead_s_odd 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_tap_f_odd tap_f_odd lead_f_odd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_tap_f_odd tap_f_odd lead_f_odd 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcells_odd lead_s_odd s_odd lead_f_odd f_odd vbn vbp vbn vbp vdd 0 stage_pair
xnext_odd s_odd next_s_odd f_odd next_f_odd vbn vbp vbn vbp vdd 0 stage_pair
xarbiter_odd s_odd f_odd t_odd vdd 0 arbiter_odd

* even arbiter, rising launch edges so its nodes rise
vstart_even start_src_even 0 pulse(0 {vdd} 100p 50p 50p {width} 10n)
rstart_even start_src_even start_pad_even 50
cstart_even start_pad_even 0 20f
vstop_even stop_src_even 0 pulse(0 {vdd} {100p+skew_even} 50p 50p {width} 10n)
rstop_even stop_src_even stop_pad_even 50
cstop_even stop_pad_even 0 20f
xbuf_start_even start_pad_even start_even vdd 0 input_buffer
xbuf_stop_even stop_pad_even stop_even vdd 0 input_buffer
xlead_even start_even lead_s_even stop_even lead_f_even vbn vbp vbn vbp vdd 0 stage_pair
xmp_tap_s_even tap_s_even lead_s_even vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_tap_s_even tap_s_even lead_s_even 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_tap_f_even tap_f_even lead_f_even vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_tap_f_even tap_f_even lead_f_even 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcells_even lead_s_even s_even lead_f_even f_even vbn vbp vbn vbp vdd 0 stage_pair
xnext_even s_even next_s_even f_even next_f_even vbn vbp vbn vbp vdd 0 stage_pair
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
let failures = 0
let n = 0
let ilo = 30e-6
let ihi = 1e-3
let imid = 0
let islow_found = 0
let lo_odd = -50e-12
let hi_odd = 50e-12
let lo_even = -50e-12
let hi_even = 50e-12
let mid_odd = 0
let mid_even = 0

* slow current for 62.5 ps per cell, mean of both edges
while n < 8
  let imid = sqrt(ilo*ihi)
  alterparam islow = $&imid
  reset
  tran 10p 0.6n
  meas tran delay_fall trig v(lead_s_odd) val=$&half rise=1 targ v(s_odd) val=$&half fall=1 > /dev/null
  meas tran delay_rise trig v(lead_s_even) val=$&half fall=1 targ v(s_even) val=$&half rise=1 > /dev/null
  if (delay_fall + delay_rise)/2 > 62.5e-12
    let ilo = imid
  else
    let ihi = imid
  end
  let n = n + 1
end
let islow_found = sqrt(ilo*ihi)
alterparam islow = $&islow_found

* the bracket ends must give opposite grants
* a grant is read against the other grant, so a decision still resolving counts for its winner
alterparam skew_odd = $&lo_odd
alterparam skew_even = $&lo_even
reset
tran 5p 1n
meas tran grant_s_odd find v(t_odd) at=0.9n > /dev/null
meas tran grant_f_odd find v(xarbiter_odd.grant_f) at=0.9n > /dev/null
let lead_odd = grant_s_odd - grant_f_odd
meas tran grant_s_even find v(t_even) at=0.9n > /dev/null
meas tran grant_f_even find v(xarbiter_even.grant_f) at=0.9n > /dev/null
let lead_even = grant_s_even - grant_f_even
if lead_odd > -half
  let failures = failures + 1
  echo "odd arbiter grants start at the low bracket end"
end
if lead_even > -half
  let failures = failures + 1
  echo "even arbiter grants start at the low bracket end"
end
alterparam skew_odd = $&hi_odd
alterparam skew_even = $&hi_even
reset
tran 5p 1n
meas tran grant_s_odd find v(t_odd) at=0.9n > /dev/null
meas tran grant_f_odd find v(xarbiter_odd.grant_f) at=0.9n > /dev/null
let lead_odd = grant_s_odd - grant_f_odd
meas tran grant_s_even find v(t_even) at=0.9n > /dev/null
meas tran grant_f_even find v(xarbiter_even.grant_f) at=0.9n > /dev/null
let lead_even = grant_s_even - grant_f_even
if lead_odd < half
  let failures = failures + 1
  echo "odd arbiter refuses start at the high bracket end"
end
if lead_even < half
  let failures = failures + 1
  echo "even arbiter refuses start at the high bracket end"
end

* bisection on the launch skew, 100 ps / 2^11 below 0.05 ps
* the nands are read in place of the grants, since their sign is set long before a close call resolves
let n = 0
while n < 11
  let mid_odd = (lo_odd + hi_odd)/2
  let mid_even = (lo_even + hi_even)/2
  alterparam skew_odd = $&mid_odd
  alterparam skew_even = $&mid_even
  reset
  tran 5p 1n
  meas tran nand_s_odd find v(xarbiter_odd.q_s) at=0.9n > /dev/null
  meas tran nand_f_odd find v(xarbiter_odd.q_f) at=0.9n > /dev/null
  meas tran nand_s_even find v(xarbiter_even.q_s) at=0.9n > /dev/null
  meas tran nand_f_even find v(xarbiter_even.q_f) at=0.9n > /dev/null
  if nand_f_odd > nand_s_odd
    let hi_odd = mid_odd
  else
    let lo_odd = mid_odd
  end
  if nand_f_even > nand_s_even
    let hi_even = mid_even
  else
    let lo_even = mid_even
  end
  let n = n + 1
end

* input skew at the flip, with no double grant while metastable and both grants gone after release
let mid_odd = (lo_odd + hi_odd)/2
let mid_even = (lo_even + hi_even)/2
alterparam skew_odd = $&mid_odd
alterparam skew_even = $&mid_even
alterparam width = 3n
reset
tran 5p 5n
meas tran arrive_s_odd when v(s_odd)=$&half fall=1 > /dev/null
meas tran arrive_f_odd when v(f_odd)=$&half fall=1 > /dev/null
meas tran arrive_s_even when v(s_even)=$&half rise=1 > /dev/null
meas tran arrive_f_even when v(f_even)=$&half rise=1 > /dev/null
meas tran rest_s_odd find v(t_odd) at=4.9n > /dev/null
meas tran rest_f_odd find v(xarbiter_odd.grant_f) at=4.9n > /dev/null
meas tran rest_s_even find v(t_even) at=4.9n > /dev/null
meas tran rest_f_even find v(xarbiter_even.grant_f) at=4.9n > /dev/null
let both_odd = vecmax(v(t_odd)*v(xarbiter_odd.grant_f))
let both_even = vecmax(v(t_even)*v(xarbiter_even.grant_f))
if rest_s_odd + rest_f_odd > 0.1
  let failures = failures + 1
  echo "odd arbiter holds a grant after release"
end
if rest_s_even + rest_f_even > 0.1
  let failures = failures + 1
  echo "even arbiter holds a grant after release"
end
if both_odd > half*half
  let failures = failures + 1
  echo "odd arbiter grants both inputs"
end
if both_even > half*half
  let failures = failures + 1
  echo "even arbiter grants both inputs"
end

let islow_ua = islow_found*1e6
let offset = (arrive_f_odd - arrive_s_odd)*1e12
let offset_even = (arrive_f_even - arrive_s_even)*1e12
echo "islow_ua = $&islow_ua"
if failures = 0
  echo "offset_ps = $&offset"
  echo "offset_even_ps = $&offset_even"
else
  echo "arbiter check failed: $&failures wrong or double grants, or grants held after release"
end
.endc

.end
