* Behavioural stand-ins for the leaf cells, same names and ports, for the closure path only

.subckt pll_refbuf ref_in ref_clk VDDD VSS
bdrive out VSS v = v(VDDD,VSS)*0.5*(1+tanh(25*(v(ref_in,VSS)-0.5*v(VDDD,VSS))))
rout out ref_clk 500
cout ref_clk VSS 40f
.ends

.subckt pll_pfd ref fb up upb dn dnb VDDD VSS
ain [ref fb VDDD VSS] [dref dfb one zero] sense
aup one dref zero reset dup dupb flop
adn one dfb zero reset ddn ddnb flop
aboth [dup ddn] reset gate
aout [dup dupb ddn ddnb] [up upb dn dnb] drive
.model sense adc_bridge(in_low=0.8 in_high=1.0)
.model flop d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=20p fall_delay=20p)
.model gate d_and(rise_delay=150p fall_delay=150p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends

.subckt pll_cp up upb dn dnb icp0 icp1 cp_en preset preset_lo preset_hi vmid vlo vhi ibias vctrl VDDA VSS
* 20 to 40 uA in four steps
bpump VSS vctrl i = (20u + 6.667u*(v(icp0,VSS) > 0.9) + 13.333u*(v(icp1,VSS) > 0.9))
+ * (v(cp_en,VSS) > 0.9) * (v(preset,VSS) < 0.9) * ((v(up,VSS) > 0.9) - (v(dn,VSS) > 0.9))
* preset_hi wins over preset_lo, as in the cell
btarget target VSS v = (v(preset_hi,VSS) > 0.9) ? v(vhi,VSS) : ((v(preset_lo,VSS) > 0.9) ? v(vlo,VSS) : v(vmid,VSS))
bpreset vctrl VSS i = (v(preset,VSS) > 0.9) * 1m * (v(vctrl,VSS) - v(target,VSS))
rload ibias VDDA 80k
.ends

.subckt pll_lf vctrl VSS
r1 vctrl vc1 10k
c1 vc1 VSS 80p
c2 vctrl VSS 4p
.ends

.subckt pll_vco vctrl band0 band1 band2 band3 vco_en cp_en ibias ck VDDA VSS
* Quadrature sine oscillator with amplitude control; about 0.4 f per volt
bcode code VSS v = 0.5*(15 + tanh(20*(v(band0,VSS)-0.9)) + 2*tanh(20*(v(band1,VSS)-0.9))
+ + 4*tanh(20*(v(band2,VSS)-0.9)) + 8*tanh(20*(v(band3,VSS)-0.9)))
bfreq freq VSS v = 1.4e9 / (1 + 0.12*v(code,VSS)) * (1 + 0.4*(v(vctrl,VSS) - 0.85))
cx x VSS 1
cy y VSS 1
bx VSS x i = -6.2832*v(freq,VSS)*v(y,VSS) + 1e8*(1 - v(x,VSS)^2 - v(y,VSS)^2)*v(x,VSS)
by VSS y i = 6.2832*v(freq,VSS)*v(x,VSS) + 1e8*(1 - v(x,VSS)^2 - v(y,VSS)^2)*v(y,VSS)
bout out VSS v = v(VDDA,VSS)*0.25*(1+tanh(8*v(x,VSS)))*(1+tanh(20*(v(vco_en,VSS)-0.9)))
rout out ck 200
cout ck VSS 20f
rload ibias VDDA 80k
.ic v(x)=1 v(y)=0
.ends

.subckt pll_div ck q0 q1 q2 q3 fb div_clk VDDD VSS
ain [ck] [dck] sense
a0 dck dq0 half
a1 dq0 dq1 half
a2 dq1 dq2 half
a3 dq2 dq3 half
aout [dq0 dq1 dq2 dq3 dq3 dq3] [q0 q1 q2 q3 fb div_clk] drive
.model sense adc_bridge(in_low=0.8 in_high=1.0)
.model half d_fdiv(div_factor=2 high_cycles=1)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends

.subckt pll_mon q0 q1 q2 q3 ref_clk mon_en mon_hit mon_word0 mon_word1 mon_word2 mon_word3 VDDD VSS
rhit mon_hit VSS 1k
rw0 mon_word0 VSS 1k
rw1 mon_word1 VSS 1k
rw2 mon_word2 VSS 1k
rw3 mon_word3 VSS 1k
.ends

.subckt pll_bias bias_en ibias_cp ibias_vco vmid vlo vhi VDDA VSS
icp ibias_cp VSS 10u
ivco ibias_vco VSS 10u
evmid vmid VSS vol='0.85*(v(bias_en,VSS) > 0.9)'
evlo vlo VSS vol='0.45*(v(bias_en,VSS) > 0.9)'
evhi vhi VSS vol='1.25*(v(bias_en,VSS) > 0.9)'
.ends

.subckt pll_obuf ck clk_out VDDD VSS
bdrive out VSS v = v(VDDD,VSS)*0.5*(1+tanh(25*(v(ck,VSS)-0.5*v(VDDD,VSS))))
rout out clk_out 100
.ends
