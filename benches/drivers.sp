* BOTAQ bottom-plate drivers with every select high, then every select low, and through the switching sequences
.include ../circuits/bpdrv.spice

* Supply through its source resistance
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 10

* Drive every select of every driver from one source, low at first, high from 0.5 us
* and low again from 3 us, with the edges of the sequencer's output buffers
Vsel sel_src 0 pwl(0 0 0.5u 0 0.50014u {vdd} 3u {vdd} 3.000114u 0)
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

* Second set of drivers, moved through the plates' real sequences
* It has a supply and references of its own, so its edges stay out of the currents read above.
Vvdd_seq vdd_seq_src 0 {vdd}
Rvdd_seq vdd_seq_src vdd_seq 10
Vvref_seq vref_seq_src 0 {vdd}
Rvref_seq vref_seq_src vref_seq 100
Vvcm_seq vcm_seq_src 0 {vdd/2}
Rvcm_seq vcm_seq_src vcm_seq 100
Vvaq_seq vaq_seq_src 0 {vdd/4}
Rvaq_seq vaq_seq_src vaq_seq 100

* Selects one-hot as the sequencer gives them, each level held for 1.5625 us, with the edges
* of its output buffers (0.14 ns rising, 0.114 ns falling)
* M plates: GND, CM, REF, GND, CM, GND
Vm_ref m_ref_src 0 pwl( 0 0 2.5625u 0 2.56264u {vdd} 4.125u {vdd} 4.125114u 0 )
Rm_ref m_ref_src m_ref 50
Vm_cm m_cm_src 0 pwl( 0 0 1u 0 1.00014u {vdd} 2.5625u {vdd} 2.562614u 0 5.6875u 0 5.68764u {vdd}
+ 7.25u {vdd} 7.250114u 0 )
Rm_cm m_cm_src m_cm 50
Vm_gnd m_gnd_src 0 pwl( 0 {vdd} 1u {vdd} 1.000114u 0 4.125u 0 4.12514u {vdd}
+ 5.6875u {vdd} 5.687614u 0 7.25u 0 7.25014u {vdd} )
Rm_gnd m_gnd_src m_gnd 50

* L plates: REF, CM, GND, REF, CM, REF
Vl_ref l_ref_src 0 pwl( 0 {vdd} 1u {vdd} 1.000114u 0 4.125u 0 4.12514u {vdd}
+ 5.6875u {vdd} 5.687614u 0 7.25u 0 7.25014u {vdd} )
Rl_ref l_ref_src l_ref 50
Vl_cm l_cm_src 0 pwl( 0 0 1u 0 1.00014u {vdd} 2.5625u {vdd} 2.562614u 0 5.6875u 0 5.68764u {vdd}
+ 7.25u {vdd} 7.250114u 0 )
Rl_cm l_cm_src l_cm 50
Vl_gnd l_gnd_src 0 pwl( 0 0 2.5625u 0 2.56264u {vdd} 4.125u {vdd} 4.125114u 0 )
Rl_gnd l_gnd_src l_gnd 50

* M0: GND, CM, REF, GND, Vaq, GND, CM, GND
Vm0_ref m0_ref_src 0 pwl( 0 0 2.5625u 0 2.56264u {vdd} 4.125u {vdd} 4.125114u 0 )
Rm0_ref m0_ref_src m0_ref 50
Vm0_cm m0_cm_src 0 pwl( 0 0 1u 0 1.00014u {vdd} 2.5625u {vdd} 2.562614u 0
+ 8.8125u 0 8.81264u {vdd} 10.375u {vdd} 10.375114u 0 )
Rm0_cm m0_cm_src m0_cm 50
Vm0_aq m0_aq_src 0 pwl( 0 0 5.6875u 0 5.68764u {vdd} 7.25u {vdd} 7.250114u 0 )
Rm0_aq m0_aq_src m0_aq 50
Vm0_gnd m0_gnd_src 0 pwl( 0 {vdd} 1u {vdd} 1.000114u 0 4.125u 0 4.12514u {vdd}
+ 5.6875u {vdd} 5.687614u 0 7.25u 0 7.25014u {vdd} 8.8125u {vdd} 8.812614u 0
+ 10.375u 0 10.37514u {vdd} )
Rm0_gnd m0_gnd_src m0_gnd 50

