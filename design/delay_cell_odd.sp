* delay cell of an odd node: the hit edge falls, the reset edge rises

.subckt delay_cell_odd in out vbn vbp vdd vss

* starving pair
* 4 um fingers at 0.18 um, each one unit of the mirror's references; a p finger carries half
* an n finger's current, so the p bus stays above 0.3 V at the ss lock with 25% to spare
* the p pair passes only the reset; below 24 fingers the replica's low phase closes at ss
xmn_starve nmid vbn vss vss sg13_lv_nmos w=48u l=0.18u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
xmp_starve pmid vbp vdd vdd sg13_lv_pmos w=96u l=0.18u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u

* hit switch
xmn_switch out in nmid vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u

* reset switch
* a wider one loads the even node ahead and costs more hit delay at ss than it saves on the reset
xmp_switch out in pmid vdd sg13_lv_pmos w=7u l=0.13u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.36u

.ends
