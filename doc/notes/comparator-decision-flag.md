# Comparator decision flag

The first stage of the double-tail comparator used to stay on for the whole
1.56 us high half. Once DIP and DIN had risen, the input pair's channel sat at
VDD under a plate held at 0 V, and its gate current charged the plate. The
comparator now returns its first stage to reset as soon as the latch has
decided. A flag RDY, precharged while CLK is low, is pulled down when the
latch has regenerated and the output latch holds the decision, and it gates
CKB with CLK and EN. Two first attempts failed.

## Flag taken from the output latch

The first flag was pulled down by RST with OUTN high, or SET with OUTP high. A
40-sample run of the comparator bench at the typical corner then gave trip
points of about +6.3 mV in a few samples and a timing trial that found no
decision. The cause was the old decision still held in the output latch. When
the new decision equals the old one, OUTN (or OUTP) is already high, so the
partial rise of RST during the common-mode sag of a balanced latch was enough to
stop the evaluation, and the old decision stood. The flag now takes LP and LN
through detectors that switch below about 0.45 V (0.44 V to 0.46 V in a DC sweep
at the tt, ss and ff models at 27 C), which a balanced latch never reaches, and still
requires the output latch to hold the new decision.

## Keeper latch flipped by the solver

With a keeper latch on RDY (an inverter and a weak 0.15u/1u PMOS), runs with a
20 ns step ceiling had RDY fall within one 2 ns step while LP and LN were still
at 1.18 V. With a 0.2 ns ceiling the same trial decided correctly. The keeper
made a bistable loop whose weak high state the solver left on a large step.
RDY is now a dynamic node with no keeper. Its precharge PMOS is 1 um long, so
that its off-leakage can't lift RDY within a high half.

## Result

On the comparator bench at the typical corner (40 samples at each of the three
common modes, schematic), every run completes, the offset sigma is 1.24 to
1.28 mV with the input pair doubled to 9.9 um2, and the decision takes 20 to
26 ns. With the comparator's own first stage returned to reset, the hold bench
at the fast corner gives 0.36 LSB of droop, against 0.97 LSB before.
