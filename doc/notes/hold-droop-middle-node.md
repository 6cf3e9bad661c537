# Hold droop above its budget

The hold bench gave 0.97 LSB of droop at the fast corner, under the 1 LSB limit
but almost twice the 0.5 LSB budget. This note first put it down to the T
switch's middle node. That was wrong. A short deck with the plates floating at
1.32 V and 0 V at the fast corner showed 0.89 mV on the plate at 0 V after one
comparator evaluation, against 0.02 mV with the comparator disabled. The
comparator's first stage stayed on for the rest of the high half after its
decision, with the input PMOS channel near VDD under a gate at 0 V, and the
gate current of that channel was most of the droop.

The comparator now returns its first stage to reset once it has decided (see
the note on the comparator decision flag), and the hold bench at the fast
corner gives 0.36 LSB on the schematic.

## Middle node

The T switch's middle node is pulled to VDD in hold. The high plate's output
device then has no drain-source voltage, and the low plate's device sees the
whole supply with its gate at 0 V. In the hold bench the held value falls by
about 0.18 mV/us while both plates sit at the rails, before D9 and after the
plates return to reset, about 2.5 us in all, and very little while the
conversion keeps both plates near the middle. A middle node at VCM would halve
the low device's drain-source voltage. Case R9 of the design review found
that it cut one plate's droop from 2.09 mV to 1.41 mV. It needs a VCM port on the front end,
and the droop is inside its budget without it, so the middle node stays at VDD.
