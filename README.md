# BOTAQ

BOTAQ is a 10-bit, 20 kS/s differential SAR ADC hard macro for IHP SG13G2,
built from sg13_lv devices on one 1.2 V supply. The input is sampled on the top
plates of two split binary MIM arrays through bootstrapped switches. The
conversion uses Vaq-assisted four-level capacitor-splitting switching: the
bottom plates stay at VCM = VREF/2 until the last two bit-cycles, and
Vaq = VREF/4 reaches only the four dummy capacitors. A SystemVerilog sequencer
runs the 16-cycle frame and joins the transistor circuit in ngspice through
d_cosim.

```
              VREF  VCM  VAQ
                |    |    |
   +------------+----+----+-----------------------------------+
   |  14 bottom-plate drivers a side (REF / CM / AQ / GND)     |
   +----+-----------------------------------------------+------+
        | BPM6..0  BPL6..0                 BNM6..0  BNL6..0 |
   +----+------------------- front end ------------------+------+
VINP ->| bootstrap |-- TOPP -- array P: M 32 16 8 4 2 1 1, L the same |
VINN ->| bootstrap |-- TOPN -- array N: M 32 16 8 4 2 1 1, L the same |
   +-----------+-----------------------+-----------+-------------+
              SMP                  TOPP |           | TOPN
                                   +----+-----------+----+
                          CLK ---->| double-tail comparator |----> CMP
                                   +------------------------+
     CLK, RST_N, CMP ---> botaq_seq (SystemVerilog) ---> SMP, EN, selects, DOUT[9:0], DONE
```

## Results

Every figure below was printed by the whole `signoff run signoff/botaq.toml`
and `signoff run signoff/frontend.toml` at the end of one `.ci/run` on a clean
clone at commit a16a886, made on 2026-12-26 with an empty HOME. Both
configurations ended `SIGNOFF PASS`. The run before it, at commit d43821c,
printed every figure equal; the commits between time the comparator bench
only when asked (`timed=1`, for the crossings), mend the demonstration's code
check, and change documents, the front-end picture and `signoff/pending`,
whose two lines are the project's own (listed below). The front end (both bootstraps and both arrays)
is drawn, and every bench that holds it simulates its extracted layout
(capacitance only). The comparator and the drivers are simulated from their
schematics with estimated wire loads, which is why signoff labels the rows of
botaq.toml "met on the schematic". Rows judged on the real-number model are
marked model. Limits are the specification's; rows marked own are the
design's.

