# Sequencer flow cost

The sequencer's flow runs once in CI on one thread, so its CPU time counts
whole against the budget. About four fifths of it is spent in global and
detailed routing.

With the platform's own routing tracks and its global-routing layer
adjustment of 0.05, the flow took 291 s of CPU time. Global routing took 82 s
and detailed routing 177 s, and pin access found 2,075 pins and more than 200
unique instance patterns. With Metal1 to Metal5 on a 0.48 um by 0.42 um grid
(the site width and a ninth of the row height) and an adjustment of 0.3, the
same design took 117 s. Pin access then found 234 pins and 45 patterns, and
detailed routing converged in four iterations. Both runs ended with no
violation.

The core utilization moves the cost little. At 40 % the die is 187.9 um
square, of which 17.5 um on each side is the margin for the supply ring.

| Core utilization | Placement density | CPU time | Die side |
|---|---|---|---|
| 25 % | 0.50 | 109 s | 228.4 um |
| 30 % | 0.60 | 121 s | 211.5 um |
| 40 % | 0.60 | 117 s | 187.9 um |
| 55 % | 0.70 | 136 s | 165.4 um |

The track comparison and the first three rows used a clock-tree buffer
distance of 100 um, and the last row 50 um (the note on the sequencer clock root). The configuration
keeps 40 % for the lower cost. The whole bench, with the two corner timing
runs, takes about 140 s of CPU time with the two-flop reset release in the
RTL, and 165 s without it, because the flow then tries to repair the recovery
misses (the note on the sequencer reset recovery).