* L0: REF, CM, Vaq, REF, CM, REF
Vl0_ref l0_ref_src 0 pwl( 0 {vdd} 1u {vdd} 1.000114u 0 4.125u 0 4.12514u {vdd}
+ 5.6875u {vdd} 5.687614u 0 7.25u 0 7.25014u {vdd} )
Rl0_ref l0_ref_src l0_ref 50
Vl0_cm l0_cm_src 0 pwl( 0 0 1u 0 1.00014u {vdd} 2.5625u {vdd} 2.562614u 0
+ 5.6875u 0 5.68764u {vdd} 7.25u {vdd} 7.250114u 0 )
Rl0_cm l0_cm_src l0_cm 50
Vl0_aq l0_aq_src 0 pwl( 0 0 2.5625u 0 2.56264u {vdd} 4.125u {vdd} 4.125114u 0 )
Rl0_aq l0_aq_src l0_aq 50

* 32 units, an M plate and an L plate
Xm_w32 m_ref m_cm m_gnd bp_m_w32 vref_seq vcm_seq vdd_seq 0 bpdrv_rcg_w32
XCm_w32 bp_m_w32 0 cap_cmim w=22.63u l=22.63u
Xl_w32 l_ref l_cm l_gnd bp_l_w32 vref_seq vcm_seq vdd_seq 0 bpdrv_rcg_w32
XCl_w32 bp_l_w32 0 cap_cmim w=22.63u l=22.63u

* 16 units, an M plate and an L plate
Xm_w16 m_ref m_cm m_gnd bp_m_w16 vref_seq vcm_seq vdd_seq 0 bpdrv_rcg_w16
XCm_w16 bp_m_w16 0 cap_cmim w=16.00u l=16.00u
Xl_w16 l_ref l_cm l_gnd bp_l_w16 vref_seq vcm_seq vdd_seq 0 bpdrv_rcg_w16
XCl_w16 bp_l_w16 0 cap_cmim w=16.00u l=16.00u

* 8 units, an M plate and an L plate
Xm_w8 m_ref m_cm m_gnd bp_m_w8 vref_seq vcm_seq vdd_seq 0 bpdrv_rcg_w8
XCm_w8 bp_m_w8 0 cap_cmim w=11.31u l=11.31u
Xl_w8 l_ref l_cm l_gnd bp_l_w8 vref_seq vcm_seq vdd_seq 0 bpdrv_rcg_w8
XCl_w8 bp_l_w8 0 cap_cmim w=11.31u l=11.31u

* 4 units, an M plate and an L plate
Xm_w4 m_ref m_cm m_gnd bp_m_w4 vref_seq vcm_seq vdd_seq 0 bpdrv_rcg_w4
XCm_w4 bp_m_w4 0 cap_cmim w=8.00u l=8.00u
Xl_w4 l_ref l_cm l_gnd bp_l_w4 vref_seq vcm_seq vdd_seq 0 bpdrv_rcg_w4
XCl_w4 bp_l_w4 0 cap_cmim w=8.00u l=8.00u

* 2 units, an M plate and an L plate
Xm_w2 m_ref m_cm m_gnd bp_m_w2 vref_seq vcm_seq vdd_seq 0 bpdrv_rcg_w2
XCm_w2 bp_m_w2 0 cap_cmim w=5.66u l=5.66u
Xl_w2 l_ref l_cm l_gnd bp_l_w2 vref_seq vcm_seq vdd_seq 0 bpdrv_rcg_w2
XCl_w2 bp_l_w2 0 cap_cmim w=5.66u l=5.66u

* 1 unit, an M plate and an L plate
Xm_w1 m_ref m_cm m_gnd bp_m_w1 vref_seq vcm_seq vdd_seq 0 bpdrv_rcg_w1
XCm_w1 bp_m_w1 0 cap_cmim w=4.00u l=4.00u
Xl_w1 l_ref l_cm l_gnd bp_l_w1 vref_seq vcm_seq vdd_seq 0 bpdrv_rcg_w1
XCl_w1 bp_l_w1 0 cap_cmim w=4.00u l=4.00u

