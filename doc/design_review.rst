Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan. Each finding below was worked
as a concrete failing case, and the plan was changed before the first circuit.
A second reading of the plan added case S1. The review of the first landing
(cases R9 to R14) read the landed netlists and waveforms and worked each case
with short decks at one corner. The review of the corners, the drawn front end,
the model and the flow (cases R15 to R19) ran the landed sign-off from a clean
clone and short decks on copies. The review of the crossings, the leakage
redesign and the consecutive frames (cases R20 to R24) compared the crossings
table with a run kept apart and read the changes with short decks on the
drivers at one corner each, and a whole-circuit run with every node saved. The
last column names the test or run that now covers the case, or says that it is
not built yet.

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
     - The convert bench runs the model's block runs itself at its corner and
       converts its eight inputs with the model too.
     - Row ``model_agreement`` (``convert.model_dev_lsb``, every corner)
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
     - Bench ``logic``, row ``logic_bench``, around the model with the ideal
       parameter file; fault ``vaq_d1_inverted``
   * - R6
     - With SMP held high in reset the boost capacitor starts uncharged, so the
       first code after reset is wrong.
     - Minor
     - Reset holds SMP low and the plates at reset, and the first frame starts
       with SMP rising.
     - Bench ``logic`` (SMP low and the plates at reset in reset); every row
       of bench ``convert`` judges the first conversion after a reset of 17
       cycles, at every corner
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
       The model takes the residual from the same deck.
     - Bench ``settle``, row ``dac_settle`` of the project's configuration;
       ``model.settle_residual`` in row ``sndr``
   * - R9
     - At the fast corner, with the plates floating at 1.32 V and 0 V, one
       comparator evaluation left 0.89 mV on the plate at 0 V, against
       0.02 mV with the comparator disabled. The first stage stayed on for the
       whole high half after the decision, with the input PMOS channel near
       VDD under a gate at 0 V.
     - Serious
     - A decision flag returns the first stage to reset once the latch has
       regenerated and the output latch holds the decision. The T switch's
       middle node stays at VDD (see the hold droop note).
     - Row ``hold_droop`` and own row ``hold_budget`` (0.5 LSB, fast) of the
       ``hold`` bench; rows ``comparator_offset`` and
       ``comparator_offset_stretch``
   * - R10
     - One dummy's CM and AQ selects swapped at the top level, or a VAQ switch
       that never conducts, takes away the D1 step and leaves 9 bits, while
       every row passes.
     - Serious
     - A steps bench makes every move of the switching table through the top
       level's drivers and compares each with alpha times its ideal size.
     - Own row ``steps`` (0.25 LSB, every corner); fault
       ``dummy_select_swap``
   * - R11
     - The whole-circuit solver settings (20 ns step ceiling, default
       truncation tolerance) moved the comparator's trip point by 0.26 LSB
       and its decision time from 15.9 ns to 19.9 ns.
     - Serious
     - Two inputs, one of them a fraction of an LSB from a code edge, were
       converted with a 1 ns ceiling and ``trtol=1`` and with the whole-circuit
       settings, and the settings under which the codes agree are used.
     - The comparison in the note on the whole-circuit solver settings;
       bench ``convert``
   * - R12
     - At plate reset after a +FS conversion the REF PMOS turns on one inverter
       delay before the GND NMOS turns off, and a select state that is not
       one-hot before reset shorts the references.
     - Moderate
     - Each driver decodes its selects with a priority (CM over REF over AQ,
       the lowest level on when no higher one is selected), and every switch
       turns off through short devices and on through a long one.
     - Own rows ``shoot_through`` of bench ``steps`` (every move and plate
       reset, at most 1 fC) and ``drivers_all_high`` and ``drivers_all_low``
       of bench ``drivers`` (at most 100 nA), every corner
   * - R13
     - Reset released inside the recovery window of a rising edge can leave
       the cycle counter part-advanced, and the first code is wrong.
     - Moderate
     - Reset is asserted asynchronously and released through two rising-edge
       flops, so the counter and the plate registers leave reset a whole cycle
       after the release, whatever its offset from the edge.
     - Bench ``logic`` releases reset at seven offsets from a rising edge
       (-1000, -1, -0.05, 0, +0.05, +1 and +1562.5 ns) and requires SMP at the
       third edge and an exact code; bench ``logic_reset`` (power-up with
       every flop unknown); the removal and recovery checks of bench ``flow``
   * - R14
     - The convert runs moved the comparator common mode by up to 6.2 mV from
       D9 to D0, above the 3.5 mV of the Vaq steps alone, and no bench printed
       it.
     - Minor
     - The convert bench prints the largest move at D1 and D0 from D9.
     - Own row ``cm_step`` (33.75 mV, every corner) of the ``convert`` bench
   * - R15
     - The sign-off judges three corners only (typical, slow at 1.08 V and
       0 C, fast at 1.32 V and 70 C), so a weakness of slow transistors when
       hot, of fast ones at low supply, or of the skewed corners stays unseen.
     - Serious
     - ``make crossings`` runs every bench of the sign-off without mismatch at
       the eight crossings of the ranges through ``signoff sim``, from
       ``crossings/crossings.toml`` outside ``signoff/``, and
       ``doc/crossings.py`` writes the table. A block that fails there is
       mended, and the case becomes a row or a line in ``signoff/pending``.
     - ``make crossings`` and its table ``doc/crossings.md`` (every row met
       at the eight crossings; smallest margin the bootstrap's 1.484 V
       drain-source voltage at ss, 1.32 V, 0 C); own row
       ``comparator_offset_corners`` (offset sigma at the slow and fast
       corners)
   * - R16
     - At the fast corner the converter drew 0.50 to 0.56 uW converting and
       0.42 uW idle, mostly the subthreshold current of the 1 um long NMOS in
       the drivers' select gates (threshold near 0.10 V there) and of the REF
       and VCM switch PMOS. The typical-only power row hid it.
     - Serious
     - A minimum-length NMOS on the same input is stacked under every long
       NMOS that is off in reset, and the REF and VCM switch PMOS are 0.18 um
       long, the REF one 1.3 times wider. The convert bench prints the idle
       power per supply from the reset part of each run.
     - Own row ``power_fast`` (``convert.power_uw``, at most 0.35 uW at the
       fast corner); ``convert.idle_power_uw``; rows ``steps``,
       ``shoot_through`` and ``dac_settle`` at every corner
   * - R17
     - The comparator's noise estimate integrated the ``.noise`` density over
       half the decision time, which matched the first stage's real
       integration time on the landed circuit by coincidence only.
     - Moderate
     - The comparator bench measures the hand-over, the time from the clock
       edge to the moment the latch's differential output overtakes the first
       stage's, and the model's noise integrates the density over it.
     - ``comparator.handover_ns``; ``model.comp_noise_mv`` in row ``sndr``;
       tests of ``benches/handover.py``
   * - R18
     - The bootstrap's stress rule was the supply, which its switch exceeded
       by 42 mV at the fast corner for a few nanoseconds, instead of the kit's
       stated 1.5 V for sg13_lv.
     - Minor
     - The sample bench's largest drain-source, gate-source and gate-drain
       voltage over every device of both bootstraps is held at the kit's
       1.5 V.
     - Own rows ``bootstrap_vds``, ``bootstrap_vgs`` and ``bootstrap_vgd`` of
       bench ``sample``, every corner
   * - R19
     - Every whole-circuit run converted one sample after reset, so a residue
       or state carried from one frame into the next, or an input beyond full
       scale, was never run on transistors.
     - Moderate
     - A frames bench converts six frames back to back in one run (-0.95,
       +0.95, +0.95, -0.95, +1.05 and -1.05 FS) and compares equal inputs
       after different histories.
     - Own rows ``frames_history`` (at most 1 LSB) and ``frames_over_range``
       (codes 1023 and 0) of bench ``frames``, every corner
   * - R20
     - The leakage stacks left a floating node under each long NMOS of the
       drivers' select gates, which a falling select pulled to -0.23 V at ss,
       1.32 V, 0 C, so the long device saw 1.548 V with 2 ns edges and 1.73 V
       with 0.2 ns edges. The comparator's latch tail saw 1.94 V at typical and
       2.31 V at fast as the clock pumped its stack nodes beyond the rails, the
       CM-gate inverters of the drivers reached 1.76 V with fast edges, and no
       bench measured any device voltage outside the bootstraps.
     - Serious
     - No stack node floats where an edge can pull it beyond a rail, in the
       drivers, the comparator and the bootstrap. The frames bench saves the
       terminals of every MOS of the bootstraps, drivers and comparator and
       prints the largest drain-source, gate-source and gate-drain voltage,
       and the drivers bench takes each driver kind through the real M and L
       sequences and prints the same over its devices.
     - Own rows ``stress_vds``, ``stress_vgs`` and ``stress_vgd`` of bench
       ``frames`` at every corner, and ``stress_vds_cold``,
       ``stress_vgs_cold`` and ``stress_vgd_cold`` at the slow corner with
       1.32 V and 0 C; rows ``drivers_vds``, ``drivers_vgs``,
       ``drivers_vgd`` and their ``_cold`` twins of bench ``drivers``; the
       sample bench's bootstrap rows; tests of ``benches/stress.py``
   * - R21
     - Every select, SMP, EN, DOUT and DONE left the sequencer through a
       bridge with 2 ns edges, ten times slower than the kit cell that drives
       each output, which hid the stack-node coupling and softened the
       drivers' shoot-through and the bootstrap's edges.
     - Moderate
     - Every output of the routed sequencer is driven by ``sg13g2_buf_1``.
       The bridges ramp over 0.14 ns rising and 0.114 ns falling, its fast
       Liberty's transition at 30 fF taken over the whole swing, at every
       corner. The steps, sampler, sample and drivers benches drive their
       selects and SMP with the same ramps.
     - Bridge model ``seq_out`` in ``circuits/botaq.spice``; rows ``steps``,
       ``shoot_through``, ``sample_linear`` and the stress rows at every
       corner
   * - R22
     - The sample bench held the 28 bottom plates through 500 ohm to ideal
       VSS and VREF, and the model's sampler deck moved them from ideal
       sources, in place of the drivers.
     - Moderate
     - Both hold the top level's drivers, whose selects come from logic
       levels with the boundary's edges.
     - Row ``sample_linear`` (both configurations); row ``sndr`` through the
       model's block runs
   * - R23
     - The model's comparator noise, the ``.noise`` density integrated over
       the measured hand-over (0.344 mV at typical), lies below an
       injected-noise transient (0.43 mV with the pair, latch and reset,
       0.51 mV with the pair alone), so the SNDR margin it gives is about
       20 % optimistic in noise.
     - Moderate
     - A seeded transient with noise currents sized from ``.noise`` gives a
       second estimate, and an own row holds the SNDR with the larger.
     - Not built yet
   * - R24
     - The routed sequencer draws 5.34 uW at the kit's typical Liberty over
       whole conversions, 39 times the analog core, because every falling
       edge clocks about 115 flops that change at most twice a frame.
     - Moderate
     - Clock gating with the kit's integrated clock gate, fewer registers
       where the drivers' decode allows, and an own row on the flow's power.
     - Not built yet
   * - Notes
     - The review of the corners listed three points for the datasheet: the
       model's codes agree with the transistors to exactly 1 LSB, the bound,
       at three of eight inputs at fast; the input range is plus and minus
       0.984 VREF differential (gain 1/alpha, about 1.016), which the
       datasheet did not state; the top plates' wiring is 0.84 % of the array
       against the plan's 0.5 %.
     - Minor
     - The datasheet states the input range from the measured alpha, the
       model's agreement with its margin, and the wiring share.
     - Row ``model_agreement`` (``convert.model_dev_lsb``); ``model.alpha``
       and ``steps.alpha`` at every corner; the datasheet's input range
   * - Notes
     - The review of the crossings noted that ``signoff/pending`` was empty
       though the foreground calibration that the specification names as
       later work is not built, and that ``make demo INPUT=0.3`` printed
       ``code=667`` and then failed, because its check looked for the code
       right after the bench's name.
     - Minor
     - ``signoff/pending`` lists ``calibration``. The demonstration reads
       the code wherever the convert bench prints it on its line.
     - ``signoff/pending``; ``tests/test_demo.py``
