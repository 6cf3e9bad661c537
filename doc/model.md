# Real-number model

The model converts with the real sequencer, `rtl/botaq_seq.sv`, and replaces
the analog blocks by their equations in `botaq_analog`. It runs in Verilator
and in Icarus and gives the same codes in both, noise included, because every
random draw comes from the model's own seeded generator.

## Equations

While SMP is high each top plate follows the sampler, so the held differential
value is

    held = a0 + a1 x + a2 x^2 + a3 x^3

of the differential input x, with the common mode at VCM. When SMP falls the
charge of each side is frozen, and from then on each top plate follows charge
conservation over its 14 groups and its parasitic capacitance to ground.

    V_top = (Q + sum C_i V_bottom_i) / (sum C_i + C_par)

The bottom-plate levels follow the sequencer's one-hot selects: REF is VREF,
CM is VREF/2, AQ is VREF/4 and GND is 0. The comparator evaluates at every
rising clock edge while EN is high and holds its decision until the next
evaluation. The decision is 1 when

    (V_top_P - V_top_N) - r dV_last + droop(t) + noise > offset

where dV_last is the differential step of the last plate move and
droop(t) = (d0 + d1 held) (t - t_fall) / 31.25 us grows linearly from the fall
of SMP. The noise is a Gaussian draw with RMS comp_noise_v for every
evaluation.

With a unit sigma s, each group is drawn as the sum of its units, each unit
1 + s N(0, 1), and scaled to the group's measured weight. The first draw is
made when the parameter file is read, and every mode uses it.

## Parameter file

Every line holds one name and one value, and `#` starts a comment. Every name
below must appear exactly once. A missing file, a missing, repeated or unknown
name, a line with other than two fields, or a value that is not a number stops
the run with the file and line in the message. `tests/cases/ideal.params` is
the ideal converter.

| Name | Unit | Meaning |
|---|---|---|
| vref | V | VREF, which also sets VCM and Vaq |
| cap_p_m6 to cap_p_m0, cap_p_l6 to cap_p_l0 | C | Measured capacitance of each P group (nominal 32, 16, 8, 4, 2, 1 and the dummy 1 in each part) |
| cap_n_m6 to cap_n_m0, cap_n_l6 to cap_n_l0 | C | The same for the N side |
| cpar_p, cpar_n | C | Top-plate capacitance to ground of each side |
| comp_offset_v | V | Comparator offset, referred to the differential input |
| comp_noise_v | V RMS | Comparator input noise (a .noise estimate from the block run) |
| sampler_a0 | V | Offset of the held differential value |
| sampler_a1 | 1 | Linear gain of the sampler |
| sampler_a2 | 1/V | Second-order coefficient |
| sampler_a3 | 1/V^2 | Third-order coefficient |
| droop_d0_v | V | Change of the held differential value over one conversion |
| droop_d1 | 1 | Part of that change in proportion to the held value |
| settle_residual | 1 | Fraction of the last differential step not yet settled at a comparison |
| unit_sigma | 1 | Relative sigma of one unit capacitor |
| seed | whole number | Seed of the mismatch draws and of the comparator noise |

## Running the model

`make model` builds the Verilator binary `build/model/botaq_model`. The
parameter file is given with `+params` and the mode with `+mode`. Every result
is printed as a `name = value` line, and progress lines start with
`botaq_model:`.

| Mode | Command | Prints |
|---|---|---|
| convert | `build/model/botaq_model +params=FILE +mode=convert +inputs=LIST` | `code = N` for each input of LIST (one differential input in volts a line), each converted twice after a reset, the second code |
| sndr | `build/model/botaq_model +params=FILE +mode=sndr +codes=OUT` | `samples = 4096`, and writes the codes of a coherent sine (2039 cycles in 4096 samples, -0.5 dBFS) to OUT, one a line |
| dnl | `build/model/botaq_model +params=FILE +mode=dnl +draws=500` | `draws`, `dnl_mid_rms_lsb`, `dnl_mid_mean_lsb`, `dnl_mid_max_lsb` and `dnl_512_rms_lsb` |
| energy | `build/model/botaq_model +params=FILE +mode=energy` | `energy_cvref2` and `energy_reset_cvref2` |