| Row | Limit | Result (typical, slow, fast) | Netlist |
|---|---|---|---|
| Convert, monotonic | 1 | 1, 1, 1 | extracted front end |
| Convert, distance from the fitted line | at most 3 LSB | 0, 0, 0.43 LSB | extracted front end |
| Sample linearly, 17 levels | at most 0.5 LSB | 0.014, 0.021, 0.038 LSB | extracted front end |
| Hold droop, rail inputs | at most 1 LSB | 0.35 LSB (fast only) | extracted front end |
| Hold budget (own) | at most 0.5 LSB | 0.35 LSB (fast only) | extracted front end |
| Comparator offset sigma, 40 samples | at most 3 mV (stretch 2 mV) | 1.45, 1.41, 1.37 mV at VCM - VREF/32, VCM, VCM + VREF/32 (typical only) | schematic |
| Comparator offset sigma at slow and fast, 40 samples (own) | at most 3 mV | slow 1.37, 1.31 mV; fast 1.81, 1.61 mV, at VCM - VREF/32 and VCM | schematic |
| DAC DNL, RMS mid-scale, 500 draws | at most 0.25 LSB | 0.086, 0.085, 0.086 LSB | model |
| SNDR, -0.5 dBFS at 2039/4096 fs | at least 57 dB (stretch 59 dB) | 60.50, 60.27, 60.22 dB | model |
| Power from VDD, VREF, VCM and VAQ | at most 0.5 uW | 0.159 uW (typical only) | extracted front end |
| Power at the fast corner (own) | at most 0.35 uW | 0.343 uW (fast only) | extracted front end |
| Model against transistors, eight DC inputs | at most 1 LSB | 1, 0, 1 LSB | model and extracted front end |
| Sequencer bench against the model | 0 failures | 0 | logic |
| Sequencer reset test | 0 unknown outputs | 0 | logic |
| Sequencer flow: violations, slack at slow and fast Liberty, 5 % derate | 0, at least 0 ns | 0, 0.287 ns, 0.122 ns | routed sequencer |
| Comparator common-mode move at D1 and D0 (own) | at most 33.75 mV | 3.96, 3.49, 4.45 mV | extracted front end |
| Consecutive frames: code difference of equal inputs after different histories (own) | at most 1 LSB | 0, 0, 0 LSB | extracted front end |
| Consecutive frames: +1.05 and -1.05 FS missing code 1023 or 0 (own) | 0 | 0, 0, 0 | extracted front end |
| Device stress over six frames, every MOS of the bootstraps, drivers and comparator: largest drain-source, gate-source, gate-drain voltage (own) | at most 1.5 V each | 1.340, 1.314, 1.342 V; 1.200, 1.200, 1.232 V; 1.479, 1.437, 1.479 V | extracted front end |
| The same at the slow corner with 1.32 V and 0 C (own) | at most 1.5 V each | 1.482, 1.449, 1.481 V | extracted front end |
| Driver stress through the plates' select sequences, largest drain-source, gate-source, gate-drain voltage (own) | at most 1.5 V each | 1.335, 1.310, 1.336 V; 1.207, 1.205, 1.224 V; 1.461, 1.418, 1.441 V | schematic |
| The same at the slow corner with 1.32 V and 0 C (own) | at most 1.5 V each | 1.458, 1.445, 1.463 V | schematic |
| DAC settling after D9 (own) | at most 0.25 LSB | 0.048, 0.044, 0.059 LSB | extracted front end |
| Switching-table steps (own) | at most 0.25 LSB | 0.047, 0.040, 0.080 LSB | extracted front end |
| Shoot-through charge at any move or plate reset (own) | at most 1 fC | 0.025, 0.002, 0.023 fC | extracted front end |
| Driver reference current, every select high (own) | at most 100 nA | 0.127, 0.061, 1.23 nA | schematic |
| Driver reference current, every select low (own) | at most 100 nA | 0.098, 0.003, 3.72 nA | schematic |
| Bootstrap devices in the sample bench: largest drain-source, gate-source, gate-drain voltage (own) | at most 1.5 V each | 1.266, 1.136, 1.394 V; 1.266, 1.133, 1.394 V; 1.275, 1.133, 1.407 V | extracted front end |
| Front end: DRC errors, LVS | 0, match | 0, match (318 devices, 35 ports) | layout |
| Front end: LU.b distance (own) | at most 20 um | 2.62 um | layout |
| Front end: wide-metal spacing (own) | 0 places | 0 | layout |

The datasheet (`doc/datasheet.md`) lists these with the model's block-run
figures, the switching energy, the idle power, the sequencer's power and the
plots, and `doc/crossings.md` holds the same benches at eight more corners.

The comparator is held at VCM and at VCM plus and minus VREF/32, because the
common mode of the last two decisions moves. The convert bench measures that
move at 3.5 to 4.5 mV, far inside VREF/32 (33.75 mV at the lowest VREF), and
the offset sigma changes by at most 0.08 mV over the three common modes at
the typical corner. At 0.6 mV of overdrive the nominal comparator decides in
22.6, 32.1 and 20.6 ns at the typical, slow and fast corners (the model's
block runs). The mismatch samples search their trip points only.

The eight convert inputs give codes 18, 159, 300, 441, 582, 723, 864 and
1005 at the typical and slow corners, each 141 codes apart, and 17, 158, 300,
441, 582, 723, 865 and 1006 at fast. The model gives the same codes except
1006 at typical, and 299, 724 and 1007 at fast, so it agrees with the
transistors to exactly the bound of 1 LSB at one input at typical and three
at fast. The codes spread by 1/alpha, because the drawn array has a top-plate
ratio alpha of 0.984 at the typical corner (0.986 slow, 0.983 fast, from the
steps deck), against 0.990 on the schematic, so the input range is plus and
minus 0.984 VREF differential at typical. In the extraction read before the
fast-corner leakage redesign, which moved only bootstrap devices, 100.6 fF of
TOP capacitance lay beside the units: 71.7 fF to the side's own bottom plates
that scales with the array, and 26.6 fF (0.84 % of the array) to VSS, above
the design's 0.5 % share for wiring; it was not read again after the
bootstrap gained a device. The top plates stay between -0.065 V and 1.180 V
at the typical corner in the convert bench, and between -0.138 V and
1.240 V in the frames bench, whose inputs reach 1.05 of full scale. Power is
0.124 uW at the slow corner, and the converter idles in reset at 0.005,
0.001 and 0.143 uW at typical, slow and fast. The drawn front end occupies
204.8 um by 87.1 um (17,845 um2, 0.0178 mm2). The routed sequencer holds
862 cells (12,378 um2 of cell area) and draws 5.34 uW at the kit's typical
Liberty over whole conversions.

The model takes its parameters from block runs at each corner. The
comparator's input noise, a `.noise` estimate integrated over the measured
hand-over (19.1, 26.7 and 16.4 ns), is 0.344, 0.334 and 0.364 mV RMS, and the
model's switching energy is -5.12 C VREF^2 without the plate reset and
58.76 C VREF^2 with it at the typical corner, against -5.40 and 58.48 in the
published design.

Six consecutive frames (-0.95, +0.95, +0.95, -0.95, +1.05 and -1.05 FS) give
codes 18, 1005, 1005, 18, 1023 and 0 at typical and slow and 17, 1006, 1006,
17, 1023 and 0 at fast: equal inputs give equal codes whatever came before,
with held values within 0.001 LSB and residues before D0 within 0.012 LSB,
and an input move while the switch is open steps the held value by at most
0.015 LSB.

Every MOS of the bootstraps, drivers and comparator stays within the kit's
1.5 V between any two of drain, gate and source over the six frames, with
the logic boundary's 0.14 ns and 0.114 ns edges. The margins are thinnest at
the fast corner and at ss with 1.32 V and 0 C: 1.479 V on the GND switch of a
32 unit plate that a neighbour's edge lifts 0.16 V above VDD, and 1.482 V on
a bootstrap's plate-side T-switch device when an over-range frame takes its
top plate to -0.16 V. Before the repairs the same bench found 308 device
terminal pairs above 1.5 V at that crossing, up to 2.0 V (notes on the logic
boundary's edges, the drivers' stack stress, the comparator's stress and the
bootstrap stack node).

Every planted fault is caught. The comparator input pair at the kit's minimum
gate length raises the offset sigma to 4.94 to 4.95 mV. The bootstrap gate
pull-up on VDD raises the sampling deviation to 17.9, 86.2 and 26.9 LSB at
typical, slow and fast, and through the model lowers the SNDR to 33.5, 27.6
and 25.9 dB. One dummy's CM and AQ selects swapped at the top level raise the
step error to 2.00 to 2.05 LSB. D1 inverted in the Vaq truth table gives
1,564 failed checks in the sequencer bench. One M6 unit wired to M5 in the
layout script fails LVS.

