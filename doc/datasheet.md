# BOTAQ datasheet

BOTAQ is a 10-bit, 20 kS/s differential successive-approximation ADC hard
macro for IHP SG13G2, built from sg13_lv devices on one 1.2 V supply. It
samples the input on the top plates of two split binary MIM arrays through
bootstrapped switches, and converts with Vaq-assisted four-level
capacitor-splitting switching: the bottom plates stay at VCM = VREF/2 until the
last two bit-cycles, and Vaq = VREF/4 reaches only the four dummy capacitors.
A double-tail dynamic comparator decides each bit, and a synthesisable
SystemVerilog sequencer on sg13g2_stdcell runs the 16-cycle frame.

## Ports

| Port | Direction | Function |
|---|---|---|
| VINP, VINN | analog input | Differential input, each 0 V to VREF, common mode VREF/2 |
| VREF | analog input | Reference, equal to VDD |
| VCM | analog input | VREF/2 |
| VAQ | analog input | VREF/4, used by the four dummy capacitors only |
| CLK | digital input | 320 kHz clock, 16 cycles a sample |
| RST_N | digital input | Active-low reset, asserted at once and released through two flops |
| DOUT9..DOUT0 | digital output | Offset-binary code, 0 at -FS and 1023 at +FS |
| DONE | digital output | High for one clock cycle when DOUT changes |
| VDD, VSS | supply | 1.08 V to 1.32 V, 0 C to 70 C |

Full scale is a differential span of plus and minus VREF, so 1 LSB is
2 VREF/1024 (2.34 mV at 1.2 V). VREF, VCM and VAQ must come from low-impedance
sources; every bench feeds them through 100 ohm.

## Conversion frame

A sample takes 16 cycles of 3.125 us.

| Cycle | CLK high | Falling edge |
|---|---|---|
| 0 to 5 | SMP high, the input is tracked on the top plates | SMP falls at the end of cycle 5 (5.5 cycles of tracking) |
| 6 to 15 | The comparator decides D9 (cycle 6) down to D0 (cycle 15) | The decision is registered and the plates move; after D0 they return to reset and DOUT is updated |

The array settles during the 1.56 us low half before each comparison. The plates
return to their reset state (M plates at VSS, L plates at VREF) at the falling
edge that registers D0, and SMP rises at the next rising edge, so a floating top
plate is never pushed below VSS. While RST_N is low, SMP is low and the plates
are at reset, so the boost capacitors are charged and the first conversion
after reset is valid. The first frame starts at the third rising edge after
RST_N rises.

## Performance

Figures come from three kinds of run, and each is labelled. Extracted means
the drawn front end (both bootstraps and both arrays, capacitance only) with
the comparator and the drivers from their schematics with estimated wire
loads. Schematic means the block's schematic alone. Model means the
real-number model with its parameters from block runs at the same corner.
Every figure below was printed by `signoff run signoff/botaq.toml` and
`signoff run signoff/frontend.toml` in the clean-clone `.ci/run` at commit
a16a886 named in the README's results (and equally at d43821c), at the typical (tt, 1.2 V, 27 C), slow
(ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C, best-case
passives) corners. A chip is sized from its worst corner, so every figure is
given at all three where its bench runs there.

