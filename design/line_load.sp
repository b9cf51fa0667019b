* matched dummy load of a slow line node

.subckt line_load node vdd vss

* an inverter input of the same devices as the tap input, so the dummy follows the node's
* own capacitance over the corners; its output is left open
xmn open node vss vss sg13_lv_nmos w=1.9u l=0.25u ad=0.646p as=0.646p pd=4.48u ps=4.48u
xmp open node vdd vdd sg13_lv_pmos w=3.8u l=0.25u ad=1.292p as=1.292p pd=8.28u ps=8.28u

.ends
