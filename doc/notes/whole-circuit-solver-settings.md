# Whole-circuit solver settings

The whole-circuit runs of the convert and hold benches used a 20 ns step
ceiling with ngspice's default truncation tolerance (trtol=7). With those
settings the comparator's own deck moved its trip point from +0.02 mV to
+0.61 mV (0.26 LSB) and its decision time from 15.9 ns to 19.9 ns, so a code
one residue of a quarter LSB from its edge could come out differently in the
whole circuit.

Three inputs were converted at the typical corner with the schematic front end
(`signoff sim signoff/botaq.toml convert --corner typical --at input=X`) under
three settings. The input +0.299074 FS was chosen from the +0.3 FS run so that
the residue before the D0 decision is 0.1 LSB, which a 0.26 LSB trip shift
would flip.

| Input (FS) | Settings | Code | Residue before D0 | Note |
|---|---|---|---|---|
| +0.3 | 1 ns ceiling, trtol=1 | 667 | +0.574 LSB | 163,585 time points |
| +0.3 | 20 ns ceiling, trtol=7 | 667 | +0.574 LSB | stopped at 81.25 us, repeated at 10 ns |
| +0.3 | 20 ns ceiling, trtol=1 | 667 | +0.574 LSB | stopped at 81.25 us, repeated at 10 ns |
| +0.299074 | 1 ns ceiling, trtol=1 | 667 | +0.101 LSB | |
| +0.299074 | 20 ns ceiling, trtol=7 | 667 | +0.100 LSB | stopped at 81.25 us, repeated at 10 ns |
| +0.299074 | 20 ns ceiling, trtol=1 | 667 | +0.100 LSB | stopped at 81.25 us, repeated at 10 ns |
| -0.135714 | 1 ns ceiling, trtol=1 | 441 | +0.583 LSB | |
| -0.135714 | 20 ns ceiling, trtol=1 | 441 | +0.582 LSB | completed at 20 ns, 15,972 time points |

Every residue from D9 to D0 of the -0.135714 FS input agrees within 0.001 LSB
between the two settings, and so do the codes of all three inputs. The whole
circuit now runs with trtol=1, the comparator bench's own setting, which the
note on the comparator bench's numerics shows to give the same trip points as
a 0.5 ns ceiling, and
keeps the ladder of 20 ns, 10 ns and 5 ns ceilings for runs that the kit's
models stop.

The 1 ns runs took 20 to 27 minutes of one core each on a loaded machine,
against about 3 minutes for the others. Run side by side on one machine, the
same conversion at a 10 ns ceiling took 160 s of CPU time with trtol=1 and
158 s with trtol=7, and 219 s at a 5 ns ceiling, so the tighter tolerance costs
nothing measurable.

## 100 ns ceiling

On the extracted front end the input +0.299074 FS was converted at the typical
corner with a 20 ns and with a 100 ns ceiling, both with trtol=1
(`signoff sim signoff/botaq.toml convert --corner typical --at input=0.299074`).
Both gave code 667, and the differential top-plate value just before each of
the ten comparisons of the judged conversion agreed within 0.0005 LSB
(+153.0523 against +153.0519 LSB before D9, +0.4135 against +0.4131 LSB before
D0). The 20 ns run stopped once on a time-step failure and was repeated at
10 ns (233 s of CPU time, 23,824 time points); the 100 ns run completed at
once in 105 s with 10,321 points. The truncation error test, not the ceiling,
sets the step at the edges, so whole-circuit runs now start at 100 ns and fall
back to 20 ns and 10 ns. The comparator's block deck keeps its 20 ns ladder.

At the 100 ns ceiling some conversions stopped on a time-step failure at a
comparison edge and were repeated at 20 ns: 9 of the 24 convert runs of one
clean-clone `.ci/run`, each at a rising clock edge of the first conversion
(81.25, 87.5, 90.625 or 96.875 us), with the first drivers and with the
break-before-make drivers alike. A 50 ns ceiling stopped the same way at
+0.1357 FS. The failures came at the breakpoint that starts the clock edge,
after a long step. An unloaded source now puts breakpoints 10 ns ahead of every
clock edge, so the step into an edge stays short, and the five inputs that had
stopped at the typical corner then completed at 100 ns with their codes
unchanged (128 to 133 s of CPU time each, against about 230 s for a stopped
run and its repeat).
