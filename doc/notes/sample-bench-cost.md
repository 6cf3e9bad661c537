# Sample bench cost

The sample bench runs nine times in CI (three corners in each configuration
and three more for the bootstrap fault), so its cost weighs on the CPU
budget. With the comparator clock running it took 305 s of CPU time at the
typical corner on the extracted front end, and 290 s on the schematic, so
the extraction itself adds little.

The comparator sits in reset through the whole bench, because EN is low and
the clock gate keeps it there. Holding CLK low instead gave the same figure
(0.012349 against 0.012356 LSB) in 162 s, and the bench now does so.

A 500 ns step ceiling moved no held level by more than 1 uV against 200 ns
and took 102 s, but the bootstrap fault's run at the fast corner then
stopped on a time-step failure at 1.17 ms, with 'trouble with node vdd'.
signoff counts a run that gives no figure as no catch, so the ceiling stays
at 200 ns. The steps bench moved from 20 ns to 100 ns (no step moved by more
than 0.0012 LSB, 56 s against 98 s), and its fault still fails at 2.0 LSB.

After the fast-corner leakage redesign the 500 ns ceiling was tried again
(runs of `signoff sim signoff/botaq.toml sample` at each corner, seven at a
time on 8 cores, 2026-12-25). Against 200 ns it moved the sampling deviation
by at most 0.00015 LSB (0.012959 and 0.012959 typical, 0.020627 and 0.020697
slow, 0.040423 and 0.040277 fast) and the largest bootstrap device voltages by
at most 0.05 mV, and took 158 to 164 s of wall time a run against 178 to
190 s. The bootstrap fault's run at the fast corner now finishes at 500 ns
(29.8 LSB, caught). The ceiling is therefore 500 ns, and a run that still
stops on a time-step failure is repeated at 200 ns and then 100 ns.

The clean-clone `.ci/run` at commit 7bd8870 took 204 CPU-minutes, over the
budget of 150, and the sample bench ran nine times in it at about 160 s of
CPU time each. The bottom-plate drivers were most of that: the bench held
their selects still, yet their 504 transistors were evaluated at every time
point beside the 90 of the front end and the comparator. The drivers now
give way to a 500 ohm resistor from each bottom plate to its reset level
(VSS for the M plates, VREF for the L plates); the comparator stays as the
top plates' load. Against the runs of that CI, every held level moved by at
most 0.0017 LSB (typical), 0.0009 LSB (slow) and 0.0016 LSB (fast), and the
sampling deviation was 0.012843, 0.020567 and 0.040454 LSB against 0.012959,
0.020697 and 0.040277. The largest bootstrap device voltages moved by at most
0.1 mV. With 5 kohm instead of 500 ohm the held levels at the typical corner
moved by at most 0.0034 LSB, so the figure does not hang on the value. A run
takes 20 to 21 s of CPU time against about 160 s.

The model's sampler deck (`benches/sampler.sp`, typed out by
`gen_sampler.py`) took about 75 s of CPU time in each of the nine block runs
of CI for the same reason, though its plates move: to each level's final
state when D9 is registered, and back to reset after D0. Each bottom plate
now follows those levels from a source through 500 ohm. At the typical
corner the held levels moved by at most 0.0043 LSB (at full scale, a gain
change of 4 parts per million) and the droop window by at most 0.0018 LSB
against the runs with the drivers, and the model's SNDR was 60.505, 60.208
and 60.273 dB at typical, slow and fast against 60.502, 60.211 and 60.263 dB
(model bench, schematic comparator and drivers, extracted front end). The
deck takes 12 s of wall time against about 75 s.

## The drivers back in the bench

A bench is loaded by its real neighbours, so the 28 drivers are back in the
sample bench and in the model's sampler deck, with their selects from logic
levels and SMP on the boundary's edges (design review, R22). The sample bench
then took 134 s of CPU time at the typical corner (`signoff sim
signoff/botaq.toml sample --corner typical`, extracted front end, 2026-12-25),
against 21 s with the resistors, and gave a line deviation of 0.01331 LSB
against 0.01284 LSB. Most of its time points lie at the SMP edges (about 130
in the 2.5 us after SMP rises and 170 around its fall, of some 380 a level),
where the bootstrap's delay chain sets the step, so the bench's length cost
less than its edges. The levels now follow each other every 25 us instead of
every 50 us: the boost capacitor is recharged to within 0.1 mV of VDD 1 us
after SMP falls, and the drivers stand still, so the shorter hold changes what
is simulated but not what is held. Every held level moved by at most
0.0005 LSB, the line deviation was 0.01328 LSB and the run took 126 s. The
model bench, whose block runs include the sampler deck, took 171 s of CPU
time at typical with the drivers in that deck, and its SNDR moved from 60.505
to 60.503 dB.

## Fewer levels

The clean-clone `.ci/run` at commit f5ca5fd, the first with the drivers in
both decks, the fourth stress corner and the capacitors of the stress repairs,
took 171.7 CPU-minutes, over the budget of 150 (note on the CI CPU budget).
The sample bench ran nine times in it, so it now samples 17 levels
(k/8 - 1 for k = 0 to 16, in the same far-apart order) instead of 33, and
the model's sampler deck fits its cubic on five levels (-1, +1, -0.5, +0.5
and 0 of VREF) instead of nine. This is a departure from the plan's 33
levels, made for CPU time only. At the typical corner the sample bench gave
0.01394 LSB against 0.01485 LSB with 33 levels (both extracted front end,
`signoff sim signoff/botaq.toml sample --corner typical`), so the line
deviation is still set by the bootstrap's smooth nonlinearity and not by
the count of levels. The model bench's SNDR at the slow corner was
60.266 dB with five levels against 60.264 dB with nine.
