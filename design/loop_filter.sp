* loop capacitor

.subckt loop_filter vctrl vss
* 3.6 pF: the pump's first 100 ps carry about three times its settled current, and
* with 1.95 pF the fast cold corner overshot lock by 4 ps
xc vctrl vss cap_cmim w=49u l=49u
.ends
