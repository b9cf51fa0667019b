* matched dummy load of a slow line node

.subckt line_load node vdd vss

* drains of devices held off, the junctions of the node's own switch drains
* a gate load moved q by 4% between typical and fast_cold, since its share of the node grows
* with the supply; drains alone leave 1.1% between slow_cold and slow_hot
xmn_drain node vss vss vss sg13_lv_nmos w=8.9u l=0.13u ad=3.026p as=3.026p pd=18.48u ps=18.48u
xmp_drain node vdd vdd vdd sg13_lv_pmos w=8.9u l=0.13u ad=3.026p as=3.026p pd=18.48u ps=18.48u

.ends
