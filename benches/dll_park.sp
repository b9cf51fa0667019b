* dll park from power-up: ibias from a plain current source, en low until en_time
.include dll_loop.sp

* en_time past the run holds en low throughout
.param en_time=1

* bias current, ramped with the supply, with no capacitor across the source
ibias vdd ibias dc 20u pwl(0 0 1n 20u)
ribias vdd ibias 5meg

ven en_src 0 pwl(0 0 {en_time} 0 {en_time + 50p} {vdd})
xpump up dn vctrl vbn_cp vdd_pump 0 charge_pump

.control
save v(ref) v(fb) v(vctrl) v(release) v(en)
tran 5p 240n uic
set wr_singlescale
set wr_vecnames
wrdata park_wave.txt v(ref) v(fb) v(vctrl) v(release) v(en)
.endc

.end
