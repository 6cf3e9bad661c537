# Bootstrap gate-drain stress when the switch closes

The first bootstrapped switch followed the usual scheme, in which the bottom plate
of the boost capacitor is tied to VIN through a strong NMOS as soon as the gate
rises. After a full-scale step the gate reached VIN + 0.93 VDD within a few
nanoseconds, while the 3.2 pF top plate still sat near its old value. A scratch
bench of the switch alone against a 3.2 pF MIM load at the typical corner showed
1.81 V between gate and drain for a 0 to 1.2 V step, well beyond VDD.

A precharge transmission gate ahead of the boost kept the stress below VDD, but
its minimum-length devices would add a few nA of off-leakage at the fast corner,
so it was dropped. The fix is a slow bottom-plate
follower. The bottom plate now charges from VIN through a 0.15u/10u NMOS into a
380 fF MIM capacitor, a few mV/ns against about 20 mV/ns for the plate through
the switch. The gate therefore rises no faster than the plate, and the switch
closes as a source follower. The same scratch bench then gave at most 1.15 V
(typical), 1.04 V (slow) and 1.25 V (fast) between gate and drain, and the
full-scale step still settles to 0.25 LSB in 0.63 us at the slow corner.
