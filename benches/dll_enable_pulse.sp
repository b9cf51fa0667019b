* dll relock: lock, en pulsed low, lock again
.include dll_loop.sp

* bias current, ramped with the supply
* the capacitor across the source couples the supply ramp into ibias and speeds the park
ibias vdd ibias dc 20u pwl(0 0 1n 20u)
ribias vdd ibias 5meg
cibias vdd ibias 0.5p

.param en_fall=140n en_low=3n

* en low from en_fall
* en returns high just after the first feedback edge past the low time, the phase at which a
* release taken straight from en would pair the wrong edges, as at the first release. The arm
* fills in 125 ps of low feedback, so the pulse is at most about one period over en_low.
vhold hold 0 pwl(0 1 {en_fall} 1 {en_fall + 50p} 0)
barm_again 0 arm_again i = (time > {en_fall + en_low}) * (v(fb) < {vdd/2}) * (v(arm_again) < 1) * 4m
carm_again arm_again 0 1p
rarm_again arm_again 0 1g
bset_again 0 set_again i = (v(arm_again) > 0.5) * (v(fb) > {vdd/2}) * (v(set_again) < {vdd}) * 24m
cset_again set_again 0 1p
rset_again set_again 0 1g
ben en_src 0 v = min(v(set), {vdd}) * max(v(hold), min(v(set_again)/{vdd}, 1))

xpump up dn vctrl vbn_cp vdd_pump 0 charge_pump

.control
save v(ref) v(fb) v(vctrl) v(release) v(en)
tran 5p 300n uic
set wr_singlescale
set wr_vecnames
wrdata relock_wave.txt v(ref) v(fb) v(vctrl) v(release) v(en)
.endc

.end
