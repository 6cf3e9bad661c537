* BOTAQ DAC settling after the D9 step
.include ../circuits/frontend.spice
.include ../circuits/bpdrv.spice
.include ../circuits/comparator.spice

* Supply and references through their source resistance
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 10
Vvref vref_src 0 {vdd}
Rvref vref_src vref 100
Vvcm vcm_src 0 {vdd/2}
Rvcm vcm_src vcm 100
Vvaq vaq_src 0 {vdd/4}
Rvaq vaq_src vaq 100

* Zero differential input at the common mode
Vin in_src 0 {vdd/2}
Rinp in_src inp 200
Rinn in_src inn 200

* Logic levels with the boundary's edges: SMP falls at 1 us, D9 step at 2.5625 us
* The residual is read against the settled value, so the sampled level does not enter,
* and the plates start from the operating point.
.param tsmp=1u tstep=2.5625u tnext=4.125u tsettled=9u
Vsmp smp_src 0 pwl(0 {vdd} {tsmp} {vdd} {tsmp+0.114n} 0)
Rsmp smp_src smp 50
Vstep up_src 0 pwl(0 0 {tstep} 0 {tstep+0.14n} {vdd})
Rstep up_src up 50
Vstay down_src 0 pwl(0 {vdd} {tstep} {vdd} {tstep+0.114n} 0)
Rstay down_src down 50
Vlow low 0 0

XFE inp inn topp topn
+ bpm6 bpm5 bpm4 bpm3 bpm2 bpm1 bpm0 bpl6 bpl5 bpl4 bpl3 bpl2 bpl1 bpl0
+ bnm6 bnm5 bnm4 bnm3 bnm2 bnm1 bnm0 bnl6 bnl5 bnl4 bnl3 bnl2 bnl1 bnl0
+ smp vdd 0 frontend
XCMP topp topn clk low outp outn vdd 0 comparator
Vclk clk 0 0

* P side is high: its L part moves from VREF to VCM, its M part stays at VSS
XPM6 low low vdd bpm6 vref vcm vdd 0 bpdrv_rcg_w32
XPM5 low low vdd bpm5 vref vcm vdd 0 bpdrv_rcg_w16
XPM4 low low vdd bpm4 vref vcm vdd 0 bpdrv_rcg_w8
XPM3 low low vdd bpm3 vref vcm vdd 0 bpdrv_rcg_w4
XPM2 low low vdd bpm2 vref vcm vdd 0 bpdrv_rcg_w2
XPM1 low low vdd bpm1 vref vcm vdd 0 bpdrv_rcg_w1
XPM0 low low low vdd bpm0 vref vcm vaq vdd 0 bpdrv_m0
XPL6 down up low bpl6 vref vcm vdd 0 bpdrv_rcg_w32
XPL5 down up low bpl5 vref vcm vdd 0 bpdrv_rcg_w16
XPL4 down up low bpl4 vref vcm vdd 0 bpdrv_rcg_w8
XPL3 down up low bpl3 vref vcm vdd 0 bpdrv_rcg_w4
XPL2 down up low bpl2 vref vcm vdd 0 bpdrv_rcg_w2
XPL1 down up low bpl1 vref vcm vdd 0 bpdrv_rcg_w1
XPL0 down up low bpl0 vref vcm vaq vdd 0 bpdrv_l0

* N side is low: its M part moves from VSS to VCM, its L part stays at VREF
XNM6 low up down bnm6 vref vcm vdd 0 bpdrv_rcg_w32
XNM5 low up down bnm5 vref vcm vdd 0 bpdrv_rcg_w16
XNM4 low up down bnm4 vref vcm vdd 0 bpdrv_rcg_w8
XNM3 low up down bnm3 vref vcm vdd 0 bpdrv_rcg_w4
XNM2 low up down bnm2 vref vcm vdd 0 bpdrv_rcg_w2
XNM1 low up down bnm1 vref vcm vdd 0 bpdrv_rcg_w1
XNM0 low up low down bnm0 vref vcm vaq vdd 0 bpdrv_m0
XNL6 vdd low low bnl6 vref vcm vdd 0 bpdrv_rcg_w32
XNL5 vdd low low bnl5 vref vcm vdd 0 bpdrv_rcg_w16
XNL4 vdd low low bnl4 vref vcm vdd 0 bpdrv_rcg_w8
XNL3 vdd low low bnl3 vref vcm vdd 0 bpdrv_rcg_w4
XNL2 vdd low low bnl2 vref vcm vdd 0 bpdrv_rcg_w2
XNL1 vdd low low bnl1 vref vcm vdd 0 bpdrv_rcg_w1
XNL0 vdd low low bnl0 vref vcm vaq vdd 0 bpdrv_l0

.tran 5n 11u
* Residual at the next comparison, against the value 5 us later
.meas tran p_compare find v(topp) at={tnext}
.meas tran n_compare find v(topn) at={tnext}
.meas tran p_settled find v(topp) at={tsettled}
.meas tran n_settled find v(topn) at={tsettled}
.meas tran settle_lsb param='abs(p_compare - n_compare - p_settled + n_settled) / (2*vdd/1024)'
.end
