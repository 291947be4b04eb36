Design notes
============

Each entry is a failure met while the lane was brought up, with its cause and
the fix. Figures name the run that made them and whether they come from the
schematic (transistors) or a behavioural bench model.

TIA
---

Figures in this section come from the ``tia`` schematic (transistors) in the
block decks used while it was sized, at the typical corner unless named.

Unity-gain stages compressed
   Stages 2 and 3 at unity gain gave a level-mismatch ratio of only 0.78 to
   0.83 at 0.4 kohm. With thresholds of 0.45 to 0.5 V there is only about
   0.15 V of overdrive at the pivot, so the driver that turns on enters triode
   as its drain falls by 200 mV. The stages now use reciprocal current ratios
   (4/18, then 16/4), so stage 3's driver sees a small swing and stage 2's
   curve cancels the curve of stage 3's diode load. The ratio is now 0.989.

High-gain stage 3 with a small feedback resistor
   A first cut with stage ratios of 2 and 8 and a 97 ohm feedback resistor met
   the typical corner but gave 199, 393 and 502 ohm at the slow, typical and
   fast corners and 0.77 mV rms of output noise, because a high-ratio inverter
   stage depends on intrinsic gain. The transimpedance now sits in stage 1
   (about 730 ohm), and the product of the stage 2 and 3 ratios is near one.

Unequal finger widths moved the pivot
   Stages that mixed 1.25 um and 5 um fingers moved their zero-current output
   by about 30 mV. Every inverter now uses 2.5 um fingers at equal NMOS and
   PMOS width.

Mirror error from unequal drain voltages
   The sense diode's source-drain voltage runs from 0.49 to 0.67 V while the
   mirror's drain sits at the dummy input, so with L = 1 um the mirror was
   1.6 % high at 50 uA. L = 2 um and W = 160 um give +0.61 to -0.30 % over 83
   to 333 uA.

Dummy input matching
   With 300 fF to ground at the dummy input, 25 % of the main chain's supply
   feedthrough at 1 GHz was left after subtraction, because the photodiode's
   path to vdda through the bond wires and ``pd_bias`` is not a plain ground
   capacitance. Splitting the matching capacitance into 150 fF to vss and
   75 fF to vdda leaves 1.9 %.

CTLE and taps
-------------

Figures in this section come from the ``ctle`` and ``taps`` schematics with
the ``tia`` schematic ahead of them, in the ``frontend`` bench and the block
decks used while they were sized, at the typical corner unless named.

CTLE compressed at the top of the range
   With 0.13 um drivers the level-mismatch ratio at 400 uA was 0.84 to 0.87.
   The TIA's pivot of 0.574 V drives the CTLE input down to 0.36 V at 533 uA,
   so the driver PMOS went into triode. The CTLE drivers now use L = 0.25 um
   with the load kept at 0.13 um, and the ratio is 0.978 at 400 uA.

Stage 4 ratio error with plain diode loads
   With diode-connected loads the ratio error at the decision points was 5 to
   8 % of a spacing, because the driver's output conductance sees about
   200 mV of swing at the decision point. Stage 4 now has feedback loads
   scaled as whole units (m = 3, 5, 7 on the main side and 5 on the dummy),
   which hold the driver drains nearly still. The error is at most 1.25 % at
   tt, 1.45 % at ff and 1.04 % at ss.

dV drift at the fast corner
   The first stage 4 driver matched the CTLE's zero-current level at tt but
   was 5 to 9 mV off at ff, which gave a 40 % threshold error at 100 uA. The
   CTLE level and the stage 4 pivot come from different device mixes, so they
   moved apart over corners. The driver was resized for equal drift, and the
   worst error at ff came down to 14.8 % (one quick fast-corner run of the
   ``frontend`` bench, against the 15 % row).

CTLE boost short of the plan (open)
   The CTLE gives about 2.3 times of boost, with its poles at 1.6 to 1.9 GHz
   (2.65 GHz unloaded) against the plan's 3 GHz. Poles above 3 GHz with a
   0.5 GHz zero need gm Rs of about 5, that is 0.3 to 0.5 V across the
   degeneration, which a 1.2 V supply with a 0.55 V pivot does not leave.
   Scaling the CTLE by 1.5 lowered the TIA's bandwidth to 1.28 GHz, so it was
   put back. The lane's eye rows judge what this costs.

Noise above the plan's budget (open)
   A .noise run at zero current gives 0.33 mV rms at the TIA output, 0.39 mV
   at the CTLE output, 1.27 mV at ``out14`` and 2.38 mV at ``out06`` (1 MHz
   to 10 GHz, code 00). The main chain alone is above the 0.85 mV per-slicer
   budget. The statistical model, which is not built yet, is to judge the
   margin with these figures.

