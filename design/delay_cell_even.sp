* delay cell of an even node: the hit edge rises, the reset edge falls

.subckt delay_cell_even in out vbn vbp vdd vss

* starving pair, as in the odd cell
xmn_starve nmid vbn vss vss sg13_lv_nmos w=80u l=0.18u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u
xmp_starve pmid vbp vdd vdd sg13_lv_pmos w=96u l=0.18u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u

* hit switch
xmp_switch out in pmid vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* reset switch
xmn_switch out in nmid vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u

.ends
