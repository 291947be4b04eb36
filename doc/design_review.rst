Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, and it was fixed where they found a fault. A
second reading of the plan and the specification added cases S1 to S6; these
were found by reading alone, and each is checked here by the shortest run
that shows it, or is carried on the pending list until its part exists.
Cases L1 to L11 came from reading the first transistor lane's netlists,
notes and logs against the plan.
Cases D1 to D5 came from hand decks on the extraction of the landed lane,
which decoded at tt and ff but not at ss, and from a review of the plan's
slow-corner sizing and gain step against them.
Case E1 came from a lane run at slow transistors, cold and low supply.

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
     - ``frontend`` bench (spacing at each slicer), and the ``margin`` row of
       the ``model`` bench with the noise of each source printed per slicer.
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
     - Logic bench case ``outer_offsets_unequal`` (passes on the model), and
       the ``training`` row.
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
     - Logic bench case ``start_400ua_decaying`` (passes on the model), and
       the ``training`` row at 400 uA.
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
     - Still open. The coarse DAC of each level cancels the chains' offset
       ahead of stage 5, but the logic bench shows a second cause: the light
       loop centres each outer slicer on its eye, whose ISI centre shift
       scales with power while the trims do not.
     - Logic bench case ``trained_400ua_received_100ua`` (a listed miss) and
       the ``margin_after_power_step`` row, both on the pending list.
   * - S2
     - The CTLE code is picked from the corner's own pulse responses, which a
       real part cannot know.
     - major
     - The logic sweeps the top slicer at each CTLE code and keeps the code
       with the widest in-tolerance run. The ``lane`` bench runs with the code
       that the logic found on the corner's model.
     - Logic bench case ``ctle_code1_file``, and ``ctle_code`` printed by the
       ``model`` and ``lane`` benches at every corner.
   * - S3
     - With no light, slicers left at their switching point toggle on noise,
       so the second loop's targets of 1/2, 1/4 and 3/4 can be met by chance.
     - major
     - A slicer is accepted only where at least eight adjacent codes meet its
       target; otherwise the loop times out and flags no signal.
     - Logic bench case ``no_light`` with independent slicer noise and
       crosstalk (passes on the model).
   * - S4
     - Chain mismatch of 2 mV sigma at the CTLE output becomes 12 mV at the
       bottom slicer, so the trim range has no room for it.
     - major
     - Fixed-seed mismatch of both chains through stage 5 is to be added to
       the offset budget, and the trim range widened at the same step. The
       case holds: over 30 seeds of the kit's mismatch models the TIA alone
       gives a zero-current difference between the chains with a sigma of
       11.5 to 15.5 mV at its output (schematic, block deck).
     - The ``chain_mismatch`` row, missed and on the pending list, and the
       coarse DAC's range (``coarse_range``).
   * - S5
     - At 400 uA the bottom slicer's eye reaches past the +94 mV end of the
       trim range, so its sweep starts inside the eye and its midpoint is
       20 mV off.
     - major
     - A coarse DAC of each level takes the range, the light loop hands a
       level whose passing codes reach the end of the trim range to a sweep of
       its coarse code, and such a sweep is flagged.
     - Logic bench case ``train_400ua`` and the ``training`` row at 400 uA.
   * - S6
     - The phase of ``data`` against ``clk250`` was not specified, so a clock
       tree in the logic could capture mixed words.
     - major
     - ``data`` changes around the falling edge of ``clk250`` (the demux loads
       its output register then). The logic's input delays are taken from
       the demux at each corner.
     - ``tests/demux_order.tcl`` reads every word at the rising edge of
       ``clk250`` at tt, ss and ff, and fails where ``data`` changes outside
       the input delays in ``flow/rx_logic.sdc`` (2.07 to 2.64 ns after the
       rise measured, 2.06 to 2.64 ns constrained). The ``flow`` bench times
       the logic with them.
   * - L1
     - The bench put the clock crossing, not the slicer's sampling instant, on
       the pulse peak, so the top slicers sampled 40 to 70 ps late and read
       level 3 as level 2.
     - blocker
     - A timing deck measures the aperture at each corner (78 ps at tt and
       100 uA), and the lane bench places the crossing plus the aperture at
       the sampling phase that the model picks for the trained CTLE code.
     - ``prbs_typical`` and ``prbs_400ua`` (0 errors in 254 bits each at tt,
       schematic), with ``aperture_ps`` printed by the ``lane`` bench.
   * - L2
     - One phase's reset kicks a shared tap while the other phase decides,
       leaving -8 to +1 mV of offset on the top slicers.
     - major
     - Still open. The lane bench's kick deck, with the real front end and
       all six slicers clocked, gives 0.5 to 1.9 mV at 100 uA but 3.9 to
       6.0 mV at 400 uA against 2 mV, because the clock edges' common-mode
       kick moves the undecoupled tap and not ``ref``. An NMOS switch feeding
       each level's ``ref`` pins met 2 mV in hand decks and is not yet in the
       design (design notes).
     - ``systematic_offset`` row of the ``model`` bench at 100 and 400 uA,
       missed at 400 uA and on the pending list.
   * - L3
     - The typical corner picked the last CTLE code with its eye still
       rising, and the slow corner's eye was 3.6 mV.
     - blocker
     - 1 pF across each main stage 4 degeneration resistor adds boost, and
       the CTLE's steps were widened and its base lowered, so the pulse eye's
       best code is 1 at tt, 2 at ss and 1 at ff, each with a lower eye on
       both sides. The logic's CTLE search judges the top slicer, and its
       pick at ss and ff differs from the model's worst slicer at some
       states of the design (design notes); the bottom eye at ss decides.
     - ``eye_height``, ``eye_width`` and ``prbs_corners`` at every corner,
       with ``ctle_code`` printed by the ``lane`` bench.
   * - L4
     - The main chain alone has 1.27 mV rms at ``out14`` against 0.85 mV per
       slicer.
     - blocker
     - Stages 2 and 3 of the TIA were doubled and stage 5 widened. The TIA and
       CTLE still give 0.92 mV at ``out14`` and stages 4 and 5 0.99 mV (1 MHz
       to 10 GHz). The model integrates the .noise through the slicer's
       measured sampling window.
     - The ``margin`` row (model), with the noise of each source printed per
       slicer. Missed, on the pending list.
   * - L5
     - The TIA alone gives a chain-to-chain sigma of 11.5 to 15.5 mV, beyond
       any trim range of the plan.
     - blocker
     - A coarse DAC per level (range at least 40 uA at every corner) and TIA
       devices drawn as unit arrays. Chain matching is still 20 to 34 uA
       sigma against 4 uA.
     - ``chain_mismatch`` row (missed, on the pending list), ``coarse_range``
       row and the ``training`` row.
   * - L6
     - At 400 uA the photodiode sits 64 mV forward-biased.
     - major
     - Matched PMOS cascodes on the sense and the mirror, so the sense could
       grow; 74 mV of reverse bias at ss and 135 mV at tt at the 533 uA peak.
     - ``pd_reverse_bias`` row at 100 and 400 uA.
   * - L7
     - One lane point costs 13 to 22 CPU minutes, so CI would outgrow a
       2-core machine.
     - major
     - Not met. The demux was cut from 858 to 594 devices, the pulse deck's
       idle slicers were replaced by their measured input capacitance, and
       the model role skips the aperture scan, but a lane point still costs
       several CPU seconds per bit (README).
     - CPU times recorded in the README. On the pending list.
   * - L8
     - Stages 4 and 5 alone take the whole chain's noise share.
     - blocker
     - Stages 4 and 5 get at most 0.45 mV. They give 0.99 mV at tt after
       three attempts (design notes).
     - ``margin`` row, and ``energy``. On the pending list.
   * - L9
     - A correction made after stage 5 does not hold when the power changes.
     - major
     - A coarse DAC per level at stage 4's main output. The model shows that
       the dark loop's coarse search also takes in the phase 0 slicer's own
       offset, which then scales with stage 5's gain.
     - ``margin_after_power_step`` row of the ``model`` bench, missed and on
       the pending list, and the logic bench's listed miss
       ``trained_400ua_received_100ua``.
   * - L10
     - 0.2 V of photodiode reverse bias would put the mirror 1 to 2 % high.
     - blocker
     - No forward bias at the peak current, with cascodes holding the sense's
       and the mirror's drains together; the mirror is within 0.21 % at
       every corner.
     - ``pd_reverse_bias``, ``mirror_error`` and ``threshold_error`` rows.
   * - L11
     - An 8-bit slicer DAC would slow the slicer further.
     - major
     - The slicer DAC stays at 7 bits and the coarse DAC of each level takes
       the range. The slicer still resolves 1 mV in 414 to 447 ps at ss.
     - ``slicer_resolve`` row at full scale (missed, on the pending list),
       ``trim_range`` and the ``training`` row.

