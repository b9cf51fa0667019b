anktick convert: lock, then eight stops at 100 MS/s, two past full scale and eight at 250 MS/s
.include ../design/input_buffer.sp
.include ../design/vernier_stage_odd.sp
.include ../design/vernier_stage_even.sp
.include ../design/vernier_array.sp
.include ../design/anktick.sp

.param lsb=15.625p
.param en_time=10n lock_wait=130n
.param first={en_time + lock_wait}
.param fast_first={first + 100n}

* supply and bias
* first carried on a node, so that .control reads the same value
vfirst first_time 0 {first*1e9}
vvdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
iibias bias_supply ibias 20u
rbias_source bias_supply ibias 5meg
cbias_source bias_supply ibias 0.5p

* clock and enable, 50 ps edges behind 50 ohm and 20 fF
* en rises on the falling clk edge that launches a reference edge, the phase at which a
* release taken straight from en would pair the wrong edges
vclk clk_source 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
rclk clk_source clk 50
cclk clk 0 20f
ven en_source 0 pwl(0 0 {en_time} 0 {en_time + 50p} {vdd})
ren en_source en 50
cen en 0 20f

* conversions: slot j of 10 ns at 100 MS/s from first, 4 ns pulses;
* slot j of 4 ns at 250 MS/s from fast_first, 3 ns pulses
* start: one pulse per conversion, stacked in series
vstart0 start_0 0 pulse(0 {vdd} {first + 0n} 50p 50p {3.95n} 1)
vstart1 start_1 start_0 pulse(0 {vdd} {first + 10n} 50p 50p {3.95n} 1)
vstart2 start_2 start_1 pulse(0 {vdd} {first + 20n} 50p 50p {3.95n} 1)
vstart3 start_3 start_2 pulse(0 {vdd} {first + 30n} 50p 50p {3.95n} 1)
vstart4 start_4 start_3 pulse(0 {vdd} {first + 40n} 50p 50p {3.95n} 1)
vstart5 start_5 start_4 pulse(0 {vdd} {first + 50n} 50p 50p {3.95n} 1)
vstart6 start_6 start_5 pulse(0 {vdd} {first + 60n} 50p 50p {3.95n} 1)
vstart7 start_7 start_6 pulse(0 {vdd} {first + 70n} 50p 50p {3.95n} 1)
vstart8 start_8 start_7 pulse(0 {vdd} {first + 80n} 50p 50p {3.95n} 1)
vstart9 start_9 start_8 pulse(0 {vdd} {first + 90n} 50p 50p {3.95n} 1)
vstart10 start_10 start_9 pulse(0 {vdd} {fast_first + 0n} 50p 50p {2.95n} 1)
vstart11 start_11 start_10 pulse(0 {vdd} {fast_first + 4n} 50p 50p {2.95n} 1)
vstart12 start_12 start_11 pulse(0 {vdd} {fast_first + 8n} 50p 50p {2.95n} 1)
vstart13 start_13 start_12 pulse(0 {vdd} {fast_first + 12n} 50p 50p {2.95n} 1)
vstart14 start_14 start_13 pulse(0 {vdd} {fast_first + 16n} 50p 50p {2.95n} 1)
vstart15 start_15 start_14 pulse(0 {vdd} {fast_first + 20n} 50p 50p {2.95n} 1)
vstart16 start_16 start_15 pulse(0 {vdd} {fast_first + 24n} 50p 50p {2.95n} 1)
vstart17 start_source start_16 pulse(0 {vdd} {fast_first + 28n} 50p 50p {2.95n} 1)
rstart start_source start 50
cstart start 0 20f

* stop: one pulse per conversion, stacked in series
vstop0 stop_0 0 pulse(0 {vdd} {first + 0n + 2.5*lsb} 50p 50p {3.95n} 1)
vstop1 stop_1 stop_0 pulse(0 {vdd} {first + 10n + 6.5*lsb} 50p 50p {3.95n} 1)
vstop2 stop_2 stop_1 pulse(0 {vdd} {first + 20n + 10.5*lsb} 50p 50p {3.95n} 1)
vstop3 stop_3 stop_2 pulse(0 {vdd} {first + 30n + 14.5*lsb} 50p 50p {3.95n} 1)
vstop4 stop_4 stop_3 pulse(0 {vdd} {first + 40n + 18.5*lsb} 50p 50p {3.95n} 1)
vstop5 stop_5 stop_4 pulse(0 {vdd} {first + 50n + 22.5*lsb} 50p 50p {3.95n} 1)
vstop6 stop_6 stop_5 pulse(0 {vdd} {first + 60n + 26.5*lsb} 50p 50p {3.95n} 1)
vstop7 stop_7 stop_6 pulse(0 {vdd} {first + 70n + 29.5*lsb} 50p 50p {3.95n} 1)
vstop8 stop_8 stop_7 pulse(0 {vdd} {first + 80n + 31.5*lsb} 50p 50p {3.95n} 1)
vstop9 stop_9 stop_8 pulse(0 {vdd} {first + 90n + 33.5*lsb} 50p 50p {3.95n} 1)
vstop10 stop_10 stop_9 pulse(0 {vdd} {fast_first + 0n + 2.5*lsb} 50p 50p {2.95n} 1)
vstop11 stop_11 stop_10 pulse(0 {vdd} {fast_first + 4n + 6.5*lsb} 50p 50p {2.95n} 1)
vstop12 stop_12 stop_11 pulse(0 {vdd} {fast_first + 8n + 10.5*lsb} 50p 50p {2.95n} 1)
vstop13 stop_13 stop_12 pulse(0 {vdd} {fast_first + 12n + 14.5*lsb} 50p 50p {2.95n} 1)
vstop14 stop_14 stop_13 pulse(0 {vdd} {fast_first + 16n + 18.5*lsb} 50p 50p {2.95n} 1)
vstop15 stop_15 stop_14 pulse(0 {vdd} {fast_first + 20n + 22.5*lsb} 50p 50p {2.95n} 1)
vstop16 stop_16 stop_15 pulse(0 {vdd} {fast_first + 24n + 26.5*lsb} 50p 50p {2.95n} 1)
vstop17 stop_source stop_16 pulse(0 {vdd} {fast_first + 28n + 29.5*lsb} 50p 50p {2.95n} 1)
rstop stop_source stop 50
cstop stop 0 20f

