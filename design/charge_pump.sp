* cascoded charge pump, sink mirrored 3:1 from ibias, source set by a replica leg

.subckt charge_pump up dn vctrl vbn_cp vdd vss

* switch drive
* dn passes an always-on gate so that both switches see one gate delay
xmp_up_inv up_b up vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn_up_inv up_b up vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_dn_pass dn_d vdd dn vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_dn_pass dn_d vss dn vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* cascode levels
* long diodes at 5 uA hold each current device about 0.2 V above its rail,
* which keeps up and dn within 1.5% of each other from 0.3 V to 0.85 V of vctrl
xmp_level_n vcn vcp vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn_level_n vcn vcn vss vss sg13_lv_nmos w=0.5u l=1.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn_level_p vcp vbn_cp vss vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_level_p vcp vcp vdd vdd sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* sink
* 12 fingers against the 4 of the ibias diode; 53 uA at the lock level, as the
* diode runs at a higher drain voltage than these
xmn_sink sink_src vbn_cp vss vss sg13_lv_nmos w=24u l=0.5u ng=12 ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmn_sink_cas sink_cas vcn sink_src vss sg13_lv_nmos w=8u l=0.25u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* the sink switch is as wide as the source switch so that both inject the same charge
* when they close; with 1 um the loop settled 12 ps early
xmn_sink_switch vctrl dn_d sink_cas vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* source
xmp_source source_src vbp_cp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 ad=16.32p as=16.32p pd=96.68u ps=96.68u
xmp_source_cas source_cas vcp source_src vdd sg13_lv_pmos w=8u l=0.25u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmp_source_switch vctrl up_b source_cas vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* replica leg
* an always-on copy of both sides; the source gate is tied to its cascode drain,
* so the source carries what the sink copy draws
xmn_replica_sink replica_sink_src vbn_cp vss vss sg13_lv_nmos w=24u l=0.5u ng=12 ad=8.16p as=8.16p pd=48.68u ps=48.68u
xmn_replica_sink_cas replica_sink_cas vcn replica_sink_src vss sg13_lv_nmos w=8u l=0.25u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn_replica_sink_switch vbp_cp vdd replica_sink_cas vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_replica_source_switch vbp_cp vss replica_source_cas vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp_replica_source_cas replica_source_cas vcp replica_source_src vdd sg13_lv_pmos w=8u l=0.25u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmp_replica_source replica_source_src vbp_cp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 ad=16.32p as=16.32p pd=96.68u ps=96.68u

.ends
