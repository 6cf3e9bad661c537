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
