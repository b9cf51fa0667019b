* dll start-up and lock with the pump's up and down currents skewed
.include dll_loop.sp

* bias current, ramped with the supply
* the capacitor across the source couples the supply ramp into ibias and speeds the park
ibias vdd ibias dc 20u pwl(0 0 1n 20u)
ribias vdd ibias 5meg
cibias vdd ibias 0.5p

* excess of the up current over the down current, negative for a stronger down current
.param pump_skew=0.05

ben en_src 0 v = min(v(set), {vdd})
xpump up dn vctrl vbn_cp vdd_pump 0 charge_pump_skewed skew={pump_skew}

* skewed copy of the charge pump
* only the source and sink widths differ from design/charge_pump.sp, and a test checks that
* every other device line still matches it
.subckt charge_pump_skewed up dn vctrl vbn_cp vdd vss skew=0

* switch drive
xmp_up_inv up_b up vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn_up_inv up_b up vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_dn_pass dn_d vdd dn vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_dn_pass dn_d vss dn vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* cascode levels
xmp_level_n vcn vcp vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_level_n vcn vcn vss vss sg13_lv_nmos w=0.5u l=1.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn_level_p vcp vbn_cp vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_level_p vcp vcp vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* sink
xmn_sink sink_src vbn_cp vss vss sg13_lv_nmos w={24u*(1 + max(-skew, 0))} l=0.5u ng=12 ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmn_sink_cas sink_cas vcn sink_src vss sg13_lv_nmos w=8u l=0.25u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_sink_switch vctrl dn_d sink_cas vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* source
xmp_source source_src vbp_cp vdd vdd sg13_lv_pmos w={48u*(1 + max(skew, 0))} l=0.5u ng=12 ad=16.32p as=16.32p pd=96.68u ps=96.68u
xmp_source_cas source_cas vcp source_src vdd sg13_lv_pmos w=8u l=0.25u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmp_source_switch vctrl up_b source_cas vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* replica leg
xmn_replica_sink replica_sink_src vbn_cp vss vss sg13_lv_nmos w=24u l=0.5u ng=12 ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmn_replica_sink_cas replica_sink_cas vcn replica_sink_src vss sg13_lv_nmos w=8u l=0.25u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_replica_sink_switch vbp_cp vdd replica_sink_cas vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_replica_source_switch vbp_cp vss replica_source_cas vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_replica_source_cas replica_source_cas vcp replica_source_src vdd sg13_lv_pmos w=8u l=0.25u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmp_replica_source replica_source_src vbp_cp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 ad=16.32p as=16.32p pd=96.68u ps=96.68u

.ends

.control
save v(ref) v(fb) v(vctrl) v(release) v(en) v(node16)
tran 5p 200n uic
set wr_singlescale
set wr_vecnames
wrdata dll_wave.txt v(ref) v(fb) v(vctrl) v(release) v(en) v(node16)
.endc

.end
