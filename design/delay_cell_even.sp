* delay cell of an even node: the hit edge rises, the reset edge falls

.subckt delay_cell_even in out vbn vbp vdd vss

* starving pair, in the odd cell's fingers
* 30 p fingers at half an n finger's current hold the rise near the odd cell's fall at ss
xmn_starve nmid vbn vss vss sg13_lv_nmos w=56u l=0.18u ng=14 ad=10.64p as=11.84p pd=61.32u ps=69.92u
xmp_starve pmid vbp vdd vdd sg13_lv_pmos w=120u l=0.18u ng=30 ad=22.8p as=24p pd=131.4u ps=140u

* hit switch
xmp_switch out in pmid vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* reset switch
xmn_switch out in nmid vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u

.ends
