Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, and it was fixed where they found a fault. A
second reading of the plan and the specification added cases S1 to S6; these
were found by reading alone, and each is checked here by the shortest run
that shows it, or is carried on the pending list until its part exists.
Cases L1 to L11 came from reading the first transistor lane's netlists,
notes and logs against the plan.

Severity is blocker (the lane cannot meet a binding row), major (a row fails
at some corner or mode) or minor.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At 100 uA the top slicer saw 1 kohm / 1.4, so its spacing was 23.8 mV, its
       inner eye 15.7 mV and its margin at 1e-12 only 1.8 mV.
     - blocker
     - The gain budget is set at the top slicer: 1.0 kohm there, 1.4 kohm for
       the dummy and k = 1, 2.33 kohm for k = 0.6. Noise is one sum per slicer
       (at most 0.85 mV rms). The dummy output is decoupled by a cap_cmim.
     - ``frontend`` bench (spacing at each slicer). The ``margin`` row needs
       the model, which is not built yet and is on the pending list.
   * - R2
     - The decision common mode moves about 350 mV over 100 to 400 uA, outside
       an NMOS StrongARM's input range.
     - blocker
     - Complementary-input StrongARM, specified over the whole travel.
     - ``slicer`` bench at both ends of the travel, and the lane at 400 uA
       (``prbs_400ua``).
   * - R3
     - With 0.6 kohm before the taps the decision points at 400 uA lay 200 to
       280 mV from the pivot, where one device of each inverter is off, so
       the top threshold fell 20 % of a spacing low.
     - blocker
     - 0.4 kohm before stage 4, and stage 4 stays linear over every decision
       point. Stage 5 is identical on every output.
     - ``threshold_error`` row at 100, 200 and 400 uA.
   * - R4
     - The Gray decoder's LSB is bottom XOR top, so a search on it trims at
       most one outer slicer per phase.
     - blocker
     - Each outer slicer is searched with the other one of its phase parked at
       the end of its range; the light loop counts Gray 10 for the top slicer.
     - Logic bench case with unequal, opposite outer offsets. Not built yet,
       on the pending list.
   * - R5
     - The CTLE zero moves with the kit's passives while the channel pole does
       not, so at the fast corner the top eye shrinks to about 9 mV.
     - blocker
     - A 2-bit zero select over 0.5 to 0.9 GHz, picked per corner.
     - ``eye_height``, ``eye_width`` and ``prbs_corners`` at the slow and fast
       corners, with the chosen code printed by the ``lane`` bench.
   * - R6
     - The threshold-error budget was spent on the dV term and the mean ripple
       before any ratio error.
     - major
     - dV under 1 mV at 0.4 kohm, mean-filter corner at most 0.5 MHz, stage 4
       ratio error at most 2 %.
     - ``threshold_error`` row.
   * - R7
     - Two dividers released by an asynchronous reset gave two bit orders
       depending on when ``rst`` fell.
     - major
     - One divide-by-4 on clk0, released through two clk0 flops, makes
       ``clk250`` and both load strobes.
     - ``tests/demux_order.tcl`` at tt, ss and ff, releasing ``rst`` in each
       half of the clk0 period.
   * - R8
     - The dark loop decided while the mirrored mean was still decaying.
     - major
     - The loops wait SETTLE after ``dark_req`` and after the light returns;
       the filter corner is 0.3 to 0.5 MHz.
     - Logic bench case starting at 400 uA with the decay modelled. Not built
       yet, on the pending list.
   * - R9
     - The drawn TIA's configuration could not include the lane's locked
       limits.
     - none
     - Not a fault: a configuration without a locked file of its own name is
       only noted.
     - ``signoff run signoff/tia.toml`` once the TIA is drawn (pending).
   * - S1
     - Trim trained at 400 uA cancels a ratio error of 9.3 mV at the top
       slicer with a fixed voltage. At 100 uA the same error is 2.3 mV, so the
       trim overcorrects by 7 mV against an 11 mV half eye.
     - major
     - The dark-loop code should stay on a fixed reference and the light-loop
       correction should scale with the mean photocurrent. Not built yet.
     - A run trained at 400 uA and received at 100 uA, on the pending list
       with the logic.
   * - S2
     - The CTLE code is picked from the corner's own pulse responses, which a
       real part cannot know.
     - major
     - The logic should sweep the top slicer at each CTLE code and keep the
       code with the widest in-tolerance run. Until the logic exists the
       ``lane`` bench picks the code from the pulse response, and says so.
     - Logic and lane rows at every corner, on the pending list.
   * - S3
     - With no light, slicers left at their switching point toggle on noise,
       so the second loop's targets of 1/2, 1/4 and 3/4 can be met by chance.
     - major
     - Accept the middle slicer only when at least eight adjacent codes meet
       its target, otherwise flag no signal; test with independent slicer
       noise and crosstalk. Not built yet.
     - Logic bench no-signal case, on the pending list.
   * - S4
     - Chain mismatch of 2 mV sigma at the CTLE output becomes 12 mV at the
       bottom slicer, so the trim range has no room for it.
     - major
     - Fixed-seed mismatch of both chains through stage 5 is to be added to
       the offset budget, and the trim range widened at the same step. The
       case holds: over 30 seeds of the kit's mismatch models the TIA alone
       gives a zero-current difference between the chains with a sigma of
       11.5 to 15.5 mV at its output (schematic, block deck).
     - Still open, on the pending list.
   * - S5
     - At 400 uA the bottom slicer's eye reaches past the +94 mV end of the
       trim range, so its sweep starts inside the eye and its midpoint is
       20 mV off.
     - major
     - Widen the trim range to about +-200 mV at the same step and flag any
       sweep whose passing codes reach the end of the range.
     - Still open, on the pending list.
   * - S6
     - The phase of ``data`` against ``clk250`` was not specified, so a clock
       tree in the logic could capture mixed words.
     - major
     - ``data`` changes around the falling edge of ``clk250`` (the demux loads
       its output register then). The logic's input delays are to be taken
       from the demux at each corner.
     - ``tests/demux_order.tcl`` reads every word at the rising edge of
       ``clk250`` at tt, ss and ff. The input constraint belongs to the flow,
       which is not built yet and is on the pending list.
   * - L1
     - The bench put the clock crossing, not the slicer's sampling instant, on
       the pulse peak, so the top slicers sampled 40 to 70 ps late and read
       level 3 as level 2.
     - blocker
     - A timing deck measures the aperture at each corner (76 ps at tt and
       100 uA), and the lane bench places the crossing plus the aperture at
       the phase of the widest peak-distortion eye.
     - ``prbs_typical`` and ``prbs_400ua`` (0 errors in 254 bits each at tt,
       schematic), with ``aperture_ps`` printed by the ``lane`` bench.
   * - L2
     - One phase's reset kicks a shared tap while the other phase decides,
       leaving -8 to +1 mV of offset on the top slicers.
     - major
     - Still open. A deck with a constant input shows that each slicer's own
       evaluation kicks its tap by up to about 20 mV, and that separate taps
       per phase do not help (design notes).
     - The ``systematic_offset`` row is not built yet. The budget is on the
       pending list.
   * - L3
     - The typical corner picked the last CTLE code with its eye still
       rising, and the slow corner's eye was 3.6 mV.
     - blocker
     - 1 pF across each main stage 4 degeneration resistor adds boost, and
       typical now picks code 2. The slow corner still picks code 3.
     - ``eye_height`` (8.8 mV at ss, on the pending list), ``eye_width``
       (met at every corner) and ``prbs_corners``, with ``ctle_code``
       printed.
   * - L4
     - The main chain alone has 1.27 mV rms at ``out14`` against 0.85 mV per
       slicer.
     - blocker
     - Noise is to be cut in the chain and integrated through the slicer's
       measured bandwidth. Not done yet.
     - The ``margin`` row needs the model. On the pending list.
   * - L5
     - The TIA alone gives a chain-to-chain sigma of 11.5 to 15.5 mV, beyond
       any trim range of the plan.
     - blocker
     - Chain matching within 4 uA sigma and a coarse DAC per level. Not done
       yet.
     - ``chain_mismatch`` row and the ``training`` row. On the pending list.
   * - L6
     - At 400 uA the photodiode sits 64 mV forward-biased.
     - major
     - ``pd_bias`` at or above ``pd_in`` at the peak current at every
       corner (see L10). Not done yet.
     - ``pd_reverse_bias`` row. On the pending list.
   * - L7
     - One lane point costs 13 to 22 CPU minutes, so CI would outgrow a
       2-core machine.
     - major
     - Not met yet. A lane point costs about 1,400 CPU s for 340 simulated
       bits, and the demux is half of the lane deck (design notes).
     - CPU times recorded in the README. On the pending list.
   * - L8
     - Stages 4 and 5 alone take the whole chain's noise share.
     - blocker
     - Stages 4 and 5 get at most 0.45 mV. Not done yet, and the stage 4
       boost adds to their noise.
     - ``margin`` row with the noise of each stage. On the pending list.
   * - L9
     - A correction made after stage 5 does not hold when the power changes.
     - major
     - A coarse DAC per level at stage 4's main output. Not built yet.
     - Model run trained at 400 uA and received at 100 uA. On the pending
       list.
   * - L10
     - 0.2 V of photodiode reverse bias would put the mirror 1 to 2 % high.
     - blocker
     - No forward bias at the peak current, with the sense drain near the
       mirror's. Not done yet.
     - ``pd_reverse_bias`` and ``threshold_error`` rows. On the pending list.
   * - L11
     - An 8-bit slicer DAC would slow the slicer further.
     - major
     - The slicer DAC stays at 7 bits and the coarse DAC of each level takes
       the range. Not built yet.
     - Slicer bench resolve time at full scale, and the ``training`` row. On
       the pending list.
