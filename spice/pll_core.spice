* PLL analog top: leaf cells, wire loads between them, supply decoupling
* Logic-side ports are full-swing VDDD signals; vctrl is reached as xcore.vctrl.

.subckt pll_core ref_in clk_out band0 band1 band2 band3 icp0 icp1 cp_en preset preset_lo preset_hi
+ vco_en bias_en mon_en
+ ref_clk div_clk mon_hit mon_word0 mon_word1 mon_word2 mon_word3 VDDA VDDD VSS

* reference and detector
xrefbuf ref_in ref_clk VDDD VSS pll_refbuf
xpfd ref_clk fb up upb dn dnb VDDD VSS pll_pfd

* pump, filter, bias
xcp up upb dn dnb icp0 icp1 cp_en preset preset_lo preset_hi vmid vlo vhi ibias_cp vctrl VDDA VSS pll_cp
xlf vctrl VSS pll_lf
xbias bias_en ibias_cp ibias_vco vmid vlo vhi VDDA VSS pll_bias

* oscillator, divider, output
xvco vctrl band0 band1 band2 band3 vco_en cp_en ibias_vco ck VDDA VSS pll_vco
xdiv ck q0 q1 q2 q3 fb div_clk VDDD VSS pll_div
xobuf ck clk_out VDDD VSS pll_obuf

* monitor
xmon q0 q1 q2 q3 ref_clk mon_en mon_hit mon_word0 mon_word1 mon_word2 mon_word3 VDDD VSS pll_mon

* wire loads between blocks, about 0.1 fF/um of met2 over the route lengths of the floorplan sketch
cw_ref ref_clk VSS 12f
cw_up up VSS 3f
cw_upb upb VSS 3f
cw_dn dn VSS 3f
cw_dnb dnb VSS 3f
cw_vctrl vctrl VSS 10f
cw_ck ck VSS 6f
cw_fb fb VSS 6f
cw_q0 q0 VSS 5f
cw_q1 q1 VSS 5f
cw_q2 q2 VSS 5f
cw_q3 q3 VSS 5f
cw_ibcp ibias_cp VSS 8f
cw_ibvco ibias_vco VSS 8f
cw_vmid vmid VSS 8f
cw_vlo vlo VSS 8f
cw_vhi vhi VSS 8f

* supply decoupling, 24 MIM units of 30 um x 30 um (about 45 pF) on each supply
xdecap_a VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=24 m=24
xdecap_d VDDD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=24 m=24
.ends pll_core
