Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan. Each finding below was worked
as a concrete failing case, and the plan was changed before the first circuit.
A second reading of the plan added case S1. The last column names the test or
run that now covers the case, or says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A comparator input device at half width moves the offset mean by about
       23 mV but its sigma only from 2 mV to 2.45 mV, so the planted fault
       could not fail the offset row.
     - Serious
     - The planted slip is the input pair's gate length at the kit's minimum,
       which raises sigma past 3 mV by the design's own offset breakdown. The
       trip search window covers the shifted mean.
     - Fault ``comparator_min_length`` against ``comparator_offset``
   * - R2
     - The hold bench held the state after D9 only, so the open low-side switch
       saw half the drain-source voltage of a real rail conversion (TOPN near
       0.66 V for seven cycles at the fast corner).
     - Serious
     - The hold bench runs the whole conversion of both rail inputs at the
       real clock and takes the droop after the plates return to reset.
     - Bench ``hold``, row ``hold_droop``
   * - R3
     - The model agreement row had no model parameters in the convert bench.
     - Minor
     - The convert bench will run the model's block runs itself at its corner.
     - Not built yet (``model_agreement`` pending)
   * - R4
     - With DC levels the sampling switch never closes on a large step, so the
       bootstrap's gate-drain stress (up to about 1.7 VDD) went unseen.
     - Minor
     - The sample bench takes its 33 levels in an order that puts each far
       from the one before, and prints the largest terminal voltages of every
       bootstrap device.
     - Bench ``sample``
   * - R5
     - D1 inverted in the Vaq truth table moves half the codes by exactly
       1 LSB, which a 1 LSB tolerance passes.
     - Minor
     - The sequencer testbench requires exact codes and checks the Vaq selects
       against the truth table in every conversion.
     - Sequencer testbench in ``make test`` (exact codes, Vaq table); the
       logic fault itself is not built yet
   * - R6
     - With SMP held high in reset the boost capacitor starts uncharged, so the
       first code after reset is wrong.
     - Minor
     - Reset holds SMP low and the plates at reset, and the first frame starts
       with SMP rising.
     - Sequencer testbench; ``convert.first_second_diff_lsb``
   * - R7
     - Plate reset and SMP rising on one edge push a floating top plate below
       VSS at the end of a full-scale conversion.
     - Minor
     - Plates reset on the falling edge that registers D0, and SMP rises on the
       next rising edge.
     - Sequencer testbench; ``convert.top_min_v``
   * - R8
     - A 1.5 % comparator input share left only 1.1 mV of offset for the
       latch, which needs a first-stage gain of 7.
     - Minor
     - The comparator gets 2 % of the array (about 5 um2 a PMOS input device).
     - Row ``comparator_offset``
   * - S1
     - No row saw incomplete DAC settling. A VCM switch with a 0.61 us time
       constant at the slow corner leaves the D9 step 20 LSB short at the D8
       decision, and the SNDR falls to about 44 dB while every row passes.
     - Serious
     - The VCM transmission gates are sized by the group's weight, and a
       settling bench measures the D9 step's residual at the next comparison
       through the drivers and the reference resistance, against 0.25 LSB.
       Feeding the residuals to the SNDR model waits for the model.
     - Bench ``settle``, row ``dac_settle`` of the project's configuration