* Dummies M0 and L0
Xm_m0 m0_ref m0_cm m0_aq m0_gnd bp_m_m0 vref_seq vcm_seq vaq_seq vdd_seq 0 bpdrv_m0
XCm_m0 bp_m_m0 0 cap_cmim w=4.00u l=4.00u
Xl_l0 l0_ref l0_cm l0_aq bp_l_l0 vref_seq vcm_seq vaq_seq vdd_seq 0 bpdrv_l0
XCl_l0 bp_l_l0 0 cap_cmim w=4.00u l=4.00u
.control
* Record the selects, every reference current and every device terminal
save v(sel) i(vvref_w32) i(vvcm_w32) i(vvref_w16) i(vvcm_w16) i(vvref_w8) i(vvcm_w8) i(vvref_w4)
+ i(vvcm_w4) i(vvref_w2) i(vvcm_w2) i(vvref_w1) i(vvcm_w1) i(vvref_m0) i(vvcm_m0) i(vvaq_m0)
+ i(vvref_l0) i(vvcm_l0) i(vvaq_l0) v(bp_l0) v(bp_l_l0) v(bp_l_w1) v(bp_l_w16) v(bp_l_w2)
+ v(bp_l_w32) v(bp_l_w4) v(bp_l_w8) v(bp_m0) v(bp_m_m0) v(bp_m_w1) v(bp_m_w16) v(bp_m_w2)
+ v(bp_m_w32) v(bp_m_w4) v(bp_m_w8) v(bp_w1) v(bp_w16) v(bp_w2) v(bp_w32) v(bp_w4) v(bp_w8)
+ v(l0_cm) v(l0_ref) v(l_cm) v(l_ref) v(m0_aq) v(m0_cm) v(m0_ref) v(m_cm) v(m_ref) v(vaq_l0)
+ v(vaq_m0) v(vaq_seq) v(vcm_l0) v(vcm_m0) v(vcm_seq) v(vcm_w1) v(vcm_w16) v(vcm_w2) v(vcm_w32)
+ v(vcm_w4) v(vcm_w8) v(vdd) v(vdd_seq) v(vref_l0) v(vref_m0) v(vref_seq) v(vref_w1) v(vref_w16)
+ v(vref_w2) v(vref_w32) v(vref_w4) v(vref_w8) v(xl0.gaq) v(xl0.gcmn) v(xl0.gcmp) v(xl0.gref)
+ v(xl0.xd.xic.foot) v(xl0.xd.xnr.foot) v(xl0.xd.xnr.mid) v(xl0.xd.xoa.mid) v(xl_l0.gaq)
+ v(xl_l0.gcmn) v(xl_l0.gcmp) v(xl_l0.gref) v(xl_l0.xd.xic.foot) v(xl_l0.xd.xnr.foot)
+ v(xl_l0.xd.xnr.mid) v(xl_l0.xd.xoa.mid) v(xl_w1.gcmn) v(xl_w1.gcmp) v(xl_w1.ggnd)
+ v(xl_w1.gref) v(xl_w1.xd.xic.foot) v(xl_w1.xd.xnr.foot) v(xl_w1.xd.xnr.mid)
+ v(xl_w1.xd.xog.mid) v(xl_w16.gcmn) v(xl_w16.gcmp) v(xl_w16.ggnd) v(xl_w16.gref)
+ v(xl_w16.xd.xic.foot) v(xl_w16.xd.xnr.foot) v(xl_w16.xd.xnr.mid) v(xl_w16.xd.xog.mid)
+ v(xl_w2.gcmn) v(xl_w2.gcmp) v(xl_w2.ggnd) v(xl_w2.gref) v(xl_w2.xd.xic.foot)
+ v(xl_w2.xd.xnr.foot) v(xl_w2.xd.xnr.mid) v(xl_w2.xd.xog.mid) v(xl_w32.gcmn) v(xl_w32.gcmp)
+ v(xl_w32.ggnd) v(xl_w32.gref) v(xl_w32.xd.xic.foot) v(xl_w32.xd.xnr.foot) v(xl_w32.xd.xnr.mid)
+ v(xl_w32.xd.xog.mid) v(xl_w4.gcmn) v(xl_w4.gcmp) v(xl_w4.ggnd) v(xl_w4.gref)
+ v(xl_w4.xd.xic.foot) v(xl_w4.xd.xnr.foot) v(xl_w4.xd.xnr.mid) v(xl_w4.xd.xog.mid)
+ v(xl_w8.gcmn) v(xl_w8.gcmp) v(xl_w8.ggnd) v(xl_w8.gref) v(xl_w8.xd.xic.foot)
+ v(xl_w8.xd.xnr.foot) v(xl_w8.xd.xnr.mid) v(xl_w8.xd.xog.mid) v(xm0.gaq) v(xm0.gcmn)
+ v(xm0.gcmp) v(xm0.ggnd) v(xm0.gref) v(xm0.xd.aqb) v(xm0.xd.xic.foot) v(xm0.xd.xna.mid)
+ v(xm0.xd.xnr.foot) v(xm0.xd.xnr.mid) v(xm0.xd.xoa.mid) v(xm0.xd.xog.lower) v(xm0.xd.xog.upper)
+ v(xm_m0.gaq) v(xm_m0.gcmn) v(xm_m0.gcmp) v(xm_m0.ggnd) v(xm_m0.gref) v(xm_m0.xd.aqb)
+ v(xm_m0.xd.xic.foot) v(xm_m0.xd.xna.mid) v(xm_m0.xd.xnr.foot) v(xm_m0.xd.xnr.mid)
+ v(xm_m0.xd.xoa.mid) v(xm_m0.xd.xog.lower) v(xm_m0.xd.xog.upper) v(xm_w1.gcmn) v(xm_w1.gcmp)
+ v(xm_w1.ggnd) v(xm_w1.gref) v(xm_w1.xd.xic.foot) v(xm_w1.xd.xnr.foot) v(xm_w1.xd.xnr.mid)
+ v(xm_w1.xd.xog.mid) v(xm_w16.gcmn) v(xm_w16.gcmp) v(xm_w16.ggnd) v(xm_w16.gref)
+ v(xm_w16.xd.xic.foot) v(xm_w16.xd.xnr.foot) v(xm_w16.xd.xnr.mid) v(xm_w16.xd.xog.mid)
+ v(xm_w2.gcmn) v(xm_w2.gcmp) v(xm_w2.ggnd) v(xm_w2.gref) v(xm_w2.xd.xic.foot)
+ v(xm_w2.xd.xnr.foot) v(xm_w2.xd.xnr.mid) v(xm_w2.xd.xog.mid) v(xm_w32.gcmn) v(xm_w32.gcmp)
+ v(xm_w32.ggnd) v(xm_w32.gref) v(xm_w32.xd.xic.foot) v(xm_w32.xd.xnr.foot) v(xm_w32.xd.xnr.mid)
+ v(xm_w32.xd.xog.mid) v(xm_w4.gcmn) v(xm_w4.gcmp) v(xm_w4.ggnd) v(xm_w4.gref)
+ v(xm_w4.xd.xic.foot) v(xm_w4.xd.xnr.foot) v(xm_w4.xd.xnr.mid) v(xm_w4.xd.xog.mid)
+ v(xm_w8.gcmn) v(xm_w8.gcmp) v(xm_w8.ggnd) v(xm_w8.gref) v(xm_w8.xd.xic.foot)
+ v(xm_w8.xd.xnr.foot) v(xm_w8.xd.xnr.mid) v(xm_w8.xd.xog.mid) v(xw1.gcmn) v(xw1.gcmp)
+ v(xw1.ggnd) v(xw1.gref) v(xw1.xd.xic.foot) v(xw1.xd.xnr.foot) v(xw1.xd.xnr.mid)
+ v(xw1.xd.xog.mid) v(xw16.gcmn) v(xw16.gcmp) v(xw16.ggnd) v(xw16.gref) v(xw16.xd.xic.foot)
+ v(xw16.xd.xnr.foot) v(xw16.xd.xnr.mid) v(xw16.xd.xog.mid) v(xw2.gcmn) v(xw2.gcmp) v(xw2.ggnd)
+ v(xw2.gref) v(xw2.xd.xic.foot) v(xw2.xd.xnr.foot) v(xw2.xd.xnr.mid) v(xw2.xd.xog.mid)
+ v(xw32.gcmn) v(xw32.gcmp) v(xw32.ggnd) v(xw32.gref) v(xw32.xd.xic.foot) v(xw32.xd.xnr.foot)
+ v(xw32.xd.xnr.mid) v(xw32.xd.xog.mid) v(xw4.gcmn) v(xw4.gcmp) v(xw4.ggnd) v(xw4.gref)
+ v(xw4.xd.xic.foot) v(xw4.xd.xnr.foot) v(xw4.xd.xnr.mid) v(xw4.xd.xog.mid) v(xw8.gcmn)
+ v(xw8.gcmp) v(xw8.ggnd) v(xw8.gref) v(xw8.xd.xic.foot) v(xw8.xd.xnr.foot) v(xw8.xd.xnr.mid)
+ v(xw8.xd.xog.mid)
tran 5n 12.5u
set filetype=ascii
write drivers.raw v(sel) i(vvref_w32) i(vvcm_w32) i(vvref_w16) i(vvcm_w16) i(vvref_w8)
+ i(vvcm_w8) i(vvref_w4) i(vvcm_w4) i(vvref_w2) i(vvcm_w2) i(vvref_w1) i(vvcm_w1) i(vvref_m0)
+ i(vvcm_m0) i(vvaq_m0) i(vvref_l0) i(vvcm_l0) i(vvaq_l0)
* Write every driver MOS terminal for the stress figures, in binary to keep the file small
set filetype=binary
write stress.raw v(bp_l0) v(bp_l_l0) v(bp_l_w1) v(bp_l_w16) v(bp_l_w2) v(bp_l_w32) v(bp_l_w4)
+ v(bp_l_w8) v(bp_m0) v(bp_m_m0) v(bp_m_w1) v(bp_m_w16) v(bp_m_w2) v(bp_m_w32) v(bp_m_w4)
+ v(bp_m_w8) v(bp_w1) v(bp_w16) v(bp_w2) v(bp_w32) v(bp_w4) v(bp_w8) v(l0_cm) v(l0_ref) v(l_cm)
+ v(l_ref) v(m0_aq) v(m0_cm) v(m0_ref) v(m_cm) v(m_ref) v(sel) v(vaq_l0) v(vaq_m0) v(vaq_seq)
+ v(vcm_l0) v(vcm_m0) v(vcm_seq) v(vcm_w1) v(vcm_w16) v(vcm_w2) v(vcm_w32) v(vcm_w4) v(vcm_w8)
+ v(vdd) v(vdd_seq) v(vref_l0) v(vref_m0) v(vref_seq) v(vref_w1) v(vref_w16) v(vref_w2)
+ v(vref_w32) v(vref_w4) v(vref_w8) v(xl0.gaq) v(xl0.gcmn) v(xl0.gcmp) v(xl0.gref)
+ v(xl0.xd.xic.foot) v(xl0.xd.xnr.foot) v(xl0.xd.xnr.mid) v(xl0.xd.xoa.mid) v(xl_l0.gaq)
+ v(xl_l0.gcmn) v(xl_l0.gcmp) v(xl_l0.gref) v(xl_l0.xd.xic.foot) v(xl_l0.xd.xnr.foot)
+ v(xl_l0.xd.xnr.mid) v(xl_l0.xd.xoa.mid) v(xl_w1.gcmn) v(xl_w1.gcmp) v(xl_w1.ggnd)
+ v(xl_w1.gref) v(xl_w1.xd.xic.foot) v(xl_w1.xd.xnr.foot) v(xl_w1.xd.xnr.mid)
+ v(xl_w1.xd.xog.mid) v(xl_w16.gcmn) v(xl_w16.gcmp) v(xl_w16.ggnd) v(xl_w16.gref)
+ v(xl_w16.xd.xic.foot) v(xl_w16.xd.xnr.foot) v(xl_w16.xd.xnr.mid) v(xl_w16.xd.xog.mid)
+ v(xl_w2.gcmn) v(xl_w2.gcmp) v(xl_w2.ggnd) v(xl_w2.gref) v(xl_w2.xd.xic.foot)
+ v(xl_w2.xd.xnr.foot) v(xl_w2.xd.xnr.mid) v(xl_w2.xd.xog.mid) v(xl_w32.gcmn) v(xl_w32.gcmp)
+ v(xl_w32.ggnd) v(xl_w32.gref) v(xl_w32.xd.xic.foot) v(xl_w32.xd.xnr.foot) v(xl_w32.xd.xnr.mid)
+ v(xl_w32.xd.xog.mid) v(xl_w4.gcmn) v(xl_w4.gcmp) v(xl_w4.ggnd) v(xl_w4.gref)
+ v(xl_w4.xd.xic.foot) v(xl_w4.xd.xnr.foot) v(xl_w4.xd.xnr.mid) v(xl_w4.xd.xog.mid)
+ v(xl_w8.gcmn) v(xl_w8.gcmp) v(xl_w8.ggnd) v(xl_w8.gref) v(xl_w8.xd.xic.foot)
+ v(xl_w8.xd.xnr.foot) v(xl_w8.xd.xnr.mid) v(xl_w8.xd.xog.mid) v(xm0.gaq) v(xm0.gcmn)
+ v(xm0.gcmp) v(xm0.ggnd) v(xm0.gref) v(xm0.xd.aqb) v(xm0.xd.xic.foot) v(xm0.xd.xna.mid)
+ v(xm0.xd.xnr.foot) v(xm0.xd.xnr.mid) v(xm0.xd.xoa.mid) v(xm0.xd.xog.lower) v(xm0.xd.xog.upper)
+ v(xm_m0.gaq) v(xm_m0.gcmn) v(xm_m0.gcmp) v(xm_m0.ggnd) v(xm_m0.gref) v(xm_m0.xd.aqb)
+ v(xm_m0.xd.xic.foot) v(xm_m0.xd.xna.mid) v(xm_m0.xd.xnr.foot) v(xm_m0.xd.xnr.mid)
+ v(xm_m0.xd.xoa.mid) v(xm_m0.xd.xog.lower) v(xm_m0.xd.xog.upper) v(xm_w1.gcmn) v(xm_w1.gcmp)
+ v(xm_w1.ggnd) v(xm_w1.gref) v(xm_w1.xd.xic.foot) v(xm_w1.xd.xnr.foot) v(xm_w1.xd.xnr.mid)
+ v(xm_w1.xd.xog.mid) v(xm_w16.gcmn) v(xm_w16.gcmp) v(xm_w16.ggnd) v(xm_w16.gref)
+ v(xm_w16.xd.xic.foot) v(xm_w16.xd.xnr.foot) v(xm_w16.xd.xnr.mid) v(xm_w16.xd.xog.mid)
+ v(xm_w2.gcmn) v(xm_w2.gcmp) v(xm_w2.ggnd) v(xm_w2.gref) v(xm_w2.xd.xic.foot)
+ v(xm_w2.xd.xnr.foot) v(xm_w2.xd.xnr.mid) v(xm_w2.xd.xog.mid) v(xm_w32.gcmn) v(xm_w32.gcmp)
+ v(xm_w32.ggnd) v(xm_w32.gref) v(xm_w32.xd.xic.foot) v(xm_w32.xd.xnr.foot) v(xm_w32.xd.xnr.mid)
+ v(xm_w32.xd.xog.mid) v(xm_w4.gcmn) v(xm_w4.gcmp) v(xm_w4.ggnd) v(xm_w4.gref)
+ v(xm_w4.xd.xic.foot) v(xm_w4.xd.xnr.foot) v(xm_w4.xd.xnr.mid) v(xm_w4.xd.xog.mid)
+ v(xm_w8.gcmn) v(xm_w8.gcmp) v(xm_w8.ggnd) v(xm_w8.gref) v(xm_w8.xd.xic.foot)
+ v(xm_w8.xd.xnr.foot) v(xm_w8.xd.xnr.mid) v(xm_w8.xd.xog.mid) v(xw1.gcmn) v(xw1.gcmp)
+ v(xw1.ggnd) v(xw1.gref) v(xw1.xd.xic.foot) v(xw1.xd.xnr.foot) v(xw1.xd.xnr.mid)
+ v(xw1.xd.xog.mid) v(xw16.gcmn) v(xw16.gcmp) v(xw16.ggnd) v(xw16.gref) v(xw16.xd.xic.foot)
+ v(xw16.xd.xnr.foot) v(xw16.xd.xnr.mid) v(xw16.xd.xog.mid) v(xw2.gcmn) v(xw2.gcmp) v(xw2.ggnd)
+ v(xw2.gref) v(xw2.xd.xic.foot) v(xw2.xd.xnr.foot) v(xw2.xd.xnr.mid) v(xw2.xd.xog.mid)
+ v(xw32.gcmn) v(xw32.gcmp) v(xw32.ggnd) v(xw32.gref) v(xw32.xd.xic.foot) v(xw32.xd.xnr.foot)
+ v(xw32.xd.xnr.mid) v(xw32.xd.xog.mid) v(xw4.gcmn) v(xw4.gcmp) v(xw4.ggnd) v(xw4.gref)
+ v(xw4.xd.xic.foot) v(xw4.xd.xnr.foot) v(xw4.xd.xnr.mid) v(xw4.xd.xog.mid) v(xw8.gcmn)
+ v(xw8.gcmp) v(xw8.ggnd) v(xw8.gref) v(xw8.xd.xic.foot) v(xw8.xd.xnr.foot) v(xw8.xd.xnr.mid)
+ v(xw8.xd.xog.mid)
.endc
.end
