* BOTAQ front end

.subckt frontend VINP VINN TOPP TOPN
+ BPM6 BPM5 BPM4 BPM3 BPM2 BPM1 BPM0 BPL6 BPL5 BPL4 BPL3 BPL2 BPL1 BPL0
+ BNM6 BNM5 BNM4 BNM3 BNM2 BNM1 BNM0 BNL6 BNL5 BNL4 BNL3 BNL2 BNL1 BNL0
+ SMP VDD VSS

* P side
XSWP VINP TOPP SMP VDD VSS bootstrap
XDACP TOPP BPM6 BPM5 BPM4 BPM3 BPM2 BPM1 BPM0 BPL6 BPL5 BPL4 BPL3 BPL2 BPL1 BPL0 cdac

* N side
XSWN VINN TOPN SMP VDD VSS bootstrap
XDACN TOPN BNM6 BNM5 BNM4 BNM3 BNM2 BNM1 BNM0 BNL6 BNL5 BNL4 BNL3 BNL2 BNL1 BNL0 cdac
.ends frontend
