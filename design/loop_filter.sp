* loop capacitor

.subckt loop_filter vctrl vss
* 3.6 pF holds the loop gain at lock under 0.2 at fast_cold, where it is largest, because the
* replica's p bus lags vctrl by more than 0.4 ns
xc vctrl vss cap_cmim w=49u l=49u
.ends
