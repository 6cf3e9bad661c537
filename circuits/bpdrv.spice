* BOTAQ bottom-plate drivers

* Gates of the select decode
* Every gate that drives a switch turns it off through short devices and on through a
* 1 um long one, so a switch turns on several times slower than it turns off at every corner.
* 0.3u/0.13u moves up to 4 um of switch gate (about 10 fF) and its capacitor fast enough
* that no edge of the steps bench passes more than 0.03 fC from one reference to another.
* Each long NMOS has a 0.15u/0.13u device on the same input under it. At the fast corner
* the kit's 0.15u/1u lv NMOS leaks 3.7 nA when off, against 0.29 nA at 0.13u and 0.12 nA
* for the pair, and most of these gates rest with it off. With the pair and the longer
* switches, REF and CM turn on about 0.1 ns later at the slow corner in the 32 unit driver.
* The long lv PMOS leaks less than a short one and stands alone.
* A select edge of 0.1 ns turns a long device off before its channel charge can drain to the
* held side, so about 1 fC lands on each node beside it. A node pushed beyond a rail puts more
* than 1.5 V across the device next to it, so every switch gate and every stack node that floats
* beside a long device or under a select input carries a kit MIM capacitor to VSS. No node then
* leaves the rails by more than 0.16 V. The MID node of bpdrv_nand2_pgate stays within that
* without one.
* Every capacitor on a node that swings is charged from VDD at each plate move, so each is sized
* to its own kick and no larger. FOOT keeps 10 fF, because it sets the largest Vds at the fast
* corner. The stack nodes of the PMOS pull-ups are kicked only when two selects rise together,
* which the sequencer never does, and take 4 fF (7 fF in bpdrv_nor3_ngate, whose long device
* kicks two nodes). The NMOS stack node of bpdrv_nand2 takes 2 fF, the kit's smallest MIM. The
* switch gates take 2 fF in the 16 and 32 unit drivers, whose own switch gates already hold
* several fF, and 6 fF in the smaller ones. With 2 fF in the 8 unit driver, or 3.6 fF in the 4
* unit one, the plate rose up to 0.17 V above VDD in the whole circuit at the fast corner, 1.48
* to 1.49 V across its GND switch, as its REF gate was kicked towards off.
* A device holding FOOT at VDD would do the same, but the short NMOS under it would then leak
* 0.29 nA in place of 0.12.
* Each MIM has its first terminal on VSS, so the kit model's 55 mohm series resistor hangs on the
* rail. On a floating stack node it left a node that the operating point of the settle bench could
* not solve at the slow corner.

* PMOS switch gate: rises fast, falls slowly
.subckt bpdrv_inv_pgate A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMN Y A FOOT VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMNF FOOT A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCF VSS FOOT cap_cmim w=2.6u l=2.6u
.ends bpdrv_inv_pgate

* NMOS switch gate: falls fast, rises slowly
.subckt bpdrv_inv_ngate A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP Y A VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends bpdrv_inv_ngate

* PMOS switch gate, low only while A and B are both high
* The pull-up on A, twice as wide, holds Y high until A is near VDD, so a rising A turns
* the NMOS switches off (bpdrv_nor2_ngate) well before this switch starts to turn on. The
* long device on A alone sets the slow fall, so the one in series on B stays short.
* Both pull-ups are off on every L plate in reset. The drivers of 8 units and fewer, with
* at most 0.65 um of REF switch, take wf = 0.15u, which halves that leakage at the fast
* corner. The inverters and the NOR pull-downs stay at 0.3u, because narrower ones let GND
* turn on less than 50 ps after CM turns off at the slow corner, or even before.
.subckt bpdrv_nand2_pgate A B Y VDD VSS wf=0.3u
XMPA Y A VDD VDD sg13_lv_pmos w={2*wf} l=0.13u ng=1 as={2*wf*0.29e-6} ad={2*wf*0.29e-6} ps={2*2*wf+0.58e-6} pd={2*2*wf+0.58e-6}
XMPB Y B VDD VDD sg13_lv_pmos w={wf} l=0.13u ng=1 as={wf*0.29e-6} ad={wf*0.29e-6} ps={2*wf+0.58e-6} pd={2*wf+0.58e-6}
XMNA Y A FOOT VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMNF FOOT A MID VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMNB MID B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCF VSS FOOT cap_cmim w=2.6u l=2.6u
.ends bpdrv_nand2_pgate

