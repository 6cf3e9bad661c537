* BOTAQ top level

* Bottom-plate drivers of both arrays
* The references and supplies come first. ngspice 45 turns a port past the hundredth
* into a parameter of the same name, so a late VDD would become {vdd}.
.subckt botaq_drivers VREF VCM VAQ VDD VSS
+ BPM6 BPM5 BPM4 BPM3 BPM2 BPM1 BPM0 BPL6 BPL5 BPL4 BPL3 BPL2 BPL1 BPL0
+ BNM6 BNM5 BNM4 BNM3 BNM2 BNM1 BNM0 BNL6 BNL5 BNL4 BNL3 BNL2 BNL1 BNL0
+ PM6R PM6C PM6G PM5R PM5C PM5G PM4R PM4C PM4G PM3R PM3C PM3G PM2R PM2C PM2G PM1R PM1C PM1G PM0R PM0C PM0A PM0G
+ PL6R PL6C PL6G PL5R PL5C PL5G PL4R PL4C PL4G PL3R PL3C PL3G PL2R PL2C PL2G PL1R PL1C PL1G PL0R PL0C PL0A
+ NM6R NM6C NM6G NM5R NM5C NM5G NM4R NM4C NM4G NM3R NM3C NM3G NM2R NM2C NM2G NM1R NM1C NM1G NM0R NM0C NM0A NM0G
+ NL6R NL6C NL6G NL5R NL5C NL5G NL4R NL4C NL4G NL3R NL3C NL3G NL2R NL2C NL2G NL1R NL1C NL1G NL0R NL0C NL0A

* P-side drivers
XDPM6 PM6R PM6C PM6G BPM6 VREF VCM VDD VSS bpdrv_rcg_w32
XDPM5 PM5R PM5C PM5G BPM5 VREF VCM VDD VSS bpdrv_rcg_w16
XDPM4 PM4R PM4C PM4G BPM4 VREF VCM VDD VSS bpdrv_rcg_w8
XDPM3 PM3R PM3C PM3G BPM3 VREF VCM VDD VSS bpdrv_rcg_w4
XDPM2 PM2R PM2C PM2G BPM2 VREF VCM VDD VSS bpdrv_rcg_w2
XDPM1 PM1R PM1C PM1G BPM1 VREF VCM VDD VSS bpdrv_rcg_w1
XDPM0 PM0R PM0C PM0A PM0G BPM0 VREF VCM VAQ VDD VSS bpdrv_m0
XDPL6 PL6R PL6C PL6G BPL6 VREF VCM VDD VSS bpdrv_rcg_w32
XDPL5 PL5R PL5C PL5G BPL5 VREF VCM VDD VSS bpdrv_rcg_w16
XDPL4 PL4R PL4C PL4G BPL4 VREF VCM VDD VSS bpdrv_rcg_w8
XDPL3 PL3R PL3C PL3G BPL3 VREF VCM VDD VSS bpdrv_rcg_w4
XDPL2 PL2R PL2C PL2G BPL2 VREF VCM VDD VSS bpdrv_rcg_w2
XDPL1 PL1R PL1C PL1G BPL1 VREF VCM VDD VSS bpdrv_rcg_w1
XDPL0 PL0R PL0C PL0A BPL0 VREF VCM VAQ VDD VSS bpdrv_l0

