* BOTAQ sample bench: 17 held levels across full scale, the comparator and the drivers as load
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

* Differential levels k/8 - 1 for k = 0, 16, 1, 9, 2, 10 ... 7, 15, 8
* Each level is set 1 us after the previous record, so that the switch closes
* on a step of about half the differential span or more.
Vinp inp_src 0 PWL(
+ 0u 0 21.75u 0 21.76u {vdd} 46.75u {vdd} 46.76u {vdd*0.0625} 71.75u {vdd*0.0625} 71.76u {vdd*0.5625}
+ 96.75u {vdd*0.5625} 96.76u {vdd*0.125} 121.75u {vdd*0.125} 121.76u {vdd*0.625} 146.75u {vdd*0.625}
+ 146.76u {vdd*0.1875} 171.75u {vdd*0.1875} 171.76u {vdd*0.6875} 196.75u {vdd*0.6875}
+ 196.76u {vdd*0.25} 221.75u {vdd*0.25} 221.76u {vdd*0.75} 246.75u {vdd*0.75} 246.76u {vdd*0.3125}
+ 271.75u {vdd*0.3125} 271.76u {vdd*0.8125} 296.75u {vdd*0.8125} 296.76u {vdd*0.375}
+ 321.75u {vdd*0.375} 321.76u {vdd*0.875} 346.75u {vdd*0.875} 346.76u {vdd*0.4375}
+ 371.75u {vdd*0.4375} 371.76u {vdd*0.9375} 396.75u {vdd*0.9375} 396.76u {vdd*0.5} 421.75u {vdd*0.5}
+ 421.76u {vdd*0.5} )
Rinp inp_src inp 200
Vinn inn_src 0 PWL(
+ 0u {vdd} 21.75u {vdd} 21.76u 0 46.75u 0 46.76u {vdd*0.9375} 71.75u {vdd*0.9375} 71.76u {vdd*0.4375}
+ 96.75u {vdd*0.4375} 96.76u {vdd*0.875} 121.75u {vdd*0.875} 121.76u {vdd*0.375} 146.75u {vdd*0.375}
+ 146.76u {vdd*0.8125} 171.75u {vdd*0.8125} 171.76u {vdd*0.3125} 196.75u {vdd*0.3125}
+ 196.76u {vdd*0.75} 221.75u {vdd*0.75} 221.76u {vdd*0.25} 246.75u {vdd*0.25} 246.76u {vdd*0.6875}
+ 271.75u {vdd*0.6875} 271.76u {vdd*0.1875} 296.75u {vdd*0.1875} 296.76u {vdd*0.625}
+ 321.75u {vdd*0.625} 321.76u {vdd*0.125} 346.75u {vdd*0.125} 346.76u {vdd*0.5625}
+ 371.75u {vdd*0.5625} 371.76u {vdd*0.0625} 396.75u {vdd*0.0625} 396.76u {vdd*0.5} 421.75u {vdd*0.5}
+ 421.76u {vdd*0.5} )
Rinn inn_src inn 200

* Frame timing: SMP high for 5.5 cycles of 3.125 us from 2 us on, with the edges of the
* sequencer's output buffer, one level each 25 us. The boost capacitor recharges within
* 1 us of SMP falling, so a hold of 2.5 cycles instead of a conversion's 10.5 changes no
* held level, and the drivers stand still throughout.
Vsmp smp_src 0 PULSE(0 {vdd} 2u 0.14n 0.114n 17.18736u 25u)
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
tran 500n 421.25u

* Record each level at the rising clock edge where D9 would be evaluated, 1.5625 us after SMP falls
let input_wave = v(inp) - v(inn)
let held_wave = v(topp) - v(topn)
let frame = 0
while frame < 17
  let t = 20.75u + frame*25u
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
