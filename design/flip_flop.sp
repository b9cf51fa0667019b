* static positive-edge flip-flop, asynchronous active-low reset

.subckt flip_flop d clk rst_n q vdd vss

* clock and reset phases
xmp_clkb clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_clkb clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_clki clki clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_clki clki clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_rst rst rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_rst rst rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* master, transparent while clk is low
* the nand clears it through the hold path, so a reset taken while clk is high
* is not undone when rst_n rises
xmn_din master clkb d vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_din master clki d vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_mnand_a master_b master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmp_mnand_b master_b rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmn_mnand_a master_b master mnand vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.126p pd=1.88u ps=1.62u
xmn_mnand_b mnand rst_n vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.126p as=0.204p pd=1.62u ps=1.88u
xmp_mfb master_fb master_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_mfb master_fb master_b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmn_mhold master clki master_fb vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmp_mhold master clkb master_fb vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* slave, transparent while clk is high
* hold devices at minimum width so that the input gates always win
xmn_sin slave clki master_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_sin slave clkb master_b vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_snor_a snor slave vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.252p as=0.408p pd=2.82u ps=3.08u
xmp_snor_b q rst snor vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.252p pd=3.08u ps=2.82u
xmn_snor_a q slave vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_snor_b q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp_sfb slave_fb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn_sfb slave_fb q vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmn_shold slave clkb slave_fb vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmp_shold slave clki slave_fb vdd sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends
