# Bootstrap off-leakage and gate length

The first switch, a 1u/0.4u NMOS with a minimum-length precharge transmission
gate beside it, lost about 100 mV over a 31 us hold at the fast corner in a
scratch droop bench (input stepped to the other rail after sampling). A DC sweep of one device at the fast corner, 70 C, Vgs = 0 and
Vds = 1.32 V explains why. The kit's lv NMOS leaks least at minimum length
(1.1 nA/um at 0.13 um) and most near 0.5 um (7 nA/um), because of its halo
implants. A longer switch is therefore no cure in this kit. The lv PMOS does
leak less with length (2.5 nA/um at 0.13 um, 0.1 nA/um at 1 um).

The switch is now a T switch of two 0.3u/0.13u NMOS devices, whose middle node a
small PMOS pulls to VDD in hold. The plate-side device then sees Vgs = -VOUT,
which removes its leakage unless the plate sits near VSS. With the bottom plate
stepped as in a rail-input conversion, the same bench gave 0.18 mV on the low
side and 0.02 mV on the high side at the fast corner, about 0.08 LSB
differential. Devices that hold charge on the boosted node (the charge PMOS and
the gate-pull-up sense PMOS) use lengths of 0.5 to 1 um for the same reason.
