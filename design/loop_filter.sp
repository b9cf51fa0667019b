* loop capacitor

.subckt loop_filter vctrl vss
* 2.4 pF puts the loop gain at lock near 0.12 at typical and 0.25 at fast_cold
xc vctrl vss cap_cmim w=40u l=40u
.ends
