# Bootstrap stress at turn-off

With the bottom plate released late (to keep the input quiet while the switch
opened), the gate was discharged while the boost node still held VIN + VDD. The
sample bench at the typical corner showed 2.12 V across the gate pull-up PMOS,
the charge PMOS and the sense devices after SMP fell on a full-scale input.

Two changes fixed it. The bottom-plate reset device is now driven by the first
clock inverter, so the bottom plate and the whole boosted domain move down
together before the gate is discharged. The gate discharge signal EN is delayed
by 3 to 7 ns through an inverter with a long pull-down device and a MIM load,
long enough for the bottom plate to reach VSS. Because the bottom-plate follower is weak (about 2 uA), the
input is not disturbed while the switch opens. The same bench then gave
1.225 V at most at the typical corner, an overshoot of a few tens of mV at the
logic edges. MIM loads on the late-signal nodes (SMPL, SLOW, YB and the T-switch
middle node) keep edge coupling from pushing those nodes further beyond the
rails, because a MOS capacitor loses its capacitance near 0 V, where the
overshoot occurs.
