* Comparator trip search
* benches/comparator.py runs these lines after the corner's header, the cells and dcm.

.param vcm={vdd/2+dcm*vdd}
.param period=3.125u

* Supply
vsupply vdd 0 {vdd}

* Differential input
* Each input settles through 10 kohm onto the DAC capacitance (RC = 32 ns): a trial's input is
* constant, so the operating point settles it, and a timing run steps it in the reset half.
* The search alters the step sources, so that one run can also make a decision opposite to the one it times.
vcommon common 0 {vcm}
vinp inpsource common pwl(0 0 3.2u 0 3.21u 0)
vinn innsource common pwl(0 0 3.2u 0 3.21u 0)
rinp inpsource dacp 10k
rinn innsource dacn 10k

* DAC capacitance, 3.2 pF a side
xcp1 dacp 0 cap_cmim w=23u l=23u
xcp2 dacp 0 cap_cmim w=23u l=23u
xcp3 dacp 0 cap_cmim w=23u l=23u
xcp4 dacp 0 cap_cmim w=23u l=23u
xcn1 dacn 0 cap_cmim w=23u l=23u
xcn2 dacn 0 cap_cmim w=23u l=23u
xcn3 dacn 0 cap_cmim w=23u l=23u
xcn4 dacn 0 cap_cmim w=23u l=23u

* Estimated top-plate wiring to the comparator
rwirep dacp inp 20
rwiren dacn inn 20
cwirep inp 0 15f
cwiren inn 0 15f

* Clock and enable
vclock clocksource 0 pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
rclock clocksource clk 1k
venable enablesource 0 {vdd}
renable enablesource en 1k

xdut inp inn clk en outp outn vdd 0 comparator

* Sequencer input load
xloadpn cmpb outp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloadpp cmpb outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadnn cmpnb outn 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloadnp cmpnb outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Estimated output wiring
cwireop outp 0 2f
cwireon outn 0 2f
cwirebp cmpb 0 2f
cwirebn cmpnb 0 2f

* Start the output latch in a defined state instead of its metastable point
.nodeset v(outp)=0 v(outn)={vdd}
* Tighten the truncation error test, because a loose one misjudged decisions near the trip point
.option trtol=1

.control
* Step ceiling, lowered by the bench when the kit's models stop a run
set tstep = 20n
* Timing runs after the search, 1 for the nominal block run and 0 for a mismatch sample
set timed = 1

* Save only what the search reads, with the stage outputs for the hand-over time
save v(outp) v(outn) v(clk) v(vdd) v(xdut.dip) v(xdut.din) v(xdut.lp) v(xdut.ln)
set wr_singlescale
set wr_vecnames

* Keep every scalar in the constant plot, because a vector made after a run is lost at the next one
let near = 3m
let window = 50m
let resolution = 0.1m
let overdrive = 0.6m
let lower = -near
let upper = near
let vtrial = 0
let before = 0
let after = 0
let phase = 0
let widen = 0
let nearlow = 0
let bracketed = 1
let last = 0
let high = 0
let low = 0
let decision = 0
let half = 0
let trip = 0
let rising = 0
let falling = 0
let held = 1

* A trial decides once, from the reset state that the operating point gives, so its clock
* edge comes 0.2 us in and it stops 0.3 us after that edge, long after any decision. The
* timing runs keep the real clock, whose reset half comes first.
let vclk = @vsupply[dc]
alter @vclock[pulse] = [ 0 $&vclk 0.2u 2n 2n 1.5605u 3.125u ]
echo "* differential input (V), OUTP (V), OUTN (V) at the end of the evaluation" > offset_trials.txt

* Try both ends of the near window, widen it on the side where the trip lies when both
* decisions agree, then bisect to a 0.1 mV bracket. Most samples trip inside the near window,
* where the search takes eight trials instead of the twelve that the whole window needs.
while upper - lower gt resolution
  if phase = 0
    let vtrial = lower
  else
    if phase = 1
      let vtrial = upper
    else
      if phase = 2
        if widen lt 0
          let vtrial = lower
        else
          let vtrial = upper
        end
      else
        let vtrial = (lower + upper) / 2
      end
    end
  end
  let after = vtrial / 2
  alter @vinp[pwl] = [ 0 $&after 3.2u $&after 3.21u $&after ]
  let after = -vtrial / 2
  alter @vinn[pwl] = [ 0 $&after 3.2u $&after 3.21u $&after ]
  tran $tstep 0.5u 0 $tstep
  let last = length(time) - 1
  let high = v(outp)[last]
  let low = v(outn)[last]
  let half = v(vdd)[0] / 2
  let decision = high gt low
  echo "$&vtrial $&high $&low" >> offset_trials.txt
  if phase = 0
    let nearlow = decision
    let phase = 1
  else
    if phase = 1
      if nearlow = decision
        if decision
          let widen = -1
          let upper = lower
          let lower = -window
        else
          let widen = 1
          let lower = upper
          let upper = window
        end
        let phase = 2
      else
        if decision
          let phase = 3
        else
          let bracketed = 0
          break
        end
      end
    else
      if phase = 2
        if decision = (widen gt 0)
          let phase = 3
        else
          let bracketed = 0
          break
        end
      else
        if decision
          let upper = vtrial
        else
          let lower = vtrial
        end
      end
    end
  end
end

if bracketed = 0
  echo "Error: the comparator does not change its decision inside the window of +-$&window V"
end
if bracketed * $timed
  * Time both decisions at the overdrive, each after an opposite one, at the real clock. Each
  * run stops 0.31 us after its second rising edge, before the falling edge that follows.
  alter @vclock[pulse] = [ 0 $&vclk 1.5625u 2n 2n 1.5605u 3.125u ]
  let trip = (lower + upper) / 2
  let before = (trip - 10m) / 2
  let after = (trip + overdrive) / 2
  alter @vinp[pwl] = [ 0 $&before 3.2u $&before 3.21u $&after ]
  let before = -before
  let after = -after
  alter @vinn[pwl] = [ 0 $&before 3.2u $&before 3.21u $&after ]
  tran $tstep 5u
  meas tran clockrise when v(clk)=$&half rise=2
  meas tran outprise when v(outp)=$&half rise=1 td=3.2u
  meas tran heldlow find v(outp) at=4.65u
  let rising = (outprise - clockrise) * 1e9
  wrdata handover_rise.txt v(clk) v(xdut.dip) v(xdut.din) v(xdut.lp) v(xdut.ln)
  if heldlow gt half
    let held = 0
  end
  let before = (trip + 10m) / 2
  let after = (trip - overdrive) / 2
  alter @vinp[pwl] = [ 0 $&before 3.2u $&before 3.21u $&after ]
  let before = -before
  let after = -after
  alter @vinn[pwl] = [ 0 $&before 3.2u $&before 3.21u $&after ]
  tran $tstep 5u
  meas tran clockfall when v(clk)=$&half rise=2
  meas tran outnrise when v(outn)=$&half rise=1 td=3.2u
  meas tran heldhigh find v(outp) at=4.65u
  let falling = (outnrise - clockfall) * 1e9
  wrdata handover_fall.txt v(clk) v(xdut.dip) v(xdut.din) v(xdut.lp) v(xdut.ln)
  if heldhigh lt half
    let held = 0
  end
  if falling gt rising
    let rising = falling
  end
  if held
    echo "decision_ns = $&rising"
  else
    echo "Error: the output latch lost the first decision during the reset half"
  end
end
.endc
.end
