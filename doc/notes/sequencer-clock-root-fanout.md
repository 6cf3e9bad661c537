# Sequencer clock root over the fanout limit

The first flow configuration built the clock tree with a buffer distance of
100 um. Its clock tree met the fanout limit with the present sequencer, whose
reset reaches every register directly. With a two-flop reset release added to
a copy of the RTL, the same configuration gave one fanout violation in the
final report. The root buffer clkbuf_0_clk drove 32 leaf buffers against the
Liberty limit of 8.

The H-tree over the 130 um sink region then needed no buffer between its root
and its leaves, because every segment was shorter than 100 um, so the root took
all 32 branches. The flow's later repair steps leave clock nets alone, so the
violation stood to the end.

The buffer distance is now 50 um. The tree then has four or five buffers on
every clock path, and neither the present RTL nor the one with the reset
release has a fanout violation.
