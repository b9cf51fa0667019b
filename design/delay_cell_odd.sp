* delay cell of an odd node: the hit edge falls, the reset edge rises

.subckt delay_cell_odd in out vbn vbp vdd vss

* starving pair
* 4 um fingers, the unit of the mirror's reference devices; 0.18 um keeps them off the
* minimum length while the stack still reaches 62.5 ps at ss and 1.08 V with the full node load
xmn_starve nmid vbn vss vss sg13_lv_nmos w=80u l=0.18u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u
xmp_starve pmid vbp vdd vdd sg13_lv_pmos w=96u l=0.18u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u

* hit switch
xmn_switch out in nmid vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u

* reset switch
* about two thirds of the even cell's hit switch, so the reset follows the starving current and
* t_r - t_m stays near +15 ps at ss; a smaller one is limited by its own slow gate edge instead
xmp_switch out in pmid vdd sg13_lv_pmos w=7u l=0.13u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.36u

.ends
