# Clock edges counted twice at the logic boundary

With the adc_bridge thresholds at 0.45 V and 0.6 V, a smoke deck of the
sequencer gave a 12-cycle frame with SMP high for 3.5 cycles. Between its two
thresholds the bridge puts out X, and Icarus takes 0 to X and then X to 1 as two
rising edges. With 0.4 V and 0.8 V the frame shrank to 8 cycles.

Both thresholds are now vdd/2 for the clock, reset and comparator inputs. Reset
is released half a cycle away from any rising edge, because the sequencer takes
it without a synchroniser.
