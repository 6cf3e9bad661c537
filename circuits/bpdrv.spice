* BOTAQ bottom-plate drivers

* Select buffer stage
* 0.15u/0.3u drives up to 4.5 um of switch gate (about 10 fF) in 1 to 2 ns, far inside the
* 1.56 us settling half, and keeps the select energy and crowbar charge small.
.subckt bpdrv_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends bpdrv_inv

* Switch to VREF, PMOS: full VGS at every corner, so sized for charge only
.subckt bpdrv_sw_ref SEL BP VREF VDD VSS w=0.15u
XI SEL SELB VDD VSS bpdrv_inv
XMP BP SELB VREF VDD sg13_lv_pmos w={w} l=0.13u ng=1 as={w*0.29e-6} ad={w*0.29e-6} ps={2*w+0.58e-6} pd={2*w+0.58e-6}
.ends bpdrv_sw_ref

* Switch to a low level (VSS or VAQ), NMOS
.subckt bpdrv_sw_low SEL BP LOW VDD VSS w=0.15u
XI1 SEL SELB VDD VSS bpdrv_inv
XI2 SELB SELD VDD VSS bpdrv_inv
XMN BP SELD LOW VSS sg13_lv_nmos w={w} l=0.13u ng=1 as={w*0.29e-6} ad={w*0.29e-6} ps={2*w+0.58e-6} pd={2*w+0.58e-6}
.ends bpdrv_sw_low

* Transmission gate to VCM
* Each device sees only VDD/2 of overdrive, near threshold at the slow corner,
* so both halves are as wide as the group's weight needs for settling.
.subckt bpdrv_sw_cm SEL BP VCM VDD VSS w=0.15u
XI1 SEL SELB VDD VSS bpdrv_inv
XI2 SELB SELD VDD VSS bpdrv_inv
XMN BP SELD VCM VSS sg13_lv_nmos w={w} l=0.13u ng=1 as={w*0.29e-6} ad={w*0.29e-6} ps={2*w+0.58e-6} pd={2*w+0.58e-6}
XMP BP SELB VCM VDD sg13_lv_pmos w={w} l=0.13u ng=1 as={w*0.29e-6} ad={w*0.29e-6} ps={2*w+0.58e-6} pd={2*w+0.58e-6}
.ends bpdrv_sw_cm

* REF, CM and GND drivers, widths scaled with the weight
* Per unit capacitor: 1/16 um of REF PMOS, 1/8 um of each VCM transmission-gate half and
* 1/32 um of GND NMOS, rounded to the 0.15u minimum. The REF and GND switches see the
* full supply as overdrive; the VCM gate sees half of it, so it is twice as wide. The D9
* step then settles to about 0.06 LSB at the next comparison at the slow corner (settle bench).
.subckt bpdrv_rcg_w32 SELREF SELCM SELGND BP VREF VCM VDD VSS
XR SELREF BP VREF VDD VSS bpdrv_sw_ref w=2u
XC SELCM BP VCM VDD VSS bpdrv_sw_cm w=4u
XG SELGND BP VSS VDD VSS bpdrv_sw_low w=1u
.ends bpdrv_rcg_w32

.subckt bpdrv_rcg_w16 SELREF SELCM SELGND BP VREF VCM VDD VSS
XR SELREF BP VREF VDD VSS bpdrv_sw_ref w=1u
XC SELCM BP VCM VDD VSS bpdrv_sw_cm w=2u
XG SELGND BP VSS VDD VSS bpdrv_sw_low w=0.5u
.ends bpdrv_rcg_w16

.subckt bpdrv_rcg_w8 SELREF SELCM SELGND BP VREF VCM VDD VSS
XR SELREF BP VREF VDD VSS bpdrv_sw_ref w=0.5u
XC SELCM BP VCM VDD VSS bpdrv_sw_cm w=1u
XG SELGND BP VSS VDD VSS bpdrv_sw_low w=0.3u
.ends bpdrv_rcg_w8

.subckt bpdrv_rcg_w4 SELREF SELCM SELGND BP VREF VCM VDD VSS
XR SELREF BP VREF VDD VSS bpdrv_sw_ref w=0.3u
XC SELCM BP VCM VDD VSS bpdrv_sw_cm w=0.5u
XG SELGND BP VSS VDD VSS bpdrv_sw_low w=0.15u
.ends bpdrv_rcg_w4

* Two units and one unit: minimum devices already settle in nanoseconds
.subckt bpdrv_rcg_w2 SELREF SELCM SELGND BP VREF VCM VDD VSS
XR SELREF BP VREF VDD VSS bpdrv_sw_ref w=0.15u
XC SELCM BP VCM VDD VSS bpdrv_sw_cm w=0.3u
XG SELGND BP VSS VDD VSS bpdrv_sw_low w=0.15u
.ends bpdrv_rcg_w2

.subckt bpdrv_rcg_w1 SELREF SELCM SELGND BP VREF VCM VDD VSS
XR SELREF BP VREF VDD VSS bpdrv_sw_ref w=0.15u
XC SELCM BP VCM VDD VSS bpdrv_sw_cm w=0.15u
XG SELGND BP VSS VDD VSS bpdrv_sw_low w=0.15u
.ends bpdrv_rcg_w1

* Dummy M0: REF, CM, AQ and GND
.subckt bpdrv_m0 SELREF SELCM SELAQ SELGND BP VREF VCM VAQ VDD VSS
XR SELREF BP VREF VDD VSS bpdrv_sw_ref w=0.15u
XC SELCM BP VCM VDD VSS bpdrv_sw_cm w=0.15u
XA SELAQ BP VAQ VDD VSS bpdrv_sw_low w=0.15u
XG SELGND BP VSS VDD VSS bpdrv_sw_low w=0.15u
.ends bpdrv_m0

* Dummy L0: REF, CM and AQ
.subckt bpdrv_l0 SELREF SELCM SELAQ BP VREF VCM VAQ VDD VSS
XR SELREF BP VREF VDD VSS bpdrv_sw_ref w=0.15u
XC SELCM BP VCM VDD VSS bpdrv_sw_cm w=0.15u
XA SELAQ BP VAQ VDD VSS bpdrv_sw_low w=0.15u
.ends bpdrv_l0