* NMOS switch gate, high only while A and B are both low
* The long device on A alone sets the slow rise, so the one in series on B stays short and
* at the minimum width. When A and B rise together, as from a power-up select state, the long
* device lifts MID above VDD unless its capacitor holds it.
.subckt bpdrv_nor2_ngate A B Y VDD VSS
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPA Y A MID VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMPB MID B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCM VSS MID cap_cmim w=1.6u l=1.6u
.ends bpdrv_nor2_ngate

* NMOS switch gate, high only while A, B and C are all low
* The long device on A sets the slow rise, as in bpdrv_nor2_ngate.
.subckt bpdrv_nor3_ngate A B C Y VDD VSS
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMNC Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPA Y A UPPER VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMPB UPPER B LOWER VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMPC LOWER C VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCU VSS UPPER cap_cmim w=2.2u l=2.2u
XCL VSS LOWER cap_cmim w=2.2u l=2.2u
.ends bpdrv_nor3_ngate

* Enable inside the M0 decode, driving gate inputs only, so 0.15u NMOS and 0.3u PMOS do
.subckt bpdrv_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPB Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMNA Y A MID VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMNB MID B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCM VSS MID cap_cmim w=1.14u l=1.14u
.ends bpdrv_nand2

* Select decode, priority CM over REF over AQ, and the plate's lowest level as its rest
* The REF switch is enabled by the CM PMOS gate, so a falling GCMP turns REF off long
* before it is low enough to turn the CM PMOS on, and a rising GCMP must pass VDD minus a
* threshold, where GCMN has already fallen, before REF can turn on. The lowest level (GND,
* or Vaq on L0) is on whenever no higher select is high, so its own select input is not
* used and costs no gates. SELREF and SELCM pull its gate low directly. The decode has no
* loop, so any select state, known or not, gives one gate pattern.
* Without their capacitors the switch gates of the small drivers are kicked 0.3 to 0.45 V
* beyond a rail at their neighbours' edges (GCMN above VDD as GCMP rises, GREF and GGND below
* VSS as SELREF falls, GCMP below VSS as SELCM falls). Each driver places its own gate
* capacitors, sized to its switches.
.subckt bpdrv_decode_rcg SELREF SELCM SELGND GREF GCMN GCMP GGND VDD VSS wf=0.3u
XIC SELCM GCMP VDD VSS bpdrv_inv_pgate
XIN GCMP GCMN VDD VSS bpdrv_inv_ngate
XNR SELREF GCMP GREF VDD VSS bpdrv_nand2_pgate wf={wf}
XOG SELCM SELREF GGND VDD VSS bpdrv_nor2_ngate
.ends bpdrv_decode_rcg

* M0 has both Vaq and GND, so Vaq takes its select, enabled by GCMP like REF
.subckt bpdrv_decode_m0 SELREF SELCM SELAQ SELGND GREF GCMN GCMP GAQ GGND VDD VSS wf=0.3u
XIC SELCM GCMP VDD VSS bpdrv_inv_pgate
XIN GCMP GCMN VDD VSS bpdrv_inv_ngate
XNR SELREF GCMP GREF VDD VSS bpdrv_nand2_pgate wf={wf}
XNA SELAQ GCMP AQB VDD VSS bpdrv_nand2
XOA AQB SELREF GAQ VDD VSS bpdrv_nor2_ngate
XOG SELCM SELREF SELAQ GGND VDD VSS bpdrv_nor3_ngate
.ends bpdrv_decode_m0

.subckt bpdrv_decode_l0 SELREF SELCM SELAQ GREF GCMN GCMP GAQ VDD VSS wf=0.3u
XIC SELCM GCMP VDD VSS bpdrv_inv_pgate
XIN GCMP GCMN VDD VSS bpdrv_inv_ngate
XNR SELREF GCMP GREF VDD VSS bpdrv_nand2_pgate wf={wf}
XOA SELCM SELREF GAQ VDD VSS bpdrv_nor2_ngate
.ends bpdrv_decode_l0

* Switch to VREF, PMOS: full VGS at every corner, so sized for charge only
* 0.18u: the switch is off on every M plate in reset, and there it leaks a third of a
* 0.13u device's current at the fast corner. 1.3 times the 0.13u width keeps the slow drive.
.subckt bpdrv_sw_ref GATE BP VREF VDD w=0.15u
XMP BP GATE VREF VDD sg13_lv_pmos w={w} l=0.18u ng=1 as={w*0.29e-6} ad={w*0.29e-6} ps={2*w+0.58e-6} pd={2*w+0.58e-6}
.ends bpdrv_sw_ref