* the whole circuit
xdut vdd 0 ibias clk en start stop done t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 anktick

* encoder input register on DONE

xq1 t1 done vdd q1 vdd 0 flip_flop
xq2 t2 done vdd q2 vdd 0 flip_flop
xq3 t3 done vdd q3 vdd 0 flip_flop
xq4 t4 done vdd q4 vdd 0 flip_flop
xq5 t5 done vdd q5 vdd 0 flip_flop
xq6 t6 done vdd q6 vdd 0 flip_flop
xq7 t7 done vdd q7 vdd 0 flip_flop
xq8 t8 done vdd q8 vdd 0 flip_flop
xq9 t9 done vdd q9 vdd 0 flip_flop
xq10 t10 done vdd q10 vdd 0 flip_flop
xq11 t11 done vdd q11 vdd 0 flip_flop
xq12 t12 done vdd q12 vdd 0 flip_flop
xq13 t13 done vdd q13 vdd 0 flip_flop
xq14 t14 done vdd q14 vdd 0 flip_flop
xq15 t15 done vdd q15 vdd 0 flip_flop
xq16 t16 done vdd q16 vdd 0 flip_flop
xq17 t17 done vdd q17 vdd 0 flip_flop
xq18 t18 done vdd q18 vdd 0 flip_flop
xq19 t19 done vdd q19 vdd 0 flip_flop
xq20 t20 done vdd q20 vdd 0 flip_flop
xq21 t21 done vdd q21 vdd 0 flip_flop
xq22 t22 done vdd q22 vdd 0 flip_flop
xq23 t23 done vdd q23 vdd 0 flip_flop
xq24 t24 done vdd q24 vdd 0 flip_flop
xq25 t25 done vdd q25 vdd 0 flip_flop
xq26 t26 done vdd q26 vdd 0 flip_flop
xq27 t27 done vdd q27 vdd 0 flip_flop
xq28 t28 done vdd q28 vdd 0 flip_flop
xq29 t29 done vdd q29 vdd 0 flip_flop
xq30 t30 done vdd q30 vdd 0 flip_flop
xq31 t31 done vdd q31 vdd 0 flip_flop
xq32 t32 done vdd q32 vdd 0 flip_flop
xdone_wire done 0 cparasitic c=10f

.save v(first_time) v(vdd) v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(xdut.rst_n) v(done) i(vvdd)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16)
+ v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32)

.control
tran 5p 274n

* lock record for the product script
set wr_singlescale
set wr_vecnames
wrdata convert_wave.txt v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(xdut.rst_n)

* registered codes, read just before the next conversion
let vhalf = v(vdd)[0] / 2
let first = v(first_time)[0] * 1e-9
compose stops values 2.5 6.5 10.5 14.5 18.5 22.5 26.5 29.5 31.5 33.5 2.5 6.5 10.5 14.5 18.5 22.5 26.5 29.5
compose offsets values 0 10n 20n 30n 40n 50n 60n 70n 80n 90n 100n 104n 108n 112n 116n 120n 124n 128n
let j = 0
while j < length(stops)
  let ts = first + offsets[j] + 3.9n
  let stop = stops[j]
  if j < 8
    set line = ( conversion $&stop )
  else
    if j < 10
      set line = ( overrange $&stop )
    else
      set line = ( fast $&stop )
    end
  end
  let k = 1
  while k <= 32
    meas tran bit find v(q$&k) at=$&ts
    if bit > vhalf
      set line = ( $line 1 )
    else
      set line = ( $line 0 )
    end
    let k = k + 1
  end
  echo $line
  let j = j + 1
end

* supply power over the 100 MS/s conversions
let supply_power = -v(vdd) * i(vvdd)
let power_from = first
let power_to = first + 80n
meas tran power_w avg supply_power from=$&power_from to=$&power_to
let power_mw = power_w * 1e3
echo "power_mw = $&power_mw"
.endc
.end
