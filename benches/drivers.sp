* BOTAQ bottom-plate drivers with every select high, then every select low
.include ../circuits/bpdrv.spice

* Supply through its source resistance
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 10

* Drive every select of every driver from one source, low at first, high from 0.5 us
* and low again from 3 us
Vsel sel_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 3u {vdd} 3.002u 0)
Rsel sel_src sel 50

* One driver of each kind with references of its own, so that its currents are read apart,
* and one kit MIM capacitor of its group's area (16 um2 a unit, about 25 fF) on the plate

* 32 units
Vvref_w32 vref_w32_src 0 {vdd}
Rvref_w32 vref_w32_src vref_w32 100
Vvcm_w32 vcm_w32_src 0 {vdd/2}
Rvcm_w32 vcm_w32_src vcm_w32 100
Xw32 sel sel sel bp_w32 vref_w32 vcm_w32 vdd 0 bpdrv_rcg_w32
XCw32 bp_w32 0 cap_cmim w=22.63u l=22.63u

* 16 units
Vvref_w16 vref_w16_src 0 {vdd}
Rvref_w16 vref_w16_src vref_w16 100
Vvcm_w16 vcm_w16_src 0 {vdd/2}
Rvcm_w16 vcm_w16_src vcm_w16 100
Xw16 sel sel sel bp_w16 vref_w16 vcm_w16 vdd 0 bpdrv_rcg_w16
XCw16 bp_w16 0 cap_cmim w=16.00u l=16.00u

* 8 units
Vvref_w8 vref_w8_src 0 {vdd}
Rvref_w8 vref_w8_src vref_w8 100
Vvcm_w8 vcm_w8_src 0 {vdd/2}
Rvcm_w8 vcm_w8_src vcm_w8 100
Xw8 sel sel sel bp_w8 vref_w8 vcm_w8 vdd 0 bpdrv_rcg_w8
XCw8 bp_w8 0 cap_cmim w=11.31u l=11.31u

* 4 units
Vvref_w4 vref_w4_src 0 {vdd}
Rvref_w4 vref_w4_src vref_w4 100
Vvcm_w4 vcm_w4_src 0 {vdd/2}
Rvcm_w4 vcm_w4_src vcm_w4 100
Xw4 sel sel sel bp_w4 vref_w4 vcm_w4 vdd 0 bpdrv_rcg_w4
XCw4 bp_w4 0 cap_cmim w=8.00u l=8.00u

* 2 units
Vvref_w2 vref_w2_src 0 {vdd}
Rvref_w2 vref_w2_src vref_w2 100
Vvcm_w2 vcm_w2_src 0 {vdd/2}
Rvcm_w2 vcm_w2_src vcm_w2 100
Xw2 sel sel sel bp_w2 vref_w2 vcm_w2 vdd 0 bpdrv_rcg_w2
XCw2 bp_w2 0 cap_cmim w=5.66u l=5.66u

* 1 unit
Vvref_w1 vref_w1_src 0 {vdd}
Rvref_w1 vref_w1_src vref_w1 100
Vvcm_w1 vcm_w1_src 0 {vdd/2}
Rvcm_w1 vcm_w1_src vcm_w1 100
Xw1 sel sel sel bp_w1 vref_w1 vcm_w1 vdd 0 bpdrv_rcg_w1
XCw1 bp_w1 0 cap_cmim w=4.00u l=4.00u

* Dummy M0
Vvref_m0 vref_m0_src 0 {vdd}
Rvref_m0 vref_m0_src vref_m0 100
Vvcm_m0 vcm_m0_src 0 {vdd/2}
Rvcm_m0 vcm_m0_src vcm_m0 100
Vvaq_m0 vaq_m0_src 0 {vdd/4}
Rvaq_m0 vaq_m0_src vaq_m0 100
Xm0 sel sel sel sel bp_m0 vref_m0 vcm_m0 vaq_m0 vdd 0 bpdrv_m0
XCm0 bp_m0 0 cap_cmim w=4.00u l=4.00u

* Dummy L0
Vvref_l0 vref_l0_src 0 {vdd}
Rvref_l0 vref_l0_src vref_l0 100
Vvcm_l0 vcm_l0_src 0 {vdd/2}
Rvcm_l0 vcm_l0_src vcm_l0 100
Vvaq_l0 vaq_l0_src 0 {vdd/4}
Rvaq_l0 vaq_l0_src vaq_l0 100
Xl0 sel sel sel bp_l0 vref_l0 vcm_l0 vaq_l0 vdd 0 bpdrv_l0
XCl0 bp_l0 0 cap_cmim w=4.00u l=4.00u

.control
* Record the selects and every reference current
save v(sel) i(vvref_w32) i(vvcm_w32) i(vvref_w16) i(vvcm_w16) i(vvref_w8) i(vvcm_w8) i(vvref_w4)
+ i(vvcm_w4) i(vvref_w2) i(vvcm_w2) i(vvref_w1) i(vvcm_w1) i(vvref_m0) i(vvcm_m0) i(vvaq_m0)
+ i(vvref_l0) i(vvcm_l0) i(vvaq_l0)
tran 5n 5.5u
set filetype=ascii
write drivers.raw v(sel) i(vvref_w32) i(vvcm_w32) i(vvref_w16) i(vvcm_w16) i(vvref_w8)
+ i(vvcm_w8) i(vvref_w4) i(vvcm_w4) i(vvref_w2) i(vvcm_w2) i(vvref_w1) i(vvcm_w1) i(vvref_m0)
+ i(vvcm_m0) i(vvaq_m0) i(vvref_l0) i(vvcm_l0) i(vvaq_l0)
.endc
.end
