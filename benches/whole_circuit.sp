* whole circuit from a supply ramp, shared by the convert benches

.include ../design/input_buffer.sp
.include ../design/vernier_stage_odd.sp
.include ../design/vernier_stage_even.sp
.include ../design/vernier_array.sp
.include ../design/anktick.sp

.param lsb=15.625p

* the lock wait covers the slowest recorded lock, 79 cycles from a release near 12.6 ns,
* with 4 ns to spare
.param first={en_time + lock_wait}

* supply and bias from 0 V, enable low
* first carried on a node, so that .control reads the same value
vfirst first_time 0 {first*1e9}
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vbias_supply bias_supply 0 pwl(0 0 {ramp} {vdd})
iibias bias_supply ibias pwl(0 0 {ramp} 20u)
rbias_source bias_supply ibias 5meg
cbias_source bias_supply ibias 0.5p

* clock and enable, 50 ps edges behind 50 ohm and 20 fF
* the clock is a behavioural source, because a pulse source sets four breakpoints a period and
* each one cuts the 5 ps step to 0.5 ps
.func clock_phase(t) {t - 0.5n - 1n*floor((t - 0.5n)/1n)}
bclk clk_source 0 v = {vdd} * (time >= 0.5n)
+ * max(0, min(1, min(clock_phase(time)/50p, (550p - clock_phase(time))/50p)))
rclk clk_source clk 50
cclk clk 0 20f
ven en_source 0 pwl(0 0 {en_time} 0 {en_time + 50p} {vdd})
ren en_source en 50
cen en 0 20f

rstart start_source start 50
cstart start 0 20f
rstop stop_source stop 50
cstop stop 0 20f

xdut vdd 0 ibias clk en start stop done t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 anktick

* encoder input register on done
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

.option klu

.save v(first_time) v(vdd) v(en) v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(xdut.rst_n) i(vvdd)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16)
+ v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32)
+ v(start) v(done)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)
+ v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32)