Slicer and trim DAC
-------------------

Figures in this section come from the ``slicer`` and ``bias`` schematics in
the ``slicer`` bench (fixed-seed mismatch) and in the block decks used while
they were sized.

PMOS pair fighting a bleed device
   In the first complementary StrongARM the clocked PMOS pair charged the same
   integrating nodes that a bleed device discharged, which left them at about
   0.27 V and burned static current. The PMOS pair now charges nodes of its
   own, which drive NMOS devices that discharge the StrongARM's nodes.

Latch output load depended on the latch state
   The SR latch loaded the StrongARM outputs unequally depending on its state,
   which gave a large offset tied to the previous decision. Inverters now sit
   between the StrongARM outputs and the latch, and a NAND latch replaced the
   slower series-PMOS NOR latch.

Memory between decisions
   After a -20 mV decision, a +1 mV decision went the wrong way because the
   reset was incomplete. The resets were enlarged and equalisers added across
   both pairs of nodes.

DAC switches on top of the sinks
   Switches between the integrating nodes and the DAC sinks put code-dependent
   capacitance on those nodes, which outweighed the DAC current and gave a
   wrong-sign offset of about 19 mV. The DAC now selects identical unit sinks
   at their gates, with their sources tied together, and low bits made by
   gate length or stacking were dropped because they broke monotonicity.

Raw offset at the low common-mode end
   A small pull-up on the PMOS path's nodes left up to 40 mV of raw offset at
   a 0.15 V common mode. A 2/0.26 device brought most samples to about 4 mV,
   but the worst is still about 29 mV at tt, above the 8 mV sigma budget.

Slow regeneration at the slow corner
   With both device thresholds near 0.5 V at 1.14 V, the latch outputs sit
   near 0.5 V and regenerate slowly, so 1 mV took 390 to 610 ps to resolve
   against 250 ps. At ss some decisions were still unresolved when the clock
   fell, and 3 of 4 samples missed the 10 mV offset row after trim.

Top slicers wrong in the lane
   In a bench with the real taps driving six slicers at +-6 mV around the
   top and middle thresholds, the slicers of the first cut made 3 to 12
   errors each, and the top slicers never decided high. At a 0.49 V common
   mode the NMOS pair is nearly off, so the PMOS path carried the decision
   and it was weak. The PMOS tail went from 4/0.13 to 16/0.13 with a
   stronger clkb inverter, the discharge devices from 4/0.4 to 4/0.13, the
   common-mode ramp devices from 2/0.26 to 0.5/0.26, and the output path and
   SR latch were widened. The same bench then gave no error on any slicer,
   the 50 mV clock-to-q fell from 264 to 158 ps, and the ``slicer`` bench
   (12 samples) left at most 2.58 mV at tt, 6.02 mV at ss and 2.27 mV at ff
   after trim.

Slicer still slow (open)
   The resized slicer takes 310 to 350 ps to resolve 5 mV at tt and up to
   564 ps at ss, against the plan's 250 ps for 1 mV at ss. The latch settles
   near 0.55 V, where the lv devices are barely on at 1.2 V, and widening the
   latch or the preamp did not help. A topology that regenerates while the
   outputs are still high, or more preamp gain, is needed. Its differential
   kickback into a 500 ohm source is still about 7.7 mV, and the DAC's LSB
   at a 0.5 V common mode is about 0.7 to 0.9 mV, half the plan's 1.5 mV, so
   the trim range there is about +-50 mV.

Digital blocks
--------------

Figures in this section come from the ``gray_decoder``, ``demux`` and
``clock_buffer`` schematics in the demux bit-order test and in block decks.

Load registers on divided clocks
   Loading the output registers on clocks derived from the divider passed at
   tt, but the even load edge came 0.39 ns after clk0, only 0.26 ns before the
   shift register changed, and that gap shrinks at ss because the half-period
   does not scale. The output flops now load on clk0 and clk180 through muxes
   enabled by the strobes.

Combinational strobe with a large fan-out
   A NOR of the divider outputs driving 16 mux gates would have reached the
   clk180 retiming flop only about 0.25 ns ahead at tt and barely at all at
   ss. The strobe is now registered and buffered.

Clock buffer edges
   The first clock buffer gave 65 ps edges. Widening the second stage alone
   did not help because the first stage set the edge, so both stages were
   resized, giving 31 and 29 ps.

Bit-order test that checked nothing
   The test compared decoder crossing times in seconds with symbol times in
   nanoseconds, so it checked no decoder output and still went on. The units
   were fixed, and the test now fails if fewer than half the symbols are
   checked.

Lane bench
----------

