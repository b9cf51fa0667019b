* delay cell of an even node: the hit edge rises, the reset edge falls

.subckt delay_cell_even in out vbn vbp vdd vss

* starving pair, the fingers of the odd cell
* 40 p fingers at half an n finger's current match the rise to the odd cell's fall at ss
xmn_starve nmid vbn vss vss sg13_lv_nmos w=56u l=0.18u ng=14 ad=10.64p as=11.84p pd=61.32u ps=69.92u
xmp_starve pmid vbp vdd vdd sg13_lv_pmos w=160u l=0.18u ng=40 ad=30.4p as=31.6p pd=175.2u ps=183.8u

* hit switch
xmp_switch out in pmid vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* reset switch
xmn_switch out in nmid vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u

.ends