The whole `.ci/run` took 23.2 minutes of wall time on 8 cores and
128.4 minutes of CPU time (127.7 user, 0.7 system; the limit is 150), so a
2-core machine needs about 65 minutes; the run at d43821c took 23.3 and
129.2 minutes. Under `make signoff` each bench runs
its ngspice processes one at a time (`BOTAQ_BENCH_JOBS=1`), because signoff
counts a bench as one core, and an oversubscribed machine spent 7 to 14 %
more CPU time on every run. The run before it, at commit f5ca5fd, with the
benches' runs side by side, 33 sample levels and nine sampler levels, took
171.7 CPU-minutes; the note on the CI CPU budget says what changed. The
largest shares are the convert bench (two runs of four frames and the
model's block runs, about 13 minutes of CPU time a corner), the frames bench
(about 7 minutes a run, four runs), the comparator's 400 mismatch searches
and the sample bench.

`signoff/pending` lists what is not done or not met, and `signoff run`
prints it with the reasons. At this commit it holds two lines of the
project's own, neither a row of the sign-off: `calibration`, the foreground
capacitor calibration that is not built, and `crossing_table`, because
`make crossings` has not been run again since the stress repairs.

## Getting started

On a fresh machine with the tools listed below, set up the Python packages
(and `make`, where apt can install it) and then build everything from source
and run the whole check:

```
bash .ci/setup
make test
```

`.ci/setup` installs NumPy, pytest, matplotlib and the klayout package into
`build/venv`, which the Makefile puts first on the PATH. `make test`
regenerates the capacitor arrays and the steps and sampler decks, draws the
front-end layout, builds the sequencer with Icarus and the model with
Verilator, runs the unit tests of the measuring scripts, the sequencer's
testbench against the model, its reset test and the model's own tests in
Verilator and in Icarus, and then runs `signoff run` whole on each
configuration in `signoff/`. `.ci/run` is these two commands.

To run one transistor-level conversion at the typical corner (input +0.3 of
full scale, about 75 s of one core) and print its code:

```
make demo INPUT=0.3
```

The project needs these tools on the PATH: ngspice 45 (with its d_cosim and
Icarus interface), Icarus Verilog 13, Verilator 5, Yosys with read_slang and
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout 0.30 with
the IHP SG13G2 kit under `$PDK_ROOT`, Python 3, and `signoff`, the sign-off
command that judges every row against the locked limits. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` would mean that everything that failed is on the
pending list.

## Ports

| Port | Direction | Function |
|---|---|---|
| VINP, VINN | input | Differential input, each 0 V to VREF, common mode VREF/2 |
| VREF, VCM, VAQ | input | References, VREF = VDD, VCM = VREF/2, VAQ = VREF/4 |
| CLK | input | 320 kHz clock, 16 cycles a sample |
| RST_N | input | Active-low reset, asserted at once and released through two flops, so it may be released at any time |
| DOUT9..DOUT0 | output | Offset-binary code, 0 at -FS and 1023 at +FS |
| DONE | output | High for one cycle when DOUT changes |
| VDD, VSS | supply | 1.2 V nominal (1.08 V to 1.32 V) |

Full scale is a differential span of plus and minus VREF, so 1 LSB is
2 VREF/1024 (2.34 mV at 1.2 V).

## Conversion frame

SMP rises at the first rising clock edge of a frame and falls at the falling
edge of cycle 5, so the input is tracked for 5.5 cycles. Cycles 6 to 15 are the
ten comparisons D9 to D0. The comparator evaluates while CLK is high, the
sequencer registers the decision at the falling edge and sets the new driver
selects, and the array settles during the low half. At the falling edge that
registers D0 the plates return to their reset state (every M plate at VSS,
every L plate at VREF) and DOUT is updated. Reset holds SMP low and the plates
at reset, so the first conversion after reset is valid. The release of RST_N
passes two rising-edge flops, so the first frame starts at the third rising
edge after the release (at the second, when the release coincides with an
edge that the first flop takes).

The sequencer leaves d_cosim through five output ports of at most 22 bits,
because the Icarus interface of d_cosim passes at most 32 bits a port. The
top-level instance still lists the 99 output nodes as one vector.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| convert | Eight inputs from -0.95 to +0.95 FS in two whole-circuit runs side by side, one ngspice process with one thread each. Each run is a reset of 17 cycles and then four frames back to back, the first at +0.95 or -0.95 FS, where a boost capacitor drained in reset would spoil the code first; each next input is set 1 us before SMP rises, after the plates have returned to reset (note on the convert bench's first conversion). The comparator common mode is read just before the D9, D1 and D0 comparisons, and each frame's power and top-plate range over its own window. Beside them the bench makes the model's block runs at its corner and converts the same inputs with the model, without comparator noise because the transient has none. | monotonic, line_dev_lsb, power_uw, top_min_v, top_max_v, cm_step_mv, model_dev_lsb, idle_power_uw, idle_vdd_nw, idle_vref_nw, idle_vcm_nw, idle_vaq_nw |
| model | The model's block runs at the corner (below), then the model in Verilator: 500 mismatch draws at the kit's unit sigma, a 4096-point coherent sine at 2039/4096 of the sample rate and -0.5 dBFS, and the switching energy over all 1024 codes | dnl_mid_rms_lsb, sndr_db, alpha, comp_offset_mv, comp_noise_mv, settle_residual, energy_cvref2, energy_reset_cvref2 |
| sample | The front end with the comparator (held in reset, CLK low) and the top level's 28 drivers as load samples 17 levels across full scale in a far-apart order, one every 25 us (33 in the plan, fewer for CPU time), at a 500 ns step ceiling (note on the sample bench's cost). The drivers hold every plate at its reset level, their selects from still logic levels, and SMP switches with the logic boundary's edges. It prints the largest drain-source, gate-source and gate-drain voltage over every device of both bootstraps | line_dev_lsb, vds_max_v, vgs_max_v, vgd_max_v |
| hold | Whole conversions of both rail inputs, one process each, droop from the fall of SMP until the plates are back at reset | droop_lsb |
| frames | Six whole-circuit conversions back to back in one process after a reset of half a cycle, inputs -0.95, +0.95, +0.95, -0.95, +1.05 and -1.05 FS. Each input moves to the next frame's level with a 50 ns edge in the high half of the D5 comparison, after the comparator has decided. Each code is read from DOUT 0.3 us after DONE rises. Frame 3 is compared with frame 2 and frame 4 with frame 1 (equal inputs after different histories) by their codes, by the held value just before D9 and by the residue just before D0, and frames 5 and 6 must give 1023 and 0. The step of the held value at each input move is the input's coupling through the switch while it is off. The terminals of every MOS of the bootstraps, drivers and comparator are saved over the whole run (`benches/stress.py` lists them from the netlist), and the largest drain-source, gate-source and gate-drain voltage of any of them is printed, with the worst device of each block. | code1 to code6, history_lsb, held_history_lsb, residue_history_lsb, input_move_lsb, over_range_errors, top_min_v, top_max_v, stress_vds_v, stress_vgs_v, stress_vgd_v |
| comparator | One mismatch sample's trip point at the real clock, found by bisection to a 0.1 mV bracket with the array capacitance on the inputs, first within plus and minus 3 mV and, when the trip lies outside, within 50 mV on its side (note on the comparator trip search's cost). The decision time at 0.6 mV of overdrive, the check that the output latch holds a decision through the reset half, and the hand-over (the time from the clock edge to the last moment before regeneration at which the latch's differential output overtakes the first stage's, note on the comparator noise window) are timed on the nominal comparator in the model's block run | offset_mv |
| settle | The D9 step through the drivers and the 100 ohm reference resistance, residual at the next comparison | settle_lsb |
| steps | The front end with the comparator as load and the top level's driver subcircuit makes every move of the switching table from the state before it, in four conversions of a zero input (D9 = 1 and 0, every later decision equal to D9 or every one different). Each differential step, from just before its move to just before the next comparison, is compared with alpha times its ideal size, with alpha fitted over all 36 moves. The channel current of every switch gives the charge that passes from one reference to another through a plate at each of the 36 moves and 4 plate resets. | alpha, step_err_lsb, shoot_through_fc |
| drivers | One driver of each of the eight kinds, each with its own reference sources and a kit MIM capacitor of its group's area as the plate, first with every select high and then with every select low. Beside them an M and an L driver of each kind, and M0 and L0, go through their plates' select sequences (M: GND, CM, REF, GND, CM, GND; L: REF, CM, GND, REF, CM, REF; M0 and L0 also through their Vaq moves), one-hot as the sequencer drives them, a level each 1.5625 us, with the boundary's edges on every select. The largest drain-source, gate-source and gate-drain voltage over every MOS of the bench is printed | allhigh_ref_current_na, alllow_ref_current_na, stress_vds_v, stress_vgs_v, stress_vgd_v |
| logic | The sequencer's testbench in Icarus around the model's analog side with the ideal parameter file: exact codes over a 1024-step ramp and both rails, the four Vaq selects against the truth table in every conversion, one-hot selects, DONE and SMP timing, and resets released at seven offsets from a rising edge | failures, unknown_outputs |
| logic_reset | The reset test in Icarus: power-up with every flop and RST_N unknown, resets asserted mid-frame and released near and away from a rising edge, and a pulse shorter than a cycle, counting unknown output bits at both edges | unknown_outputs |
| flow | The sequencer through the stock OpenROAD flow on ihp-sg13g2, and its power with the activity of whole conversions (see below) | cells, cell_area_um2, violations, slack_slow_ns, slack_fast_ns, power_uw, power_slow_uw, power_fast_uw and their parts |
| rules | The project's own measurement of LU.b and the wide-metal spacing on the drawn front end (see below) | lu_b_max_um, wide_spacing_violations |

The whole-circuit benches run ngspice with a 100 ns step ceiling and
trtol=1. Under these settings every residue of a conversion agrees with a
20 ns ceiling to 0.0005 LSB, and with 20 ns the codes of three test inputs
agree with a 1 ns ceiling (`doc/notes`, whole-circuit solver settings). The
comparator bench keeps a 20 ns ceiling. An unloaded source puts breakpoints
10 ns ahead of every clock edge, because a long step that ended on an edge
stopped runs at 100 ns. The kit's MOS models now and then stop
a run with a time-step failure. Such a run is repeated with the next ceiling of
its ladder (20 ns and 10 ns for whole-circuit runs, 10 ns and 5 ns for the
comparator), and the bench prints the repeat.

Benches feed the references through 100 ohm, the supply through 10 ohm, the
inputs through 200 ohm and the clock through 50 ohm, with 2 ns edges. Every
output of the sequencer (selects, SMP, EN, DOUT and DONE) is driven by
`sg13g2_buf_1` in the routed netlist, whose fast Liberty gives 0.084 ns rising
and 0.068 ns falling between 20 and 80 % at the SDC's 30 fF load. The bridges
at the logic boundary ramp over the whole swing in 0.14 ns and 0.114 ns at
every corner, the edge that couples most (0.22 and 0.17 ns at the typical
Liberty, 0.34 and 0.27 ns at the slow one), and the block benches drive
selects and SMP with the same ramps. Power
is the average delivered by VDD, VREF, VCM and VAQ over one frame, from 1.2 us
before SMP rises to just after the plates return to reset, with a source that
absorbs energy on average counted as zero, and the convert bench prints its
mean over the eight frames. The idle power is the same average over cycles 5
to 15 of the reset that begins each run, for each source and in total, and the
convert bench prints its mean over the two runs.

Planted faults live in `tests/faults/` as patches that `signoff run` applies to
a copy of the project.

| Fault | Slip | Fails |
|---|---|---|
| comparator_min_length | The comparator input pair's gate length typed at the kit's minimum | comparator_offset |
| bootstrap_gate_vdd | The bootstrap switch's gate pulled up from VDD instead of the boost node | sample_linear |
| bootstrap_gate_vdd_sndr | The same slip, judged through the model | sndr |
| dummy_select_swap | One dummy's CM and AQ selects swapped at the top level | steps (own row) |
| vaq_d1_inverted | The Vaq truth table with D1 inverted | logic_bench |
| m6_unit_on_m5 (frontend.toml) | One M6 unit wired to M5 in the layout script | lvs |

## Crossings

The sign-off judges three corners. `make crossings` runs the benches at eight
more, where the ranges cross: ss at 1.32 V and 0 C and at 1.08 V and 70 C, ff
at 1.08 V and 70 C and at 1.32 V and 0 C (with the passives of the slow and
fast corners), ss with best-case and ff with worst-case passives, and sf and
fs at 1.2 V and 27 C, with VREF equal to VDD at each. `crossings/run.py`
calls `signoff sim` on `crossings/crossings.toml`, which includes
`signoff/botaq.toml` and adds the eight corners; it lives outside `signoff/`,
so CI does not run it. Each bench runs without mismatch samples (the
comparator's offset sigma at the slow and fast corners is an own row of the
sign-off instead): comparator (nominal trip, decision time and hand-over),
drivers, settle, steps, sample, hold, frames, model and convert. The run
took 67 minutes of wall time and 218 CPU-minutes on 8 cores at commit c9512bc,
whose table is committed; its convert runs went one corner at a time, and the
make target now runs four at once. `doc/crossings.py`, run by the same make
target, writes `doc/crossings.md` from its output: every figure against its
limit at each crossing, and the commit and CPU time of the run. A bench that
fails at a crossing is listed there as failed and is never left out of the
table.

## Model

The real-number model in `model/` converts with the real sequencer and
replaces the analog blocks by their equations. It runs in Verilator and in
Icarus, reads its parameters from a file written by the block runs, and is
described with its parameter file and modes in `doc/model.md`.

The block runs of the model and convert benches (`benches/blocks.py`) each
simulate one block at the bench's corner, with the extracted front end:

| Run | Gives |
|---|---|
| The comparator's trip search (its bench's deck, no mismatch) | the offset and the decision time |
| `.noise` of the comparator's input pair and tail at their evaluation bias, DIP and DIN held at VDD/4 | the input noise, an estimate: the white input density times the square root of one over twice the integration time, which is the hand-over measured by the trip search at the same corner |
| The steps deck | alpha and each group's capacitance on each side, from its own moves |
| The settle deck | the share of the D9 step not settled at the next comparison |
| The sampler deck (`benches/sampler.sp`, typed out by `gen_sampler.py`) | the cubic of the held value against five input levels, and the droop, with the plates held in each level's final state from D9 to D0 by the top level's drivers, whose selects switch with the logic boundary's edges |

The unit sigma is read from the kit's mismatch library (subcircuit
`cap_cmim` of `capacitors_mod_mismatch.lib`, which draws 1 % and scales it by
one over the square root of the area in um2) at the drawn unit size of
`gen_cdac.py` (4 um by 4 um), which gives 0.25 %.

## Sequencer flow

`flow/run.py` takes the sequencer through the stock OpenROAD flow scripts on
ihp-sg13g2 with sg13g2_stdcell (`flow/config.mk`, `flow/botaq_seq.sdc`), with
the slow and fast Liberty corners and a 5 % derate, in a work folder under the
bench's run folder (`make flow` runs it by hand in `build/flow`). It times
the routed design at each corner in its own OpenSTA session and prints the
violations and the worst setup or hold slack of each corner. The flow's
`make lvs` fails as installed and is left out, so the sequencer has no LVS.

The flow also gives the sequencer's power, which the converter's power rows
leave out because the sequencer is Verilog in every whole-circuit run. The
routed netlist (`6_final.v`) is simulated in Icarus with the kit's zero-delay
cell models over eight conversions at 320 kHz, with comparator decisions from
a seeded sequence (`flow/power_tb.sv`), and its outputs must equal the RTL's
a quarter period after every edge. OpenROAD then reads that activity and the
extracted wiring (`flow/power.tcl`) and reports the power at the kit's typical
Liberty (1.2 V, 25 C) and at the flow's slow and fast corners. Zero-delay
models carry no glitch, so the figure holds every functional toggle and
leaves out glitch power.

## Front-end layout

`layout/frontend.py` draws the cell `frontend` with KLayout's Python module and
writes `build/layout/frontend.gds` (`make layout`). It places the kit's PCells
one device at a time and draws every wire itself. The bootstrap's transistors
and capacitors are listed in two tables at the top of the script, so a device
added to the schematic is added there and finds its own track. No GDS is
committed. `signoff/frontend.toml` runs the kit's DRC deck on it, matches it
against `circuits/frontend.spice` and runs the sample bench on its extracted
netlist at every corner. `signoff/botaq.toml` simulates the same extracted
netlist wherever a bench holds the front end.

![Front-end layout](doc/frontend.png)

The picture is drawn by `layout/picture.py` (`make picture`). The two arrays
stand side by side, mirrored about the comparator's axis in the middle, so TOPP
and TOPN see the same wiring. Each array holds its 128 units in 8 rows of 16 at
a pitch of 5.45 um, inside a ring of edge units whose plates are shorted to VSS.
Every group is placed common-centroid about its array's centre, and the four
single units take the four middle places. TOP joins the units on TopMetal1
along each row and up the column next to the axis, and leaves through a gap in
the bottom row of the ring. Each column's bottom plates are collected on Metal4
under the units and brought to a Metal3 bus above the ring. The bootstraps
stand below the arrays at the input edge, transistors towards the axis and
capacitors outward. Their nets run on Metal3 tracks with a VSS shield between
each two, except between the nets of the boosted domain (BB, GATE, BT, YB),
which move together.

| Port | Metal | Place |
|---|---|---|
| BPM6..BPM0, BPL6..BPL0, BNM6..BNM0, BNL6..BNL0 | Metal2 | Top edge, above each array, where the drivers connect |
| TOPP, TOPN | TopMetal1 | Where TOP leaves the ring, 8.2 um either side of the axis |
| VINP, VINN | Metal4 | Bottom edge |
| SMP, VDD | Metal3 | On the axis, on the bootstraps' tracks |
| VSS | Metal4 | On the axis, between the rings and the bootstraps |

## Layout rules

Two of the kit's rules are measured on the drawn layout by the project's own
script, `layout/rules.py`, beside the kit's DRC deck. It reads a GDS, flattens
the given top cell and prints its figures as `name = number` lines. `make
rules` runs it on the front end:

```
python3 layout/rules.py build/layout/frontend.gds frontend
```

With `--netlist FILE` it also requires the SPICE netlist to hold the top cell
as a subcircuit, which a sign-off command bench needs.
In `signoff/frontend.toml` the bench is marked no_corners, yet signoff still
judges its two rows at all three corners. The script reads only the GDS, so
the three figures are equal (2.621 um and 0 places in the run above).

| Figure | Meaning |
|---|---|
| lu_b_max_um | Largest distance from any point of an N+ area outside NWell to the nearest substrate tie (LU.b allows 20 um) |
| lu_b_violations | N+ areas with some part farther than 20 um from every tie |
| LAYER_wide_spacing_violations | Places where a wide line on LAYER has a neighbour closer than its rule |
| LAYER_wide_space_min_um | Smallest space beside a wide line on LAYER, searched up to four times the rule |
| wide_spacing_violations | Sum of the places over Metal1 to Metal5 and TopMetal2 |

| Layer | Line wider than | Parallel run above | Space at least |
|---|---|---|---|
| Metal1 | 0.3 um | 1 um | 0.22 um |
| Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| Metal1 to Metal5 | 10 um | 10 um | 0.6 um |
| TopMetal2 | 5 um | 50 um | 5 um |

N+ and substrate ties are derived as in the kit's deck. N+ is Activ (1/0) not
under pSD (14/0) or the nSD block (7/21), a tie is Activ under pSD, and both
count only outside NWell (31/0) and the PWell block (46/21). The distance is
Euclidean and is found to 1 nm by growing the ties by a disk, so the middle of
a strip between two ties is judged as well as its corners. A layout with no
active area says so and reports 0 um. Active area without any N+ is an error,
because it points to a wrong layer map, and N+ without any tie prints
`lu_b_max_um = inf`, which sign-off reads as not measured. A missing or
unreadable file, a missing top cell or a layout with none of Activ, Metal1 to
Metal5 and TopMetal2 exits with status 1 and prints no figure.

Note that the kit's deck checks the wide-line rules as a separation between a
metal and its own wide part, and misses a gap whose two sides are both wide
lines (two 1 um Metal2 lines 0.22 um apart pass it). The script checks without
shielding, so it finds that gap and counts it once.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | One block a file in SPICE; `cdac.spice` is typed out by `gen_cdac.py` |
| rtl | The sequencer, its d_cosim wrapper and its testbench |
| benches | ngspice decks, command benches and their measuring scripts |
| signoff | The configuration, the locked limits copy and the pending list |
| layout | The front-end layout script, its picture script and the layout rule script |
| model | The real-number model |
| flow | The sequencer's OpenROAD configuration, constraints and flow script |
| tests | Unit tests, own cases and planted faults |
| doc | The datasheet, the model's description, the design review table, design notes, plots and their script |
