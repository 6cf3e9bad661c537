# Hold droop above its budget

The hold bench gives 0.97 LSB of droop at the fast corner, under the 1 LSB
limit but almost twice the 0.5 LSB budget. The held differential value falls by
about 0.17 mV/us while the plates are at reset (TOPP at 1.32 V and TOPN at 0 V
for the positive rail) and by under 0.04 mV/us once the conversion has moved both
top plates towards the middle. The sampling switch is a T switch whose middle
node is pulled to VDD in hold, so the output device of the low side sees the
whole supply from drain to source with its gate at 0 V, and its leakage charges
TOPN. Comparator kickback moves the value by up to 10 mV during each evaluation
but returns when the comparator resets.

This is not fixed yet. A middle node held near the plate voltage (VCM, or a
replica of the output) would cut the drain-source voltage of the output device
to at most VDD/2.