Cases C1 to C15 came from a review of the lane at three corners: its netlists,
its waveforms at the slow and typical corners, a clean CI run and a trial of
the kit's stock flow on the logic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - A training that ended at a range end read as trained, because the
       bench printed the word clocks whatever the flags said.
     - blocker
     - The dark loop gives the verdict: a level whose coarse search and one
       of its slicers' dark searches both end at a range end fails training
       (STATUS bit 14), and the bench then prints no training time. A light
       run cut by a range end only informs.
     - ``training`` row, and the logic bench cases
       ``offset_beyond_both_ranges`` (must fail and flag) and
       ``cut_light_400ua`` (must pass and only inform).
   * - C2
     - The chains' offset sigma is 1.3 to 1.5 coarse ranges, so the trims
       cannot cover a die in five to eight.
     - blocker
     - The trim yield is measured: 200 fixed-seed draws of the sampled front
       end at 100 and 400 uA at each corner, in one logic bench process. It
       is far short (66 % at tt and 100 uA), and the row stands on the
       pending list. On the model, the unmerged extraction's offset with a
       doubled coarse range gives 99.5 % (design notes).
     - ``training_yield`` row of the ``model`` bench.
   * - C3
     - The model centred the slow corner's bottom eye about 11.5 mV from the
       transistors' eye.
     - blocker
     - Each outer level's pulse and aggressor response are moved to the
       level's own decision point by the ratio of a transfer deck's AC
       responses, each tap's noise is taken at its decision point, and the
       kick deck's offsets enter the sampled front end. On the extraction
       this found the real cause at tt: the coarse DAC hung its idle units
       on stage 4's output at negative codes, which is mended. At ss the
       model now places every eye centre within 1.5 mV of the lane, and
       the lane's eyes are closed.
     - ``model_centre_error`` row of the ``lane`` bench (3.14 mV at tt,
       1.58 mV at ss and 3.37 mV at ff, on the pending list),
       ``prbs_corners`` at ss (on the pending list).
   * - C4
     - The 2.5 GBd point stopped in the model's channel check on a repeated
       time point.
     - minor
     - The bench drops repeated time points from every table it writes for
       the model.
     - ``prbs_2g5`` printed by the ``lane`` bench, and the measurement
       tests ``table-repeats`` and ``table-no-repeats``.
   * - C5
     - In-band noise of stages 4 and 5 pins the margin at 100 uA.
     - blocker
     - Analysed in the design notes: the top slicer's noise split by source
       and band, 365 ohm ahead of stage 4, and the margin with stages 4 and 5
       halved (1.46 mV better). The gain step in both chains is later work.
     - ``margin`` row, on the pending list with its best figure.
   * - C6
     - The slicer's resolve time fills its evaluation at ss, and the model
       assumed its window and noise and counted no error for an input too
       small to resolve.
     - major
     - The lane bench measures the slicer's sampling window, its own noise and
       its dead zone at each point, and the model uses them.
     - ``margin`` row, with the three figures printed by the ``model``
       bench.
   * - C7
     - At slow and cold the thresholds before trim leave their row while
       ``rlm`` is 0.97.
     - major
     - The outer thresholds move by the dV term: cooling takes the CTLE's
       output 8.8 mV further below the TIA's zero level while stage 4's pivot
       moves 5.1 mV the other way. The coarse DAC cancels it with 7.6 steps.
       Not mended; the crossed corners stay listed.
     - Crossed-corner runs in the design notes; ``crossed_*`` entries on
       the pending list.
   * - C8
     - CI was at the edge of a 2-core machine before the extraction was in.
     - major
     - The lane simulates a merged extraction on KLU, its sources carry no
       breakpoints, and the kick deck runs both phases in one transient.
     - CPU time printed by ``.ci/run``, with each bench's share in the
       README.
   * - C9
     - No planted fault moved a row of the model.
     - major
     - ``margin_200ua`` (tt, 200 uA) and the fault ``middle_bypass_on_dummy``,
       the middle level's stage 4 bypass capacitor drawn to the dummy slice.
     - That ``[[fault]]`` entry.
   * - C10
     - The new runs would put CI past its cap.
     - blocker
     - Every new deck was costed before it was adopted; the model-row fault
       reruns one model point.
     - CPU time printed by ``.ci/run``.
   * - C11
     - Counting flags on the mismatch draw could fail ``training`` for a
       cause that ``training_yield`` holds.
     - major
     - ``training`` judges the dark-loop verdict only; the yield over 200
       draws is its own row.
     - ``training`` and ``training_yield``.
   * - C12
     - A sampling instant for each level is one that no part has.
     - major
     - One instant for each clock phase, chosen on the worst level.
     - ``model_centre_error``.
   * - C13
     - Noise and crosstalk were left at the mean while the pulses moved to
       the decision points.
     - major
     - Each tap's noise is taken at its own decision point and its crosstalk
       is scaled by its decision-point slope and corrected like its pulse.
     - ``margin`` row with each slicer's noise and crosstalk printed.
   * - C14
     - A cut light run cannot tell a wide eye from an offset that no code
       cancels.
     - major
     - The failing verdict comes from the dark loop (C1).
     - Logic bench cases ``offset_beyond_both_ranges`` and
       ``cut_light_400ua``.
   * - C15
     - The trainer's decision path was longer than a ``clk250`` period in the
       stock flow.
     - blocker
     - The trainer's and the PRBS checker's decisions are split over the two
       cycles of each word, and the read-back is registered.
     - ``flow_violations``, ``flow_setup`` and ``flow_hold`` of the ``flow``
       bench.
   * - D1
     - At ss and 100 uA the pulse eye on the extraction was -3.9 mV, and the
       levers measured first (the bottom stage 4 scaled, stages 2 and 3 and
       the CTLE at 1.5 times, a smaller boost capacitor) reached only
       10.4 mV against the 22 mV of the eye budget.
     - blocker
     - The bottom stage 4 is built of 5 unit drivers on the middle level's
       load, stages 2 and 3 and the CTLE are sized at ss with a gate
       resistor in the stage 3 and CTLE loads, and the taps are redrawn
       with each coarse DAC under its stage 4. The pulse eye at ss is
       21.27 mV, 0.73 mV short; three further attempts are in the design
       notes.
     - ``pulse_eye`` (project row, ``model`` bench), ``prbs_corners``,
       ``eye_height`` and ``eye_width`` at ss (``lane`` bench), ``margin``.
   * - D2
     - A comparator on the mean would turn the gain step on at ss, where
       the step costs 6.6 mV of eye.
     - blocker
     - The logic is to find the step's state by training, and the
       comparator only forces the step off above its boundary. Not built
       yet: the gain step, its comparator and the two banks of codes are
       listed as ``gain_step`` on the pending list.
     - Not covered yet (``gain_step`` on the pending list).
   * - D3
     - Scaling the bottom driver by 5/3 cuts that level's coarse range in
       photocurrent to 3/5, under the 40 uA of ``coarse_range``.
     - major
     - Every coarse DAC has a seventh bit, and the bottom level's unit
       current is set for its step limit at the slicer. The range at
       400 uA is at least 45.8 uA at every corner, and the bottom step at
       its slicer at most 2.23 mV.
     - ``coarse_range`` (``frontend`` bench) and ``training_yield``.
   * - D4
     - A comparator on the dummy chain's level sees the step's own gain and
       calls for both states within one band of means.
     - major
     - The comparator is to sense a leg of the mean mirror ahead of the
       step. Not built yet (``gain_step`` on the pending list).
     - Not covered yet.
   * - D5
     - Retraining on a comparator change breaks start-up near the boundary
       and every power change across it.
     - major
     - The dark loop is to fill one bank of codes for each state, and the
       step and its bank switch together. Not built yet (``gain_step`` on
       the pending list).
     - Not covered yet.
   * - E1
     - At ss, -10 C and 1.14 V the lane failed: its self-biased inverters draw
       a quarter of their typical current.
     - blocker
     - A replica-held well bias forward-biases the front end's and slicers'
       PMOS there.
     - ``prbs_slow_cold``, ``eye_height_slow_cold``, ``eye_width_slow_cold``.
