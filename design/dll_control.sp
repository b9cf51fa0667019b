* enable synchroniser and vctrl park switch
.include flip_flop.sp

.subckt dll_control en ref vctrl vpark vbn_cp rst_n vdd vss

* reference input, one gate on the tap
xmp_ref_in ref_b ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_ref_in ref_b ref vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_ref_buf clock ref_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_ref_buf clock ref_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* two flops on the pfd's own reference
* en also clears both, so rst_n falls at once and rises one clock-to-output delay
* after the second reference edge that sees en high
xff_sync_1 en clock en sync vdd vss flip_flop
xff_sync_2 sync clock en rst_n vdd vss flip_flop

* park while not released
* 480 uA from ibias charges the loop capacitor and holds vctrl where the park units of the
* mirror bias sink it; it is switched off on release. The charge follows ibias as it comes up,
* so with ibias from a plain current source the replica settles at its park 31 to 38 ns after the
* end of a 1 ns supply ramp (dll_park, schematic), and en must stay low until then.
xmn_park_ref_1 park_ref vbn_cp vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn_park_ref_2 park_ref vbn_cp vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_park_ref park_ref park_ref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_park_source park_src park_ref vdd vdd sg13_lv_pmos w=192u l=0.5u ng=48 ad=32.6p as=32.6p pd=224.6u ps=224.6u
xmp_park_gate vctrl rst_n park_src vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp_park_ctl park rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_park_ctl park rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* the n switch is wider than both p devices together so that the charge they leave on
* vctrl when they open is negative: a step up in vctrl would shorten the delay at release
xmn_park vctrl park vpark vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=14.68u ps=16.68u
xmp_park vctrl rst_n vpark vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends
