* BOTAQ sample bench: 33 held levels across full scale, the comparator and the drivers as load
.include ../circuits/frontend.spice
.include ../circuits/bootstrap.spice
.include ../circuits/cdac.spice
.include ../circuits/comparator.spice
.include ../circuits/bpdrv.spice
.include ../circuits/botaq.spice

* Supply and references through their source resistance
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 10
Vvref vref_src 0 {vdd}
Rvref vref_src vref 100
Vvcm vcm_src 0 {vdd/2}
Rvcm vcm_src vcm 100
Vvaq vaq_src 0 {vdd/4}
Rvaq vaq_src vaq 100

* Differential levels k/16 - 1 for k = 0, 32, 1, 17, 2, 18 ... 15, 31, 16
* Each level is set mid-hold, 1 us after the previous record, so that the
* switch closes on a step of at least half the differential span.
Vinp inp_src 0 PWL(
+ 0u 0 21.75u 0 21.76u {vdd} 71.75u {vdd} 71.76u {vdd*0.03125} 121.75u {vdd*0.03125}
+ 121.76u {vdd*0.53125} 171.75u {vdd*0.53125} 171.76u {vdd*0.0625} 221.75u {vdd*0.0625} 221.76u {vdd*0.5625} 271.75u {vdd*0.5625}
+ 271.76u {vdd*0.09375} 321.75u {vdd*0.09375} 321.76u {vdd*0.59375} 371.75u {vdd*0.59375} 371.76u {vdd*0.125} 421.75u {vdd*0.125}
+ 421.76u {vdd*0.625} 471.75u {vdd*0.625} 471.76u {vdd*0.15625} 521.75u {vdd*0.15625} 521.76u {vdd*0.65625} 571.75u {vdd*0.65625}
+ 571.76u {vdd*0.1875} 621.75u {vdd*0.1875} 621.76u {vdd*0.6875} 671.75u {vdd*0.6875} 671.76u {vdd*0.21875} 721.75u {vdd*0.21875}
+ 721.76u {vdd*0.71875} 771.75u {vdd*0.71875} 771.76u {vdd*0.25} 821.75u {vdd*0.25} 821.76u {vdd*0.75} 871.75u {vdd*0.75}
+ 871.76u {vdd*0.28125} 921.75u {vdd*0.28125} 921.76u {vdd*0.78125} 971.75u {vdd*0.78125} 971.76u {vdd*0.3125} 1021.75u {vdd*0.3125}
+ 1021.76u {vdd*0.8125} 1071.75u {vdd*0.8125} 1071.76u {vdd*0.34375} 1121.75u {vdd*0.34375} 1121.76u {vdd*0.84375} 1171.75u {vdd*0.84375}
+ 1171.76u {vdd*0.375} 1221.75u {vdd*0.375} 1221.76u {vdd*0.875} 1271.75u {vdd*0.875} 1271.76u {vdd*0.40625} 1321.75u {vdd*0.40625}
+ 1321.76u {vdd*0.90625} 1371.75u {vdd*0.90625} 1371.76u {vdd*0.4375} 1421.75u {vdd*0.4375} 1421.76u {vdd*0.9375} 1471.75u {vdd*0.9375}
+ 1471.76u {vdd*0.46875} 1521.75u {vdd*0.46875} 1521.76u {vdd*0.96875} 1571.75u {vdd*0.96875} 1571.76u {vdd*0.5} )
Rinp inp_src inp 200
Vinn inn_src 0 PWL(
+ 0u {vdd} 21.75u {vdd} 21.76u 0 71.75u 0 71.76u {vdd*0.96875} 121.75u {vdd*0.96875}
+ 121.76u {vdd*0.46875} 171.75u {vdd*0.46875} 171.76u {vdd*0.9375} 221.75u {vdd*0.9375} 221.76u {vdd*0.4375} 271.75u {vdd*0.4375}
+ 271.76u {vdd*0.90625} 321.75u {vdd*0.90625} 321.76u {vdd*0.40625} 371.75u {vdd*0.40625} 371.76u {vdd*0.875} 421.75u {vdd*0.875}
+ 421.76u {vdd*0.375} 471.75u {vdd*0.375} 471.76u {vdd*0.84375} 521.75u {vdd*0.84375} 521.76u {vdd*0.34375} 571.75u {vdd*0.34375}
+ 571.76u {vdd*0.8125} 621.75u {vdd*0.8125} 621.76u {vdd*0.3125} 671.75u {vdd*0.3125} 671.76u {vdd*0.78125} 721.75u {vdd*0.78125}
+ 721.76u {vdd*0.28125} 771.75u {vdd*0.28125} 771.76u {vdd*0.75} 821.75u {vdd*0.75} 821.76u {vdd*0.25} 871.75u {vdd*0.25}
+ 871.76u {vdd*0.71875} 921.75u {vdd*0.71875} 921.76u {vdd*0.21875} 971.75u {vdd*0.21875} 971.76u {vdd*0.6875} 1021.75u {vdd*0.6875}
+ 1021.76u {vdd*0.1875} 1071.75u {vdd*0.1875} 1071.76u {vdd*0.65625} 1121.75u {vdd*0.65625} 1121.76u {vdd*0.15625} 1171.75u {vdd*0.15625}
+ 1171.76u {vdd*0.625} 1221.75u {vdd*0.625} 1221.76u {vdd*0.125} 1271.75u {vdd*0.125} 1271.76u {vdd*0.59375} 1321.75u {vdd*0.59375}
+ 1321.76u {vdd*0.09375} 1371.75u {vdd*0.09375} 1371.76u {vdd*0.5625} 1421.75u {vdd*0.5625} 1421.76u {vdd*0.0625} 1471.75u {vdd*0.0625}
+ 1471.76u {vdd*0.53125} 1521.75u {vdd*0.53125} 1521.76u {vdd*0.03125} 1571.75u {vdd*0.03125} 1571.76u {vdd*0.5} )
Rinn inn_src inn 200

* Frame timing: SMP high for 5.5 cycles of 3.125 us from 2 us on, one frame each 50 us,
* with the edges of the sequencer's output buffer
Vsmp smp_src 0 PULSE(0 {vdd} 2u 0.14n 0.114n 17.18736u 50u)
Rsmp smp_src smp 50

* Comparator held in its reset state as the plates' load
* CLK stays low, because with EN low the clock gate holds the comparator in reset
* either way. A running clock gave the same figure to 0.00001 LSB at the typical
* corner (extracted front end) at twice the CPU time, 305 s against 162 s.
Vclk clk_src 0 0
Rclk clk_src clk 50
Ven en_src 0 0
Ren en_src en 1k

* Front end
XFE inp inn topp topn
+ bpm6 bpm5 bpm4 bpm3 bpm2 bpm1 bpm0 bpl6 bpl5 bpl4 bpl3 bpl2 bpl1 bpl0
+ bnm6 bnm5 bnm4 bnm3 bnm2 bnm1 bnm0 bnl6 bnl5 bnl4 bnl3 bnl2 bnl1 bnl0
+ smp vdd 0 frontend

* Comparator as the plates' load
XCMP topp topn clk en outp outn vdd 0 comparator
Coutp_est outp 0 3f $ estimate: output routing to the sequencer
Coutn_est outn 0 3f $ estimate: output routing

* Bottom-plate drivers in their reset state, every M plate at VSS and every L plate at VREF
* The sequencer holds every select still through the bench, the GND select high on the M
* plates and the REF select high on the L plates, so two still logic levels drive them.
Vselh selh 0 {vdd}
Vsell sell 0 0
XDRV vref vcm vaq vdd 0 bpm6 bpm5 bpm4 bpm3 bpm2 bpm1 bpm0 bpl6 bpl5 bpl4 bpl3 bpl2 bpl1 bpl0
+ bnm6 bnm5 bnm4 bnm3 bnm2 bnm1 bnm0 bnl6 bnl5 bnl4 bnl3 bnl2 bnl1 bnl0
+ sell sell selh sell sell selh sell sell selh sell sell selh sell sell selh sell sell selh sell
+ sell sell selh selh sell sell selh sell sell selh sell sell selh sell sell selh sell sell selh
+ sell sell selh sell sell sell sell selh sell sell selh sell sell selh sell sell selh sell sell
+ selh sell sell selh sell sell sell selh selh sell sell selh sell sell selh sell sell selh sell
+ sell selh sell sell selh sell sell selh sell sell botaq_drivers

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(topp) v(topn) v(smp) v(vdd)
+ v(xfe.xswp.smpb) v(xfe.xswp.slow) v(xfe.xswp.slowb) v(xfe.xswp.en) v(xfe.xswp.smpl) v(xfe.xswp.smplf) v(xfe.xswp.midb) v(xfe.xswp.bb)
+ v(xfe.xswp.bt) v(xfe.xswp.gate) v(xfe.xswp.yb) v(xfe.xswp.mid)
+ v(xfe.xswn.smpb) v(xfe.xswn.slow) v(xfe.xswn.slowb) v(xfe.xswn.en) v(xfe.xswn.smpl) v(xfe.xswn.smplf) v(xfe.xswn.midb) v(xfe.xswn.bb)
+ v(xfe.xswn.bt) v(xfe.xswn.gate) v(xfe.xswn.yb) v(xfe.xswn.mid)
* A 500 ns step ceiling moves no figure by more than 0.0002 LSB against 200 ns (sample bench
* cost note). benches/sample.py repeats a run that stops on a time-step failure with 200 ns
* and then 100 ns.
tran 500n 1621.25u

* Record each level at the rising clock edge where D9 would be evaluated, 1.5625 us after SMP falls
let input_wave = v(inp) - v(inn)
let held_wave = v(topp) - v(topn)
let frame = 0
while frame < 33
  let t = 20.75u + frame*50u
  let input = 1e30
  let held = 1e30
  meas tran input find input_wave at=$&t >> measures.log
  meas tran held find held_wave at=$&t >> measures.log
  if frame = 0
    echo "$&frame $&input $&held" > held.txt
  else
    echo "$&frame $&input $&held" >> held.txt
  end
  let frame = frame + 1
end

* Write every bootstrap node for the device voltages
wrdata nodes.txt v(inp) v(inn) v(topp) v(topn) v(smp) v(vdd)
+ v(xfe.xswp.smpb) v(xfe.xswp.slow) v(xfe.xswp.slowb) v(xfe.xswp.en) v(xfe.xswp.smpl) v(xfe.xswp.smplf) v(xfe.xswp.midb) v(xfe.xswp.bb)
+ v(xfe.xswp.bt) v(xfe.xswp.gate) v(xfe.xswp.yb) v(xfe.xswp.mid)
+ v(xfe.xswn.smpb) v(xfe.xswn.slow) v(xfe.xswn.slowb) v(xfe.xswn.en) v(xfe.xswn.smpl) v(xfe.xswn.smplf) v(xfe.xswn.midb) v(xfe.xswn.bb)
+ v(xfe.xswn.bt) v(xfe.xswn.gate) v(xfe.xswn.yb) v(xfe.xswn.mid)
.endc
.end
