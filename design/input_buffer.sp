* input buffer for START, STOP and CLK

.subckt input_buffer in out vdd vss

* first stage, small input load on the pad side
xmp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* second stage, sharp edge into the first line cell
xmp2 out mid vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn2 out mid vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

xwire out vss cparasitic c=2f
.ends