| Figure | Limit | Typical | Slow | Fast | Source | Bench |
|---|---|---|---|---|---|---|
| Resolution | | 10 bits | | | | |
| Sample rate (clock 320 kHz) | | 20 kS/s | | | | |
| Input range, differential (plus and minus alpha VREF) | | +-0.984 VREF | +-0.986 VREF | +-0.983 VREF | extracted | steps |
| SNDR, -0.5 dBFS sine at 2039/4096 of the sample rate, 4096 points | at least 57 dB (stretch 59 dB) | 60.50 dB | 60.27 dB | 60.22 dB | model | model |
| RMS mid-scale DNL, 500 mismatch draws at 0.25 % unit sigma | at most 0.25 LSB | 0.086 LSB | 0.085 LSB | 0.086 LSB | model | model |
| Largest code difference, model against transistors, eight DC inputs | at most 1 LSB | 1 LSB (1 of 8 inputs) | 0 LSB | 1 LSB (3 of 8 inputs) | model and extracted | convert |
| Eight DC inputs from -0.95 to +0.95 FS: monotonic | monotonic | yes | yes | yes | extracted | convert |
| Eight DC inputs: largest distance from the fitted line | at most 3 LSB | 0 LSB | 0 LSB | 0.43 LSB | extracted | convert |
| Held value against a straight line, 17 levels | at most 0.5 LSB | 0.014 LSB | 0.021 LSB | 0.038 LSB | extracted | sample |
| Hold droop over one conversion, rail inputs | at most 1 LSB (own budget 0.5 LSB) | | | 0.35 LSB | extracted | hold |
| Consecutive frames: code difference of equal inputs after different histories | at most 1 LSB (own) | 0 LSB | 0 LSB | 0 LSB | extracted | frames |
| Consecutive frames: +1.05 FS gives 1023 and -1.05 FS gives 0 | 0 misses (own) | 0 | 0 | 0 | extracted | frames |
| Largest device voltage over six frames, every MOS of the bootstraps, drivers and comparator: drain-source; gate-source; gate-drain | at most 1.5 V each (own, the kit's stated maximum) | 1.340; 1.314; 1.342 V | 1.200; 1.200; 1.232 V | 1.479; 1.437; 1.479 V | extracted | frames |
| The same at ss, 1.32 V, 0 C (worst-case passives) | at most 1.5 V each (own) | | 1.482; 1.449; 1.481 V | | extracted | frames |
| Largest driver device voltage through the plates' select sequences: drain-source; gate-source; gate-drain | at most 1.5 V each (own) | 1.335; 1.310; 1.336 V | 1.207; 1.205; 1.224 V | 1.461; 1.418; 1.441 V | schematic | drivers |
| The same at ss, 1.32 V, 0 C | at most 1.5 V each (own) | | 1.458; 1.445; 1.463 V | | schematic | drivers |
| Comparator offset sigma, 40 samples, at VCM - VREF/32 and VCM (and VCM + VREF/32 at typical) | at most 3 mV (stretch 2 mV at typical) | 1.45, 1.41, 1.37 mV | 1.37, 1.31 mV | 1.81, 1.61 mV | schematic | comparator |
| Comparator decision time at 0.6 mV overdrive, nominal | | 22.6 ns | 32.1 ns | 20.6 ns | schematic | model (block run) |
| Comparator hand-over from the clock edge to the latch, nominal | | 19.1 ns | 26.7 ns | 16.4 ns | schematic | model (block run) |
| Comparator nominal offset | | +0.047 mV | +0.047 mV | +0.047 mV | schematic | model (block run) |
| Comparator input noise (estimate from .noise over the hand-over) | | 0.344 mV RMS | 0.334 mV RMS | 0.364 mV RMS | schematic, estimate | model (block run) |
| Comparator common-mode move at D1 and D0 from D9 | at most 33.75 mV (own) | 4.0 mV | 3.5 mV | 4.4 mV | extracted | convert |
| Power from VDD, VREF, VCM and VAQ, converting, sequencer excluded | at most 0.5 uW at typical; own at most 0.35 uW at fast | 0.159 uW | 0.124 uW | 0.343 uW | extracted | convert |
| Idle power in reset, sequencer excluded | | 0.0049 uW | 0.0008 uW | 0.143 uW | extracted | convert |
| Sequencer power over whole conversions, at the kit's typical Liberty and the flow's slow and fast corners | | 5.34 uW | 4.91 uW | 6.71 uW | routed sequencer | flow |
| Top-plate ratio alpha | | 0.984 | 0.986 | 0.983 | extracted | steps |
| Largest switching-table step error | at most 0.25 LSB (own) | 0.047 LSB | 0.040 LSB | 0.080 LSB | extracted | steps |
| DAC settling residual after the D9 step | at most 0.25 LSB (own) | 0.048 LSB | 0.044 LSB | 0.059 LSB | extracted | settle |
| Largest charge from one reference to another through a plate | at most 1 fC (own) | 0.025 fC | 0.002 fC | 0.023 fC | extracted | steps |
| Steady reference current of a driver, every select high; every select low | at most 100 nA each (own) | 0.127; 0.098 nA | 0.061; 0.003 nA | 1.23; 3.72 nA | schematic | drivers |
| Largest bootstrap device voltage in the sample bench: drain-source; gate-source; gate-drain | at most 1.5 V each (own) | 1.266; 1.266; 1.275 V | 1.136; 1.133; 1.133 V | 1.394; 1.394; 1.407 V | extracted | sample |
| Average switching energy without and with the plate reset | | -5.12 and 58.76 C VREF^2 | -5.15 and 58.73 | -5.08 and 58.80 | model | model |
| Front end: DRC errors, LVS | 0, match | 0, match (318 devices, 35 ports) | | | layout | frontend.toml |
| Front-end area | | 204.8 um by 87.1 um (0.0178 mm2) | | | layout | |
| Sequencer: cells, cell area | | 862 cells, 12,378 um2 | | | flow | flow |
| Sequencer: routing and timing violations | 0 | 0 | | | flow | flow |
| Sequencer: worst setup or hold slack, 5 % derate | at least 0 ns | | 0.287 ns (slow Liberty) | 0.122 ns (fast Liberty) | flow | flow |
| Sequencer bench against the model, failed checks; reset test, unknown outputs | 0; 0 | 0; 0 | | | logic | logic, logic_reset |

The input range follows from alpha, the share of each top plate's
capacitance that the bottom plates switch: the codes spread by 1/alpha (about
1.016), so full scale (code 0 to 1023) is reached at plus and minus alpha
VREF. The model's codes agree with the transistors to exactly the bound of
1 LSB at one of the eight inputs at typical and three at fast, so that row
has no margin left. The power at the fast corner (7 nW inside the own
budget) and the largest device voltages at the fast corner and at ss, 1.32 V,
0 C (18 mV inside the kit's 1.5 V) have the least margin of the other rows.

The power at the fast corner is set by leakage at 70 C: 0.143 uW of the
0.343 uW flows while the converter idles. The stress repairs (see Device
stress), mostly the MIM capacitors on stack nodes that swing in every
conversion, raised the converting power from 0.138 to 0.159 uW at typical
and from 0.320 to 0.343 uW at fast. The specification budgets power at
the typical corner only; the design holds its own budget of 0.35 uW at fast.
With the model's SNDR at each corner and half the sample rate as the
bandwidth, the Schreier figure of merit SNDR + 10 log10((fs/2)/P) is
168.5 dB at typical, 169.3 dB at slow and 164.9 dB at fast for the analog
core alone, and 153.1, 153.2 and 151.7 dB with the sequencer's power from
the flow (at the Liberty corner that matches each).

## Device stress and the logic boundary

The kit states 1.5 V as the largest voltage between any two of drain, gate
and source of an sg13_lv device. The frames bench saves the terminals of
every MOS of both bootstraps, all 28 drivers and the comparator over its six
frames, over-range ones among them, and prints the largest drain-source,
gate-source and gate-drain voltage. It runs at the three corners and again at
the slow corner with 1.32 V and 0 C, where stack nodes swing furthest. The
drivers bench takes one driver of each kind through its plate's select
sequences, and the sample bench reads the bootstraps.

Every output of the routed sequencer is driven by `sg13g2_buf_1` into about
30 fF. The bridges at the logic boundary ramp over 0.14 ns rising and
0.114 ns falling, that cell's fast-Liberty transition (0.084 and 0.068 ns
between 20 and 80 %) taken over the whole swing, at every corner, because the
fastest edge couples most. The typical Liberty gives 0.22 and 0.17 ns, the
slow one 0.34 and 0.27 ns. The block benches drive their selects and SMP with
the same ramps, and the bench clock keeps 2 ns edges.

With these edges and the design before the repairs, the frames bench found
308 device terminal pairs above 1.5 V at ss, 1.32 V, 0 C, up to 2.0 V on the
comparator's latch tail. Floating stack nodes took a share of a switching
device's channel charge, and a few switch gates were kicked beyond a rail.
The repairs hold each such node: the bootstrap's stack node by a PMOS that
makes its NMOS pair an inverter, the comparator's by MIM capacitors of 5 to
25 fF and a delayed release of its first-stage reset, and the drivers' by MIM
capacitors of 2 to 10 fF. The largest voltages now are:

| Where | Typical | Slow | Fast | ss, 1.32 V, 0 C |
|---|---|---|---|---|
| Bootstraps, frames bench | 1.337 V | 1.182 V | 1.452 V | 1.482 V |
| Drivers, frames bench | 1.342 V | 1.232 V | 1.479 V | 1.481 V |
| Comparator, frames bench | 1.314 V | 1.200 V | 1.437 V | 1.450 V |
| Drivers, drivers bench | 1.336 V | 1.224 V | 1.461 V | 1.463 V |

The fast corner's and the cold corner's largest lie on a 32 unit plate's GND
switch, whose plate a neighbour's edge lifts 0.16 V above VDD through the
array, and on a bootstrap's plate-side T-switch device, whose top plate an
over-range frame takes to -0.16 V while its middle node sits at VDD in hold.
The inputs of an over-range frame lie beyond the supply (1.05 of full scale
puts VINP 2.5 % above VDD), so a frame within full scale leaves more margin.

## Consecutive frames and the crossings

The frames bench converts six frames back to back in one run: -0.95, +0.95,
+0.95, -0.95, +1.05 and -1.05 FS. Equal inputs after different histories give
equal codes at every corner (18, 1005, 1005, 18 at typical and slow; 17,
1006, 1006, 17 at fast), with held values within 0.001 LSB and residues
before D0 within 0.012 LSB of each other, and the over-range frames give 1023
and 0. The convert bench converts its eight inputs the same way, in two runs
of four frames after a reset of 17 cycles.

The crossings below were run before the device-stress repairs, the
logic boundary's edges and the drivers' return to the sample bench, and
`make crossings` has not been run again since (`signoff/pending`,
`crossing_table`). `make crossings` runs the benches without mismatch at eight more corners:
ss at 1.32 V and 0 C and at 1.08 V and 70 C, ff at 1.08 V and 70 C and at
1.32 V and 0 C, ss with best-case and ff with worst-case passives, and sf and
fs at 1.2 V and 27 C (`doc/crossings.md`, run at commit c9512bc with the
sign-off's circuits and benches). Every row was met at every crossing. The figures closest to their limits there
were:

| Figure | Limit | Worst crossing | Value |
|---|---|---|---|
| Largest bootstrap drain-source voltage | at most 1.5 V | ss, 1.32 V, 0 C | 1.484 V |
| Power, converting | at most 0.35 uW (own, fast) | ff, 1.32 V, 70 C, worst-case passives | 0.333 uW |
| SNDR (model) | at least 59 dB (stretch) | ff, 1.08 V, 70 C | 59.68 dB |
| Hold droop | at most 0.5 LSB (own budget) | ff, 1.08 V, 70 C | 0.351 LSB |
| Model against transistors | at most 1 LSB | five of the eight | 1 LSB |

The bootstrap's 1.484 V lay on the long pull-down of its slow inverter, whose
floating stack node was pulled below VSS at one logic edge (note on the
bootstrap stack node). That node is now held, and the sample bench at ss,
1.32 V, 0 C gave 1.361 V on the bootstrap after the repair (note on the
bootstrap stack node, with the sample deck's earlier 2 ns SMP edges). The
converting power at the fast corner has risen by 23 nW since that run, and
the ff crossing with worst-case passives lay 13 nW above the fast corner
there, so that crossing is expected above the own 0.35 uW budget until it is
run again. The comparator decided in 16.9 to 33.3 ns at the crossings, far
inside the 1.56 us before the sequencer registers a decision.

## Changes from the published 0.6 V design

The switching scheme is that of "Vaq-Assisted Low-Power Capacitor-Splitting
Switching Scheme for SAR ADCs" (Circuits, Systems and Signal Processing, 2022),
sections 2 and 4, ported to this process with these changes.

- The devices are sg13_lv at 1.2 V, with VREF equal to VDD over 1.08 V to
  1.32 V and 0 C to 70 C. The published design ran at 0.6 V.
- Each side samples through a bootstrapped NMOS switch with its own MIM boost
  capacitor, because a single sg13_lv device cannot pass a rail-to-rail input
  at these supplies. The switch gate sits at VIN + VDD while SMP is high.
- The unit capacitor is a cap_cmim of 4 um by 4 um (about 25 fF), sized for
  matching rather than kT/C. The kit draws MIM mismatch of 1 % over the square
  root of the area in um2 per instance, which gives a unit sigma of 0.25 %;
  kT/C noise (51 uV RMS differential) does not bind.
- The comparator common mode moves in the last two cycles, where one dummy on
  one side moves at a time. The specification allows up to VREF/32 (33.75 mV
  at the lowest VREF). The Vaq steps alone move it by at most 3 VREF/1024
  (3.5 mV at 1.2 V), and the convert bench measures 3.5 to 4.5 mV at D1 and D0
  against its value at D9, leakage included. The comparator's offset sigma is
  held at VCM and at VCM plus and minus VREF/32, and differs by at most
  0.07 mV between them at the typical corner.

## Switching energy

The model drives the real sequencer with every code's decisions and sums, over
each plate move, the energy that each reference delivers, with energy returned
to a reference counted negative. With the extracted capacitances of the
typical corner it gives -5.12 C VREF^2 without the reset and 58.76 C VREF^2 with
it, and the slow and fast corners agree within 0.1 C VREF^2 (model bench). The published figures are -5.40 C VREF^2
without the reset and 58.48 C VREF^2 with it (reset energy 63.88 C VREF^2). The
same routine gives 1363.3 C VREF^2 for a conventional 10-bit switching table,
the usual reference figure. The model's own test, on the ideal array, gives
-5.46 and 58.42 C VREF^2.

## Comparator noise

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the comparator's input noise is an estimate. A `.noise` run of
the input pair and its tail at their evaluation bias gives the white input
density S (V/sqrt(Hz)). The first stage integrates the input until the latch
takes over, so the noise is that of an integrator over the hand-over time T:
sigma = S / sqrt(2 T). T is measured on the comparator at the same corner, in
the two timing runs of its trip search, as the time from the clock edge to the
last moment before regeneration at which the latch's differential output
overtakes the first stage's; the shorter of the two is taken. The estimate
leaves out the latch's own noise and assumes a white density, and it enters
the model's SNDR run and no transistor figure.

| Corner | Density at 1 MHz | Hand-over T | Noise, estimate |
|---|---|---|---|
| Typical | 67.2 nV/sqrt(Hz) | 19.1 ns | 0.344 mV RMS |
| Slow | 77.3 nV/sqrt(Hz) | 26.7 ns | 0.334 mV RMS |
| Fast | 65.9 nV/sqrt(Hz) | 16.4 ns | 0.364 mV RMS |

The figures are the model bench's block runs (schematic comparator). The
project has run no transient with injected noise sources. The design review
of the corners (case R17) reports such a reading on a copy of an earlier
comparator at the typical corner: 0.43 mV RMS with the pair, latch and reset
devices noisy and 0.51 mV with the input pair alone, above this estimate, and
an SNDR below 57 dB at the slow corner only from 0.81 mV. The estimate may
therefore read low, by a factor of up to about 1.5, while 0.81 mV is 2.4
times the estimate at slow; the SNDR row keeps 3.3 dB of margin there.

## Stability and start-up

BOTAQ has no feedback amplifier and no self-biased block. The comparator is
dynamic, the references come from outside the macro, and the bootstrap's boost
capacitor is charged in every hold phase, so no stability or start-up row
applies.

## Plots

The plots are drawn by `doc/plots.py` from the model bench at the slow corner
(60.27 dB) and the convert bench at the typical corner, read from the run
folders of the clean-clone CI at commit d43821c, whose figures the run at
a16a886 repeated.

![Output spectrum of the model at the slow corner](spectrum.png)

![DNL and INL of the model at the slow corner](linearity.png)

![The eight convert codes on transistors and in the model](codes.png)

![Front-end layout](frontend.png)