Front-end polarity
   The taps' outputs fall as the photocurrent rises, but the first lane netlist
   put the taps on the slicers' positive inputs, so every decision was
   inverted. The pulse deck caught it, because it refuses a pulse whose fall
   exceeds its rise. The slicers now take ``ref`` on the positive input, and
   the bench reads each slicer's wiring from the lane netlist.

Pulse deck too slow
   The first pulse deck took 515 s because the clocked slicers forced small
   time steps on every device. The front-end pulse and the clock-buffer delay
   now come from two separate decks.

Irregular first word clock
   The first word clock after reset is irregular, so symbol numbering restarts
   after any irregular period, and a gap inside the compared window fails the
   run.

Time step too small at the fast corner
   The first fast-corner lane stopped at 1.08 ns on a time step too small at
   an aggressor's photodiode cathode, with both trapezoidal and Gear
   integration. Each bond wire of the bench's photodiode model now carries
   0.2 ohm in series with its 1 nH, and the same deck runs through.

Demux captured the decoders half a period after the decision
   The first transistor lane at typical made 13 bit errors in 254 bits at
   both 100 uA and 400 uA. At 400 uA every slicer decision agreed with the
   sign of its input, so the errors were made after the slicers: the
   decoder outputs changed 414 to 617 ps after the clock's rising edge,
   because the slicer's clock-to-q was 310 to 540 ps in the lane, while the
   demux captured them on the falling edge, about 500 ps after it. Each
   phase's shift register now captures on the rising edge a whole period
   after the decision, while the SR latches still hold it, and loads the
   output register on that same edge. The load-clock inverters were doubled
   to drive 16 flops, and the bit-order test expects each word one clock
   period later.

Top slicers read level 3 as level 2
   With the faster slicer and the later demux capture, the lane still made
   6 errors in 254 bits at tt and 100 uA, 16 at 400 uA, 30 at ss and 12 at
   ff (``signoff sim signoff/lane.toml lane``, schematic). At 400 uA every
   slicer decision was checked against the waveforms: the decoders and the
   demux passed every decision through, and every error was a level 3 read
   as level 2 by a top slicer whose input at the clock crossing was 7 to
   22 mV above its threshold, with the eye 40.8 mV open there. Fitting each
   slicer's decisions to its input gives an effective sampling instant 40
   to 70 ps after the clock crossing at the top slicers and an offset of
   -8 to +1 mV, with nominal devices and trims at 0. After the crossing the
   top eye is still open but its centre moves off the threshold. The bench
   places the clock crossing, not the slicer's own sampling instant, on the
   pulse peak. The next steps are to measure the slicer's aperture delay in
   the clock deck and place the edge by it, and to find the source of the
   top slicers' offset (kickback from the other phase's reset into the
   shared tap outputs is the first suspect).

Clock crossing placed on the pulse peak
   A StrongARM decides on its input some time after its clock crosses, so
   placing the crossing on the pulse peak made every slicer sample late.
   The clock deck became a timing deck. It steps each slicer's input from
   minus to plus half the pulse's cursor at 72 delays, 4 ps apart, after its
   clock crossing, and the delay past which the slicer no longer sees the
   step is its aperture. The lane bench places the crossing plus that
   aperture at the sampling phase, and measures the lane's eyes at the same
   instant. The aperture is 76 ps at tt and 100 uA, 60 ps at 400 uA (a
   larger step resolves sooner), 113 ps at ss and 52 ps at ff (timing deck,
   schematic). A first version stepped by plus and minus 10 mV and gave
   80 ps at tt. With that and nothing else changed the tt lane at 100 uA
   went from 6 errors to 1 in 254 bits (``signoff sim signoff/lane.toml lane --corner
   tt``, schematic). The one error was an isolated level 3 between two
   level 0 symbols on a top slicer, whose input at its instant was -1.8 mV,
   so the eye itself was closed by intersymbol interference there.

