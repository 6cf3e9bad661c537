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
real-number model with its parameters from block runs at the same corner. Every
figure below was printed by `signoff run signoff/botaq.toml` in the clean-clone
`.ci/run` named in the README's results, at the typical (tt, 1.2 V, 27 C),
slow (ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C,
best-case passives) corners.

FIGURES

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
  at the lowest VREF); the convert bench measures the move at D1 and D0 from
  its value at D9, and the comparator's offset is held at VCM and at VCM plus
  and minus VREF/32.

## Switching energy

The model drives the real sequencer with every code's decisions and sums, over
each plate move, the energy that each reference delivers, with energy returned
to a reference counted negative. With the extracted capacitances of the
typical corner it gives ENERGY_TYPICAL. The published figures are -5.40 C VREF^2
without the reset and 58.48 C VREF^2 with it (reset energy 63.88 C VREF^2). The
same routine gives 1363.3 C VREF^2 for a conventional 10-bit switching table,
the usual reference figure. The model's own test, on the ideal array, gives
-5.46 and 58.42 C VREF^2.

## Comparator noise

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the comparator's input noise is an estimate. A `.noise` run of
the input pair and its tail at their evaluation bias gives the white input
density, and the noise of an integrator that runs for half the decision time
follows from it. The estimate enters the model's SNDR run and no transistor
figure.

## Stability and start-up

BOTAQ has no feedback amplifier and no self-biased block. The comparator is
dynamic, the references come from outside the macro, and the bootstrap's boost
capacitor is charged in every hold phase, so no stability or start-up row
applies.

## Plots

The plots are drawn by `doc/plots.py` from the model bench at the slow corner
and the convert bench at the typical corner (`make plots`).

![Output spectrum of the model at the slow corner](spectrum.png)

![DNL and INL of the model at the slow corner](linearity.png)

![The eight convert codes on transistors and in the model](codes.png)

![Front-end layout](frontend.png)
