* current-starved inverter, one cell of either line and of the replica

.subckt delay_cell in out vbn vbp vdd vss

* starving pair
* wide and short so that both stay saturated down to mid-rail at the fast line's current;
* 6 um2 of p gate and 3 um2 of n gate keep each edge near 0.7 ps sigma
xmp_starve pmid vbp vdd vdd sg13_lv_pmos w=24u l=0.25u ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmn_starve nmid vbn vss vss sg13_lv_nmos w=12u l=0.25u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* switches
* minimum length, wide enough to pass the starved current at low overdrive
xmp_switch out in pmid vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.42p pd=4.68u ps=4.42u
xmn_switch out in nmid vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.21p pd=2.68u ps=2.42u

* wire to the next cell and its tap (estimate)
xwire out vss cparasitic c=1f

.ends