CTLE out of boost at the typical corner
   At tt the pulse deck's peak-distortion eye at the top slicer rose with
   every CTLE code (6.8, 11.7, 16.7 and 19.8 mV) and code 3 still left a
   first post-cursor of 2.2 mV. Capacitance across the NMOS degeneration
   resistor of each main stage 4 adds a zero there. In a pulse deck at
   code 3 with ideal capacitors of 0, 250, 500 and 1000 fF the eye was
   19.8, 23.2, 29.1 and 29.3 mV, and with 1000 fF code 2 gave 30.4 mV while
   code 3 over-boosted. Each main stage 4 now carries a 1 pF cap_cmim, so
   the typical corner picks a middle code (eyes of 23.2, 28.3, 30.4 and
   29.3 mV for codes 0 to 3 in the lane bench's pulse deck, schematic). The
   dummy chain carries only the mean and gets none. The DC levels do not
   move, and the ``frontend`` bench gives the same level-mismatch ratio and
   threshold errors as before (0.978 at 400 uA, worst 4.7 % at tt). At ss
   the best code is still the last one (eye 12.2 mV at code 3).

Lane at every corner after both fixes
   With the sampling instant placed by the aperture and the stage 4 boost,
   the lane bench gave 0 errors in 254 bits at tt with the victim at 100 uA
   (inner eye 20.5 mV and 0.56 UI, 4.68 pJ/bit, code 2), 0 at tt with the
   victim at 400 uA (62.4 mV, code 0), 0 at tt at 2.5 GBd (15.5 mV and
   0.44 UI) and 0 at ff (25.2 mV and 0.68 UI, code 2), each from ``signoff
   sim signoff/lane.toml lane`` on the schematic, and the same again in
   ``.ci/run``. The slow corner still made
   2 errors (8.8 mV and 0.40 UI, code 3, aperture 113 ps). Both were a
   slicer reading +7.5 mV at its instant as low, a middle slicer on a
   level 2 and a top slicer on a level 3, so the slow slicer and the
   kickback below are the suspects there, not the eye alone. Two attempts
   on the slow corner's ``eye_height`` and ``prbs_corners`` are recorded so
   far: the first lane (3.6 mV, 30 errors) and this one (8.8 mV, 2 errors).

Slicer kickback on the taps (open)
   A scratch deck of the lane with a constant photocurrent, no aggressors
   and no demux shows what the slicers do to the taps on their own. After
   each clk0 crossing the taps move against ``ref`` by -10 to -16 mV at
   20 ps, +10 to +16 mV at 60 ps and -4 to -8 mV at 140 to 160 ps at
   83 uA, and by up to +21 and -20 mV at 333 uA (tt, schematic). The first
   lane at 400 uA with the aperture fix (before the boost) had a 38 mV top
   eye whose centre sat 27 mV off the threshold at the slicer's instant,
   and made 12 errors. The kick is common to a slicer's two inputs, but
   ``ref`` is decoupled and the taps are not, so it becomes a differential
   offset during the slicer's own aperture. Two attempts did not remove it.
   Giving each phase its own taps made the first dip larger (-18 to -29 mV),
   so the other phase's reset is not the main source. Driving the NMOS tail
   from a delayed clock, so that both tails switch together, removed the
   first dip but left the +16 to +19 mV step at 60 ps and the -14 mV dip
   after it, which come from the drains of the input pairs swinging through
   their overlap capacitance. 50 fF more on each tap only cut the peak from
   16 to 11 mV. The lane now passes at tt with this kick present, but the
   2 mV budget for systematic offset is not met and is on the pending list.

Clock edges a fraction of a femtosecond apart
   The lane deck printed clk0's delay and clk180's delay (clk0's plus half a
   period) each rounded to seven digits, so their edges fell 0.2 fs apart
   and ngspice took about ten femtosecond steps at every clock edge. With a
   faster demux on trial this stopped a lane deck on a time step too small
   at a flop's internal node. The bench now snaps the clock delay to 0.1 ps
   before it writes both sources.

Dynamic demux flops (not kept)
   A trial demux whose flops shared their phase's clock inverters and held
   their state dynamically halved the demux deck's cost (73 against 155 CPU
   s a release at tt) and passed the bit-order test at tt, ss and ff. In the
   lane deck it stopped on a time step too small at the clock edges above,
   and with 1 fF on each internal node the stop moved to another node. At
   the operating point, with both clocks low, the slave nodes also had no
   DC path. The static demux was kept.

Lane deck too slow
   With a 2.5 ps cap on the time step the whole-lane deck was heading for
   about 28 CPU minutes. A 10 ps cap brings the lane deck to 13 to 22
   minutes. The KLU solver gave no gain on a 5 ns trial of the same deck
   (66 s either way), because the time goes into evaluating about 1,600
   PSP devices. The demux bit-order deck likewise went from 7 to 9 minutes
   a release at a 2 ps cap to under 3 minutes at 10 ps, with the same words.
   On a 15 ns cut of the lane deck at tt, a larger tolerance (reltol of
   2e-3), Gear integration and no cap on the time step each cost within 7 %
   of the same 218 CPU s, while the same cut without the demux took 110 CPU
   s. The demux is half of the lane deck's cost, and a lane point (pulse,
   timing and lane decks) costs about 1,400 CPU s for 340 simulated bits,
   against the plan's 1 CPU s per bit.

Duplicate device names in the demux
   Two devices of the demux shared the name ``XMPq0b``, which ngspice
   refused. They were renamed.