* Switch to a low level (VSS or VAQ), NMOS
.subckt bpdrv_sw_low GATE BP LOW VSS w=0.15u
XMN BP GATE LOW VSS sg13_lv_nmos w={w} l=0.13u ng=1 as={w*0.29e-6} ad={w*0.29e-6} ps={2*w+0.58e-6} pd={2*w+0.58e-6}
.ends bpdrv_sw_low

* Transmission gate to VCM
* Each device sees only VDD/2 of overdrive, near threshold at the slow corner,
* so both halves are as wide as the group's weight needs for settling.
* PMOS at 0.18u: from an L plate at VREF in reset it leaks 1.8 nA a 4 um against 4.7 nA
* at 0.13u at the fast corner, and it drives no less at the slow corner.
.subckt bpdrv_sw_cm GATEN GATEP BP VCM VDD VSS w=0.15u
XMN BP GATEN VCM VSS sg13_lv_nmos w={w} l=0.13u ng=1 as={w*0.29e-6} ad={w*0.29e-6} ps={2*w+0.58e-6} pd={2*w+0.58e-6}
XMP BP GATEP VCM VDD sg13_lv_pmos w={w} l=0.18u ng=1 as={w*0.29e-6} ad={w*0.29e-6} ps={2*w+0.58e-6} pd={2*w+0.58e-6}
.ends bpdrv_sw_cm

* REF, CM and GND drivers, widths scaled with the weight
* Per unit capacitor: 1/12 um of REF PMOS, 1/8 um of each VCM transmission-gate half and
* 1/32 um of GND NMOS, rounded to the 0.15u minimum. The REF and GND switches see the
* full supply as overdrive; the VCM gate sees half of it, so it is twice as wide. The D9
* step then settles to about 0.06 LSB at the next comparison at the slow corner (settle bench).
.subckt bpdrv_rcg_w32 SELREF SELCM SELGND BP VREF VCM VDD VSS
XD SELREF SELCM SELGND GREF GCMN GCMP GGND VDD VSS bpdrv_decode_rcg
XR GREF BP VREF VDD bpdrv_sw_ref w=2.6u
XC GCMN GCMP BP VCM VDD VSS bpdrv_sw_cm w=4u
XG GGND BP VSS VSS bpdrv_sw_low w=1u
XCcmp VSS GCMP cap_cmim w=1.14u l=1.14u
XCref VSS GREF cap_cmim w=1.14u l=1.14u
XCcmn VSS GCMN cap_cmim w=1.14u l=1.14u
XCgnd VSS GGND cap_cmim w=1.14u l=1.14u
.ends bpdrv_rcg_w32

.subckt bpdrv_rcg_w16 SELREF SELCM SELGND BP VREF VCM VDD VSS
XD SELREF SELCM SELGND GREF GCMN GCMP GGND VDD VSS bpdrv_decode_rcg
XR GREF BP VREF VDD bpdrv_sw_ref w=1.3u
XC GCMN GCMP BP VCM VDD VSS bpdrv_sw_cm w=2u
XG GGND BP VSS VSS bpdrv_sw_low w=0.5u
XCcmp VSS GCMP cap_cmim w=1.14u l=1.14u
XCref VSS GREF cap_cmim w=1.14u l=1.14u
XCcmn VSS GCMN cap_cmim w=1.14u l=1.14u
XCgnd VSS GGND cap_cmim w=1.14u l=1.14u
.ends bpdrv_rcg_w16

.subckt bpdrv_rcg_w8 SELREF SELCM SELGND BP VREF VCM VDD VSS
XD SELREF SELCM SELGND GREF GCMN GCMP GGND VDD VSS bpdrv_decode_rcg wf=0.15u
XR GREF BP VREF VDD bpdrv_sw_ref w=0.65u
XC GCMN GCMP BP VCM VDD VSS bpdrv_sw_cm w=1u
XG GGND BP VSS VSS bpdrv_sw_low w=0.3u
XCcmp VSS GCMP cap_cmim w=2u l=2u
XCref VSS GREF cap_cmim w=2u l=2u
XCcmn VSS GCMN cap_cmim w=2u l=2u
XCgnd VSS GGND cap_cmim w=2u l=2u
.ends bpdrv_rcg_w8

