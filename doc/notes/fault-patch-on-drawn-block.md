# Bootstrap fault patch on the drawn front end

The planted fault `bootstrap_gate_vdd` stopped applying after the boost
capacitor grew from 18 um to 20 um, because the patch's context still held
the old size, and signoff reported the fault as an error rather than a miss.

Once the front end was drawn, a patch to `circuits/bootstrap.spice` alone
would also have been the wrong slip. Every bench now simulates the extracted
layout, which the schematic does not change. The patched schematic no longer
matches the layout, the extraction falls back to Magic's own net names, and
the sample bench stops at a missing node (`xfe.xswp_smpb`) instead of at a
clipped input. The row fails, but for the wrong reason.

Fix: the patch now changes the pull-up's source in the schematic and in the
layout script's device table alike, as a designer who typed VDD for BT in
both would, and the fault entry rebuilds the layout (`make layout`) in the
copy, because signoff copies the built GDS and builds nothing itself. The
layout then matches the patched schematic, and the extracted netlist carries
the fault into the sample bench. Regenerate the patch from a copy whenever its
context lines change.