* N-side drivers
XDNM6 NM6R NM6C NM6G BNM6 VREF VCM VDD VSS bpdrv_rcg_w32
XDNM5 NM5R NM5C NM5G BNM5 VREF VCM VDD VSS bpdrv_rcg_w16
XDNM4 NM4R NM4C NM4G BNM4 VREF VCM VDD VSS bpdrv_rcg_w8
XDNM3 NM3R NM3C NM3G BNM3 VREF VCM VDD VSS bpdrv_rcg_w4
XDNM2 NM2R NM2C NM2G BNM2 VREF VCM VDD VSS bpdrv_rcg_w2
XDNM1 NM1R NM1C NM1G BNM1 VREF VCM VDD VSS bpdrv_rcg_w1
XDNM0 NM0R NM0C NM0A NM0G BNM0 VREF VCM VAQ VDD VSS bpdrv_m0
XDNL6 NL6R NL6C NL6G BNL6 VREF VCM VDD VSS bpdrv_rcg_w32
XDNL5 NL5R NL5C NL5G BNL5 VREF VCM VDD VSS bpdrv_rcg_w16
XDNL4 NL4R NL4C NL4G BNL4 VREF VCM VDD VSS bpdrv_rcg_w8
XDNL3 NL3R NL3C NL3G BNL3 VREF VCM VDD VSS bpdrv_rcg_w4
XDNL2 NL2R NL2C NL2G BNL2 VREF VCM VDD VSS bpdrv_rcg_w2
XDNL1 NL1R NL1C NL1G BNL1 VREF VCM VDD VSS bpdrv_rcg_w1
XDNL0 NL0R NL0C NL0A BNL0 VREF VCM VAQ VDD VSS bpdrv_l0
.ends botaq_drivers

* Converter
.subckt botaq VINP VINN VREF VCM VAQ CLK RST_N
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE VDD VSS

* Sampled front end
XFE VINP VINN TOPP TOPN
+ BPM6 BPM5 BPM4 BPM3 BPM2 BPM1 BPM0 BPL6 BPL5 BPL4 BPL3 BPL2 BPL1 BPL0
+ BNM6 BNM5 BNM4 BNM3 BNM2 BNM1 BNM0 BNL6 BNL5 BNL4 BNL3 BNL2 BNL1 BNL0
+ SMP VDD VSS frontend

* Comparator
XCMP TOPP TOPN CLK EN CMP CMPB VDD VSS comparator
Ccmp_est CMP VSS 3f $ estimate: output routing to the sequencer
Ccmpb_est CMPB VSS 3f $ estimate: output routing

* Bottom-plate drivers
XDRV VREF VCM VAQ VDD VSS
+ BPM6 BPM5 BPM4 BPM3 BPM2 BPM1 BPM0 BPL6 BPL5 BPL4 BPL3 BPL2 BPL1 BPL0
+ BNM6 BNM5 BNM4 BNM3 BNM2 BNM1 BNM0 BNL6 BNL5 BNL4 BNL3 BNL2 BNL1 BNL0
+ PM6R PM6C PM6G PM5R PM5C PM5G PM4R PM4C PM4G PM3R PM3C PM3G PM2R PM2C PM2G PM1R PM1C PM1G PM0R PM0C PM0A PM0G
+ PL6R PL6C PL6G PL5R PL5C PL5G PL4R PL4C PL4G PL3R PL3C PL3G PL2R PL2C PL2G PL1R PL1C PL1G PL0R PL0C PL0A
+ NM6R NM6C NM6G NM5R NM5C NM5G NM4R NM4C NM4G NM3R NM3C NM3G NM2R NM2C NM2G NM1R NM1C NM1G NM0R NM0C NM0A NM0G
+ NL6R NL6C NL6G NL5R NL5C NL5G NL4R NL4C NL4G NL3R NL3C NL3G NL2R NL2C NL2G NL1R NL1C NL1G NL0R NL0C NL0A
+ botaq_drivers

