* Phase integrator in place of the oscillator and divider, for the settling run of bench loop
* Its ck carries the oscillator's time advance in ns. Bench loop sets the fit_ parameters from its ring runs.

.subckt pll_vco vctrl band0 band1 band2 band3 vco_en cp_en ibias ck VDDA VSS
* V-to-I branch as drawn in pll_vco, so that vctrl keeps its gate load
xmpd pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=11 nf=5 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmnvs vd vco_en pbias VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmnv vd vctrl vs VSS sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=12 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xrv VSS vs VSS sky130_fd_pr__res_high_po W=1 L=19 mult=1 m=1

* the mirror's diode drop at the bias's 10 uA
rload ibias VDDA 50k

* frequency against vctrl near lock, integrated
bint VSS advance i = pwl(v(vctrl,VSS), fit_v0, fit_f0, fit_v1, fit_f1, fit_v2, fit_f2, fit_v3,
+ fit_f3, fit_v4, fit_f4, fit_v5, fit_f5, fit_v6, fit_f6) / fit_nominal - 1
cint advance VSS 1n
rint advance VSS 1e15

* the drift since the band change, as measured on the ring
bck ck VSS v = v(advance,VSS) + 1e9 * pwl(time, fit_t0, fit_a0, fit_t1, fit_a1, fit_t2, fit_a2,
+ fit_t3, fit_a3, fit_t4, fit_a4, fit_t5, fit_a5, fit_t6, fit_a6, fit_t7, fit_a7, fit_t8, fit_a8,
+ fit_t9, fit_a9, fit_t10, fit_a10, fit_t11, fit_a11, fit_t12, fit_a12, fit_t13, fit_a13, fit_t14,
+ fit_a14, fit_t15, fit_a15, fit_t16, fit_a16, fit_t17, fit_a17, fit_t18, fit_a18, fit_t19, fit_a19,
+ fit_t20, fit_a20, fit_t21, fit_a21, fit_t22, fit_a22)
.ends

.subckt pll_div ck q0 q1 q2 q3 fb div_clk VDDD VSS
* The feedback edge follows by fit_delay the oscillator edge that completes a reference period of
* phase counted from fit_origin. It is held low until a quarter period before the first such edge,
* so that no early edge sets the detector's DN.
bfb out VSS v = v(VDDD,VSS) * 0.25 * (1 + tanh(fit_sharp * sin(6.283185307179586 * fit_fref
+ * (time - fit_delay + 1e-9 * v(ck,VSS) - fit_origin))))
+ * (1 + tanh(2e10 * (time - fit_delay - fit_origin + 0.25 / fit_fref)))
rfb out fb 100
rdiv out div_clk 100
rq0 q0 VSS 1meg
rq1 q1 VSS 1meg
rq2 q2 VSS 1meg
rq3 q3 VSS 1meg
.ends

.subckt pll_obuf ck clk_out VDDD VSS
rout clk_out VSS 1meg
.ends

* the monitor's input loads
.subckt pll_mon q0 q1 q2 q3 ref_clk mon_en mon_hit mon_word0 mon_word1 mon_word2 mon_word3 VDDD VSS
cq0 q0 VSS 2f
cq1 q1 VSS 2f
cq2 q2 VSS 2f
cq3 q3 VSS 2f
cref ref_clk VSS 8f
rhit mon_hit VSS 1meg
rword0 mon_word0 VSS 1meg
rword1 mon_word1 VSS 1meg
rword2 mon_word2 VSS 1meg
rword3 mon_word3 VSS 1meg
.ends
