model bench: one run of the stage array at a given VCTRL, every line node written out

.param vctrl=0.6 launch=2.9n stop_time=5.15n
.csparam stop_time={stop_time}

* A 1 Tohm shunt on every node lets source stepping finish where the schematic array's operating
* point at slow_cold and 1.052 V otherwise failed in every gmin and source step, with gear or more
* iterations too, and it cleared a singular matrix warning at vbn_s in a run of the drawn core.
.option rshunt=1e12

vvdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* bias, IBIAS from a source with 5 Mohm and 0.5 pF
vbias_supply bias_supply 0 {vdd}
iibias bias_supply ibias 20u
rbias_source bias_supply ibias 5meg
cbias_source bias_supply ibias 0.5p
vvctrl vctrl 0 {vctrl}
xbias vctrl ibias vpark vbn_cp vbn_r vbp_r vbn_s vbp_s vbn_f vbp_f vdd 0 mirror_bias

* clock, START and STOP, 50 ps edges behind 50 ohm and 20 fF
* START and STOP are launched together after the replica's second edge has reached fb, so that
* the lines' kick on the bias buses stays out of the replica delay
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p 450p 1n)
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
save v(ref) v(fb) v(xarray.s1) v(xarray.s2) v(xarray.s3) v(xarray.s4) v(xarray.s5) v(xarray.s6) v(xarray.s7) v(xarray.s8) v(xarray.s9) v(xarray.s10) v(xarray.s11) v(xarray.s12) v(xarray.s13) v(xarray.s14) v(xarray.s15) v(xarray.s16) v(xarray.s17) v(xarray.s18) v(xarray.s19) v(xarray.s20) v(xarray.s21) v(xarray.s22) v(xarray.s23) v(xarray.s24) v(xarray.s25) v(xarray.s26) v(xarray.s27) v(xarray.s28) v(xarray.s29) v(xarray.s30) v(xarray.s31) v(xarray.s32) v(xarray.f1) v(xarray.f2) v(xarray.f3) v(xarray.f4) v(xarray.f5) v(xarray.f6) v(xarray.f7) v(xarray.f8) v(xarray.f9) v(xarray.f10) v(xarray.f11) v(xarray.f12) v(xarray.f13) v(xarray.f14) v(xarray.f15) v(xarray.f16) v(xarray.f17) v(xarray.f18) v(xarray.f19) v(xarray.f20) v(xarray.f21) v(xarray.f22) v(xarray.f23) v(xarray.f24) v(xarray.f25) v(xarray.f26) v(xarray.f27) v(xarray.f28) v(xarray.f29) v(xarray.f30) v(xarray.f31) v(xarray.f32)
tran 10p $&stop_time
wrdata array.txt v(ref) v(fb) v(xarray.s1) v(xarray.s2) v(xarray.s3) v(xarray.s4) v(xarray.s5) v(xarray.s6) v(xarray.s7) v(xarray.s8) v(xarray.s9) v(xarray.s10) v(xarray.s11) v(xarray.s12) v(xarray.s13) v(xarray.s14) v(xarray.s15) v(xarray.s16) v(xarray.s17) v(xarray.s18) v(xarray.s19) v(xarray.s20) v(xarray.s21) v(xarray.s22) v(xarray.s23) v(xarray.s24) v(xarray.s25) v(xarray.s26) v(xarray.s27) v(xarray.s28) v(xarray.s29) v(xarray.s30) v(xarray.s31) v(xarray.s32) v(xarray.f1) v(xarray.f2) v(xarray.f3) v(xarray.f4) v(xarray.f5) v(xarray.f6) v(xarray.f7) v(xarray.f8) v(xarray.f9) v(xarray.f10) v(xarray.f11) v(xarray.f12) v(xarray.f13) v(xarray.f14) v(xarray.f15) v(xarray.f16) v(xarray.f17) v(xarray.f18) v(xarray.f19) v(xarray.f20) v(xarray.f21) v(xarray.f22) v(xarray.f23) v(xarray.f24) v(xarray.f25) v(xarray.f26) v(xarray.f27) v(xarray.f28) v(xarray.f29) v(xarray.f30) v(xarray.f31) v(xarray.f32)
.endc
.end