* Sequencer, in Icarus through d_cosim
* The bridges are the logic boundary: the sequencer is judged apart from the
* analog power, and every select enters its driver through the driver's own inverters.
AIN [CLK RST_N CMP] [dclk drst dcmp] seq_in
ASEQ [dclk drst dcmp]
+ [dSMP dEN dDONE dDOUT9 dDOUT8 dDOUT7 dDOUT6 dDOUT5 dDOUT4 dDOUT3 dDOUT2 dDOUT1 dDOUT0
+ dPM6R dPM6C dPM6G dPM5R dPM5C dPM5G dPM4R dPM4C dPM4G dPM3R dPM3C dPM3G dPM2R dPM2C dPM2G
+ dPM1R dPM1C dPM1G dPM0R dPM0C dPM0A dPM0G dPL6R dPL6C dPL6G dPL5R dPL5C dPL5G dPL4R dPL4C dPL4G
+ dPL3R dPL3C dPL3G dPL2R dPL2C dPL2G dPL1R dPL1C dPL1G dPL0R dPL0C dPL0A
+ dNM6R dNM6C dNM6G dNM5R dNM5C dNM5G dNM4R dNM4C dNM4G dNM3R dNM3C dNM3G dNM2R dNM2C dNM2G
+ dNM1R dNM1C dNM1G dNM0R dNM0C dNM0A dNM0G dNL6R dNL6C dNL6G dNL5R dNL5C dNL5G dNL4R dNL4C dNL4G
+ dNL3R dNL3C dNL3G dNL2R dNL2C dNL2G dNL1R dNL1C dNL1G dNL0R dNL0C dNL0A] seq
AOUT [dSMP dEN dDONE dDOUT9 dDOUT8 dDOUT7 dDOUT6 dDOUT5 dDOUT4 dDOUT3 dDOUT2 dDOUT1 dDOUT0
+ dPM6R dPM6C dPM6G dPM5R dPM5C dPM5G dPM4R dPM4C dPM4G dPM3R dPM3C dPM3G dPM2R dPM2C dPM2G
+ dPM1R dPM1C dPM1G dPM0R dPM0C dPM0A dPM0G dPL6R dPL6C dPL6G dPL5R dPL5C dPL5G dPL4R dPL4C dPL4G
+ dPL3R dPL3C dPL3G dPL2R dPL2C dPL2G dPL1R dPL1C dPL1G dPL0R dPL0C dPL0A
+ dNM6R dNM6C dNM6G dNM5R dNM5C dNM5G dNM4R dNM4C dNM4G dNM3R dNM3C dNM3G dNM2R dNM2C dNM2G
+ dNM1R dNM1C dNM1G dNM0R dNM0C dNM0A dNM0G dNL6R dNL6C dNL6G dNL5R dNL5C dNL5G dNL4R dNL4C dNL4G
+ dNL3R dNL3C dNL3G dNL2R dNL2C dNL2G dNL1R dNL1C dNL1G dNL0R dNL0C dNL0A]
+ [SMP EN DONE DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ PM6R PM6C PM6G PM5R PM5C PM5G PM4R PM4C PM4G PM3R PM3C PM3G PM2R PM2C PM2G
+ PM1R PM1C PM1G PM0R PM0C PM0A PM0G PL6R PL6C PL6G PL5R PL5C PL5G PL4R PL4C PL4G
+ PL3R PL3C PL3G PL2R PL2C PL2G PL1R PL1C PL1G PL0R PL0C PL0A
+ NM6R NM6C NM6G NM5R NM5C NM5G NM4R NM4C NM4G NM3R NM3C NM3G NM2R NM2C NM2G
+ NM1R NM1C NM1G NM0R NM0C NM0A NM0G NL6R NL6C NL6G NL5R NL5C NL5G NL4R NL4C NL4G
+ NL3R NL3C NL3G NL2R NL2C NL2G NL1R NL1C NL1G NL0R NL0C NL0A] seq_out

* One threshold for both levels: between two thresholds the bridge gives X,
* and Icarus takes 0-X-1 as two rising clock edges.
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
* Every output of the routed sequencer is driven by sg13g2_buf_1 into about 30 fF. Its fast
* Liberty gives 0.084 ns rising and 0.068 ns falling between 20 and 80 % there (0.130 and
* 0.099 ns typical, 0.201 and 0.164 ns slow). The bridge ramps over the whole swing, so it
* takes the fast figures over 0.6 at every corner, the edge that couples most.
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.14n t_fall=0.114n
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/botaq_seq.vvp"]
.ends botaq