The same modes run in Icarus from `build/model/botaq_model.vvp` with
`vvp -n`, roughly a hundred times slower.

Frames are found from SMP and DONE, never from a count of cycles after reset.
An input is converted in the first frame whose SMP falls after the input is
set, and its code is DOUT when DONE rises.

### DNL

The dnl mode turns off the comparator offset and noise, the droop and the
settling residual, and keeps the arrays and the sampler. For each draw it finds
the transition levels T(511), T(512) and T(513) by bisection of the input
through whole conversions, to about 1e-6 LSB. The DNL of code 511 is
(T(512) - T(511)) / LSB - 1, and `dnl_512_rms_lsb` is the same for code 512.
The LSB is 2 VREF / 1024 times the array's gain (the mean of the two sides'
sum C_i / (sum C_i + C_par)) divided by sampler_a1, so a gain error never reads
as DNL. A missing code reads as a DNL of -1.

### Switching energy

The energy mode drives a second instance of the sequencer with the decisions of
each of the 1024 codes and records both sides' plate levels after every
falling edge of the conversion. The energy routine (`botaq_energy`) is given
only that plate-level sequence and the capacitances of the parameter file. The
top plate floats during every move, and each plate's reference delivers
V_i(after) C_i (dV_bottom_i - dV_top). Energy returned to a reference counts
negative, as in "Vaq-Assisted Low-Power Capacitor-Splitting Switching Scheme
for SAR ADCs", section 2.3. `energy_cvref2` ends with the D1 move, and
`energy_reset_cvref2` adds the return of the plates to reset at D0.

## Tests

`make model-test` builds the model and its test in both simulators and runs
`tests/model/run_tests.sh` in each. A miss fails the target. The tests check:

- the energy routine on a conventional 10-bit switching table, against
  1363.3 C VREF^2 within 1 %
- the DNL search on a single-ended array of 1024 units (512 to 1 and a dummy)
  with a conventional binary search at a unit sigma of 1 %, over 1000 draws,
  against 0.320 LSB RMS within 10 %
- the Vaq scheme's energy against the reference paper's section 2.3
- exact codes, floor((x + VREF) / LSB), from the ideal file
- the code shifts that a known sampler offset and gain, comparator offset,
  droop and settling residual must cause
- the DNL of an ideal array, of an array with a quarter unit added to PM6, and
  of an array with parasitics and sampler gain
- 4096 valid codes from the sndr mode
- the errors of a missing or garbled parameter file and of a garbled input list

The sequencer's testbench (`make logic`) runs around the sequencer and
`botaq_analog` with the ideal parameter file and requires exact codes.

The conventional table is a differential array of 1024 C a side. After
sampling, every P plate is at ground and every N plate at VREF. Each cycle moves
the next bit's P plate to VREF and its N plate to ground, a bit decided 0 is
returned in the same move, and no plate moves after the last decision.

| Figure | Verilator and Icarus | Reference |
|---|---|---|
| Conventional energy | 1363.33 C VREF^2 | 1363.3 C VREF^2 |
| DNL of the 1024-unit array, 1000 draws, seed 1 | 0.3153 LSB RMS | 0.320 LSB RMS |
| Vaq energy without reset | -5.4595 C VREF^2 | -5.40 C VREF^2 |
| Vaq energy with reset | 58.4155 C VREF^2 | 58.48 C VREF^2 |
| Reset share | 63.875 C VREF^2 | 63.88 C VREF^2 |

The reference figures for the Vaq scheme are those of "Vaq-Assisted Low-Power
Capacitor-Splitting Switching Scheme for SAR ADCs", section 2.3. Its
without-reset figure is its with-reset figure less its reset energy, so the
0.06 C VREF^2 between the model and the paper at 58.48 shows as 1.1 % of the
small without-reset figure. The test checks the with-reset figure within 1 %
and the reset share within 0.1 %.