.subckt bpdrv_rcg_w4 SELREF SELCM SELGND BP VREF VCM VDD VSS
XD SELREF SELCM SELGND GREF GCMN GCMP GGND VDD VSS bpdrv_decode_rcg wf=0.15u
XR GREF BP VREF VDD bpdrv_sw_ref w=0.4u
XC GCMN GCMP BP VCM VDD VSS bpdrv_sw_cm w=0.5u
XG GGND BP VSS VSS bpdrv_sw_low w=0.15u
XCcmp VSS GCMP cap_cmim w=2u l=2u
XCref VSS GREF cap_cmim w=2u l=2u
XCcmn VSS GCMN cap_cmim w=2u l=2u
XCgnd VSS GGND cap_cmim w=2u l=2u
.ends bpdrv_rcg_w4

* Two units and one unit: minimum devices already settle in nanoseconds
.subckt bpdrv_rcg_w2 SELREF SELCM SELGND BP VREF VCM VDD VSS
XD SELREF SELCM SELGND GREF GCMN GCMP GGND VDD VSS bpdrv_decode_rcg wf=0.15u
XR GREF BP VREF VDD bpdrv_sw_ref w=0.15u
XC GCMN GCMP BP VCM VDD VSS bpdrv_sw_cm w=0.3u
XG GGND BP VSS VSS bpdrv_sw_low w=0.15u
XCcmp VSS GCMP cap_cmim w=2u l=2u
XCref VSS GREF cap_cmim w=2u l=2u
XCcmn VSS GCMN cap_cmim w=2u l=2u
XCgnd VSS GGND cap_cmim w=2u l=2u
.ends bpdrv_rcg_w2

.subckt bpdrv_rcg_w1 SELREF SELCM SELGND BP VREF VCM VDD VSS
XD SELREF SELCM SELGND GREF GCMN GCMP GGND VDD VSS bpdrv_decode_rcg wf=0.15u
XR GREF BP VREF VDD bpdrv_sw_ref w=0.15u
XC GCMN GCMP BP VCM VDD VSS bpdrv_sw_cm w=0.15u
XG GGND BP VSS VSS bpdrv_sw_low w=0.15u
XCcmp VSS GCMP cap_cmim w=1.5u l=1.5u
XCref VSS GREF cap_cmim w=1.5u l=1.5u
XCcmn VSS GCMN cap_cmim w=1.5u l=1.5u
XCgnd VSS GGND cap_cmim w=1.5u l=1.5u
.ends bpdrv_rcg_w1

* Dummy M0: REF, CM, AQ and GND
.subckt bpdrv_m0 SELREF SELCM SELAQ SELGND BP VREF VCM VAQ VDD VSS
XD SELREF SELCM SELAQ SELGND GREF GCMN GCMP GAQ GGND VDD VSS bpdrv_decode_m0 wf=0.15u
XR GREF BP VREF VDD bpdrv_sw_ref w=0.15u
XC GCMN GCMP BP VCM VDD VSS bpdrv_sw_cm w=0.15u
XA GAQ BP VAQ VSS bpdrv_sw_low w=0.15u
XG GGND BP VSS VSS bpdrv_sw_low w=0.15u
XCcmp VSS GCMP cap_cmim w=2u l=2u
XCref VSS GREF cap_cmim w=2u l=2u
XCcmn VSS GCMN cap_cmim w=2u l=2u
XCaq VSS GAQ cap_cmim w=2u l=2u
XCgnd VSS GGND cap_cmim w=2u l=2u
.ends bpdrv_m0

* Dummy L0: REF, CM and AQ
.subckt bpdrv_l0 SELREF SELCM SELAQ BP VREF VCM VAQ VDD VSS
XD SELREF SELCM SELAQ GREF GCMN GCMP GAQ VDD VSS bpdrv_decode_l0 wf=0.15u
XR GREF BP VREF VDD bpdrv_sw_ref w=0.15u
XC GCMN GCMP BP VCM VDD VSS bpdrv_sw_cm w=0.15u
XA GAQ BP VAQ VSS bpdrv_sw_low w=0.15u
XCcmp VSS GCMP cap_cmim w=2u l=2u
XCref VSS GREF cap_cmim w=2u l=2u
XCcmn VSS GCMN cap_cmim w=2u l=2u
XCaq VSS GAQ cap_cmim w=2u l=2u
.ends bpdrv_l0
