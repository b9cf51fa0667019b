* matched dummy load of a slow line node

.subckt line_load node vdd vss

* an inverter input with its output left open, so the dummy follows the gate capacitance of
* the node's own loads over the corners
xmn open node vss vss sg13_lv_nmos w=1.9u l=0.25u ad=0.646p as=0.646p pd=4.48u ps=4.48u
xmp open node vdd vdd sg13_lv_pmos w=3.8u l=0.25u ad=1.292p as=1.292p pd=8.28u ps=8.28u

.ends
