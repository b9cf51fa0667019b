* anktick, 5-bit Vernier fine time-to-digital converter

.subckt anktick vdd vss ibias clk en start stop done t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 

* line pair, arbiters, replica and end detect
xarray start stop clk ref fb done t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 
+ vbn_r vbp_r vbn_s vbp_s vbn_f vbp_f vdd vss vernier_array

* delay-locked loop
xcontrol en ref vctrl vpark vbn_cp rst_n vdd vss dll_control
xpfd ref fb rst_n up dn vdd vss pfd
xpump up dn vctrl vbn_cp vdd vss charge_pump
xfilter vctrl vss loop_filter

* tracking bias
xbias vctrl ibias vpark vbn_cp vbn_r vbp_r vbn_s vbp_s vbn_f vbp_f vdd vss mirror_bias

.ends
