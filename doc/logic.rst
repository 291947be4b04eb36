Receive logic
=============

The receive logic ``rx_logic`` runs on ``clk250`` from the demux. It pairs two
16-bit demux words into one 32-bit word at 125 MHz, checks PRBS7, trains the
slicer thresholds and the CTLE code, and holds the register block. Its reset
is asserted at once and released after two ``clk250`` edges. The sources are
in ``logic/``, one module a file, and ``make logic`` builds the testbench, the
reset test and a yosys synthesis check that fails on any latch.

Ports
-----

=========================== ========= =====================================================================================
port                        direction function
=========================== ========= =====================================================================================
``clk250``                  in        demux clock, 250 MHz
``rst_n``                   in        reset, active low, asserted asynchronously
``data[15:0]``              in        demux word, ``data[15:14]`` the oldest symbol (MSB, LSB), captured on the rising edge
``address[4:0]``            in        register word address
``write_data[31:0]``        in        register write data
``write``                   in        register write strobe, one ``clk250`` cycle
``read_data[31:0]``         out       register read data, registered: the register at ``address`` one ``clk250`` rise earlier
``word[31:0]``              out       received word, oldest bit in bit 31
``word_clk``                out       125 MHz word clock; ``word`` changes where it falls
``word_strobe``             out       high for the first ``clk250`` cycle of each word
``dark_req``                out       asks the module to keep the photodiode dark
``trim0`` to ``trim5[6:0]`` out       slicer trim codes, two's complement
``tap0`` to ``tap2[6:0]``   out       coarse codes of the levels 0.6, 1.0 and 1.4, two's complement
``ctle[1:0]``               out       CTLE zero select
=========================== ========= =====================================================================================

All codes leave the logic from flops. A positive trim or tap code raises that
slicer's threshold, so the slicer decides 1 less often.

Registers
---------

Registers are 32 bits wide at word addresses. Fields not listed read zero.

======== =========== ============================================================
address  register    fields
======== =========== ============================================================
0        CTRL        bit 0 train (write 1 to start, reads 0), bit 1 scan (write 1
                     to start, reads 0), bit 2 PRBS check enable (reset 1), bit
                     3 manual mode (reset 0), bit 4 margin view (reset 0)
1        CTLE        bits 1:0 zero select
2        STATUS      bit 0 done, bit 1 busy, bit 2 time-out, bits 4:3 loop that
                     timed out (1 dark, 2 CTLE search, 3 light), bit 5 no
                     signal, bit 6 scan done, bit 7 PRBS lock, bits 13:8 dark
                     search of slicer n ended at a range end, bit 14 training
                     failed, bit 15 scan running, bits 21:16 light sweep of
                     slicer n reached the end of its range, bits 26:24 coarse
                     search of level L ended at a range end, bits 30:28 level L
                     centred on its coarse code
3        TIMEOUT     bits 7:0 dark loop, 15:8 CTLE search, 23:16 light loop, in
                     units of 256 word clocks (reset 16, 47 and 79)
4        WINDOW      bits 7:0 word clocks counted at each code (reset 16, values
                     below 4 act as 4)
5        SETTLE      bits 15:0 wait for the mean filter, in word clocks (reset
                     512)
6 to 8   TAP0-TAP2   coarse code (-64 to +63), sign-extended
9 to 14  TRIM0-TRIM5 slicer code, sign-extended; MARGIN0 to MARGIN5 while
                     the margin view bit is set
15       ERRORS      PRBS errors, saturating; a write clears ERRORS and BITS
16       BITS        PRBS bits compared, saturating; a write clears both
======== =========== ============================================================

MARGIN0 to MARGIN5 hold the result of the last margin scan, one register a
slicer, and are valid while STATUS bit 6 is set:

====== ================================================================
bits   field
====== ================================================================
6:0    codes below the trained code that counted no error
7      the scan reached code -64 without an error
14:8   codes above the trained code that counted no error
15     the scan reached code +63 without an error
====== ================================================================

The margins share the addresses of TRIM0 to TRIM5 so that the read-back
keeps its 17 decoded registers, because the path from ``address`` through
the read-back is the slowest in the logic. The view bit selects on the
register side of that path. Set ``address`` at least one ``clk250`` rise
before you take ``read_data``.

Training starts once after reset and again whenever you write 1 to CTRL bit
0, except while training or the margin scan is running. The codes in CTLE,
TAP0 to TAP2 and TRIM0 to TRIM5 can be written only in manual mode and only
while neither is running. The PRBS counters count only while the checker is
locked and neither training nor the scan is running.

Training
--------

Training has a dark loop, a CTLE search and a light loop. Each loop has its
own time-out in TIMEOUT, counted from its start including its settling wait.
When a loop runs out of time, training stops with ``done`` and the time-out
flag set, the loop's number in STATUS and ``dark_req`` low. ``done`` rises in
the same clock as the last codes reach the outputs. After every code
change the logic discards four words, then counts WINDOW words. The logic
sees the slicers only through the Gray decoder, so the middle slicer is
judged on the MSB and the outer slicers on the LSB or on Gray codes.

The dark loop raises ``dark_req`` and waits SETTLE word clocks, so that every
slicer sees only its offset. It then makes binary searches of seven steps,
each bit kept while the slicer still decides 1 on more than half of its
symbols:

1. The coarse codes of levels 1.0 and 0.6 are searched on the phase 0 middle
   slicer (MSB) and bottom slicer (LSB) with their own trims at zero, while
   the phase 0 top slicer is parked at the top of its trim and coarse range.
2. The coarse code of level 1.4 is searched on the phase 0 top slicer, with
   the bottom slicer parked.
3. The middle and bottom slicers of both phases are searched with both top
   slicers parked.
4. The top slicers of both phases are searched with both bottom slicers
   parked.

A parked slicer always decides 0, so the LSB then carries one outer slicer
alone. A search that ends at either end of its range sets its range flag.

A level whose coarse search and the dark search of either of its slicers both
end at a range end carries an offset that no code cancels. Training then
stops at the end of the dark loop with ``done``, the training-failed flag
(STATUS bit 14), the range flags that show the level, the dark codes and
``dark_req`` low, and it counts as failed just as a time-out does. The dark
loop decides this because no eye can confuse it there. A range flag alone
does not fail training: a coarse search that ends a few steps past its range
leaves the rest to the slicer DAC, and a slicer whose own offset exceeds its
DAC keeps its flag while the others train.

The CTLE search waits SETTLE word clocks with light and then sweeps both top
slicers at each of the four codes, counting Gray code 10 (level 3) against a
target of 1/4. It keeps the code whose worse top slicer has the widest run of
in-tolerance codes. A run cut off by an end of the trim range is only a lower
bound, so where one phase's run is cut off the other phase's run decides. If no code gives a run of eight codes, the no-signal flag
is set and the search starts again until its time-out.

The light loop sweeps the middle slicers on the MSB to 1/2, then the top
slicers on Gray code 10 to 1/4 together with the bottom slicers on any code
but 00 to 3/4. Each sweep starts outside the eye (top slicers from +63
downward, the others from -64 upward) and steps one code at a time. A code is
in tolerance when its count lies within WINDOW/4 of the target, out of
8 x WINDOW symbols a phase. A slicer takes the midpoint of its longest run of
in-tolerance codes and is accepted only where that run holds at least eight
codes. A slicer whose accepted run has ended is set to its midpoint at once
and no longer stepped, because swept on past its eye it would put bubbles into
the Gray codes that the other slicers of its phase are counted on. A sweep
stops once every slicer in it is done. A slicer without an accepted run is swept again until the loop's
time-out.

A run that starts at the first code of the sweep or reaches its last code
shows that the eye is wider than the trim range, which happens at high power
(at 400 uA the bottom eye is wider than the slicer DAC's span on every die).
The logic then sweeps that level's coarse code over its whole range instead,
with both slicers of the level at their dark trims, and sets the coarse code
to the mean of the two phases' midpoints. STATUS then shows the level as
centred on its coarse code. A coarse run that still reaches an end of its
range sets the sweep-end flags of the level's slicers. These flags only
inform: the threshold lies inside the eye but off its centre, and the margin
scan shows what that costs.

The trims do not follow the received power. The midpoint that the light loop
finds includes the shift of the outer eyes' centres by residual ISI, and that
shift scales with the power, so thresholds trained at 400 uA are not centred
at 100 uA (see the ``trained_400ua_received_100ua`` case).

Each code costs 21 word clocks with the reset values (four discarded, 16
counted, one to decide), so a single pass of each loop is bounded by its
sweeps: the dark loop takes 1,102 word clocks, the CTLE search at most 11,265
and the light loop at most 10,752 (a trim sweep and a coarse sweep of 128
codes each for the middle and the outer slicers). None of them reaches its
time-out unless a sweep has to be repeated. In the testbench's training cases
(``tclsh benches/logic.tcl``, sampled front-end model) the CTLE search took
6,688 to 11,266 word clocks and the light loop 3,696 to 9,324, against
time-outs of 4,096, 12,032 and 20,224, and a whole training 11,549 to 21,692.
The testbench counts the CTLE search from the fall of ``dark_req`` to the
start of the light loop, which can exceed the bound by one word clock.
The longest light loops are at 400 uA, where the coarse sweep starts 64
codes outside the eye.

Margin scan
-----------

Write 1 to CTRL bit 1 once training has finished to scan the vertical margin
of every slicer at the present codes. A start while training runs is
ignored. The scan takes the slicers in turn, 0 to 5, and for each one steps
its trim one code at a time away from the trained code, first downward and
then upward. After each step it discards four words and then counts WINDOW
words from the PRBS checker. A word counts as an error when the checker finds
a wrong bit in it or is not locked. The first word with an error ends that
direction, and the codes passed before it go into MARGINn. A direction that
reaches the end of the trim range without an error sets its range-end bit,
and its count is then only a lower bound. The slicer's trained code returns
before the next one is scanned, and when the last direction is written the
scan sets STATUS bit 6 and clears bit 15.

The scan sees the slicers through the Gray decoder and the checker, as the
data does. A moved middle slicer shows as MSB errors and a moved outer
slicer as LSB errors, each wrong decision being one wrong bit. Codes that
are not error-free before the scan make every margin read 0, so scan with
the PRBS check enabled and the link error-free. The scan needs about
(M + 12) (WINDOW + 5) word clocks for M codes of margin in all. On the
model bench's tt front end at 100 uA with seed 7 it took 7,072 word clocks
with WINDOW at 16 and 40,880 with 128 (``build/runs/model_tt``). During the scan TRIMn reads the code under test, and a training
start or a manual write is ignored. Starting a training clears STATUS bit 6.

The scan stops at the first error of its walk, and at a small WINDOW the
error rate rises over several codes before it reaches one error in a window,
so the first error comes some codes early (see the design notes). A larger
WINDOW gives a steeper edge, and the model bench scans with 128 words a
code. The model's scan map predicts the walk's median reading.

Timing
------

Every flop of the logic runs on ``clk250``. The word clock ``word_clk`` is
the pairing flop itself and leaves the logic as an output, so no flop inside
runs on it. The trainer and the PRBS checker act once a word, on the strobe,
and each of their decisions is split over the two ``clk250`` cycles of the
word, so that no single cycle carries a whole decision:

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - cycle
     - trainer
     - PRBS checker
   * - while the next word is packed (``word_strobe`` low)
     - takes each slicer's count of the next word less its share of the
       target; closes the runs of the last swept code and registers the
       verdicts (settled slicers, end of the sweep, failed and cut-off runs,
       a wider CTLE code), the time-out and the end of a settling wait
     - counts the errors of each half of the next word against the
       expected word, and checks the word against itself
   * - on the strobe (``word_strobe`` high)
     - adds the counts, compares the sums with the tolerance and acts on the
       registered verdicts
     - adds the counts and updates the lock

A count is kept as its distance from the target: each word adds its count
less its share (4 for the middle slicer and for the dark searches, 6 for the
bottom slicer and 2 for the top slicer with light), so a finished count is
compared with the tolerance directly. The best run of a sweep is kept by its
middle code. A write to WINDOW, SETTLE or TIMEOUT reaches the trainer one
clock later. The testbench gives the same output, case for case, with the
split as without it.

Constraints
-----------

The flow's constraints are in ``flow/rx_logic.sdc``:

================= ========================================== ===================================================
ports             constraint                                 source
================= ========================================== ===================================================
``clk250``        4.0 ns period                              demux clock, 250 MHz
``data[15:0]``    2.06 ns (min) to 2.64 ns (max) after the   earliest change at ff and latest at ss in
                  ``clk250`` rise at the pins                ``tests/demux_order.tcl``, rounded outward by 10 ps
register bus      1.0 ns input delay                         from the mean clock arrival at the registers
outputs           1.0 ns output delay                        from the mean clock arrival at the registers
``rst_n``         4.0 ns bound, no hold check                asserted at any time, released through the reset
                                                             synchroniser
every path        5 % derate, early and late                 slow and fast library corners
================= ========================================== ===================================================

The demux changes ``data`` near the falling edge of ``clk250`` and the logic
captures it on the rising edge. ``make demux`` runs the demux deck at tt, ss
and ff, prints the earliest and latest change of ``data`` after the
``clk250`` rise at each corner, and fails where they leave the bounds in the
constraints, so the two cannot drift apart. The register bus and the outputs
face registers on ``clk250`` behind a clock tree like the logic's own, so
their delays count from the mean clock arrival that the sign-off command's
``at_mean_arrival`` gives once the tree is built. Before the tree they count
from the clock's edge.

Flow
----

``flow/flow.tcl`` takes the logic through the kit's stock OpenROAD flow
(``$FLOW_HOME``, platform ``ihp-sg13g2``) with the slang front end. It empties
``build/flow``, writes the flow's ``config.mk``, a copy of the constraints and
the platform scripts it replaces there, runs the flow's own Makefile with
``WORK_HOME`` in ``build/flow`` on 2 cores up to the final report, and prints
the figures below from the flow's own reports. It exits non-zero when the flow
fails, when a report is missing or when a line cannot be read. Run it as the
``flow`` bench::

   signoff sim signoff/lane.toml flow --out build/runs/flow

or by hand with ``make flow``. A run takes 22 to 30 CPU minutes on 2 cores,
depending on the machine's load, most of them in detailed routing. It runs on 2 cores because CI
must also finish on a 2-core machine.

=================== ==================================================================
setting             value and reason
=================== ==================================================================
``CORNERS``         ``slow fast``, the platform's 1.08 V, 125 C and 1.32 V, -40 C
                    libraries, so that the repair sees both
floorplan           40 % utilization, placement density 0.50 and a 20 um margin for
                    the power ring
clock tree          clusters of 8 and a buffer every 100 um, within the library's
                    fanout limit of 8
tracks              0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells'
                    pins
global routing      60 % of Metal2, 50 % of Metal3 and 30 % of Metal4 and Metal5
                    held back, to keep routes off the crowded pin layers
repair              the constraints are read again once the tree is built, then the
                    timing is repaired with 50 ps of hold margin
fill                ``sg13g2_fill_1`` and ``sg13g2_fill_2``, no decap cells
=================== ==================================================================

The script prints these figures, each at the worse of the slow and fast
corners with the 5 % derate:

==================== ============================================================
figure               from
==================== ============================================================
``route_violations`` the detailed router's last count, checked against its report
``setup_slack_ns``   the final report's worst setup slack, after extraction
``hold_slack_ns``    the final report's worst hold slack, after extraction
``cells``            cells in the final layout, fill aside
``cell_area_um2``    their area
``cpu_minutes``      user and system CPU time of the whole flow, every thread
==================== ============================================================

The flow's run of the logic with 7-bit coarse codes (``make flow``, results
in ``build/flow``) gave these results:

============================== ==================================== ============================
figure                         result                               limit
============================== ==================================== ============================
``route_violations``           0                                    0
``setup_slack_ns``             0.089 ns (slow), 1.61 ns (fast)      at least 0 at both corners
``hold_slack_ns``              0.27 ns (slow), 0.113 ns (fast)      at least 0 at both corners
``cells``                      8,975
``cell_area_um2``              136,401 um2
``cpu_minutes``                25.1
============================== ==================================== ============================

The worst setup path runs from the register address through the decode of a
training start to the trainer's flags, which a start clears, at the slow
corner. The path from the address through the read-back to the ``read_data``
flops has 0.249 ns. The worst hold path ends at the reset synchroniser's
second stage at the fast corner. The script prints the worse corner. The
figures at each corner were read with OpenSTA from the same run's final
layout and extraction.

Testbench
---------

The testbench closes ``rx_logic`` around a sampled model of the front end in
``logic/bench/frontend_model.sv``. The model is a module written in the part
of SystemVerilog that Verilator and Icarus share, and it draws its noise from
its own xorshift generator with Box-Muller, so both simulators give the same
decisions. The model reads a ``frontend.params`` file
at run time, draws chain and slicer offsets from a named seed and the file's
sigmas, adds Gaussian noise to every decision, filters the mean, keeps the
photodiode dark while ``dark_req`` is high, adds both aggressors and drives
``data`` through the Gray decoder in the demux's symbol order. Each slicer's
threshold holds the level's offset, the drawn chain and slicer offsets, the
slicer's own offset in the lane's conditions (``slicer_offset_mv``, six
values, which the lane bench takes from its kick deck) and both DACs' codes.
A positive ``slicer_offset_mv`` is a flip point above zero at the slicer's
input and raises its threshold. The standalone
cases use the hand-written files in ``tests/cases/logic/``.

Run ``make logic``, then ``tclsh benches/logic.tcl``. It prints the progress
and every case to stderr, and ``failures = N`` and ``reset_unknowns = N`` on
stdout. The cases are:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - case
     - passes when
   * - ``train_100ua``, ``train_200ua``, ``train_400ua``, ``seed_b_100ua``, ``seed_c_100ua``, ``seed_d_100ua``, ``ctle_code1_file``, ``sweep_100ua_seedN`` and ``sweep_400ua_seedN`` for seeds 100 to 119, and ``noisy_100ua_seedN`` and ``noisy_400ua_seedN`` for seeds 200 to 209 (14 mV slicer sigma, 6 mV chain sigma, 1.5 mV noise)
     - done without time-out within 65,536 word clocks, each loop within 4,000, 12,000 and 20,000 word clocks, no range, no-signal or training-failed flag, every dark residual within 2 mV, the CTLE code the bench reckons best, every threshold within 3 mV or 10 % of its inner eye (the larger) of the eye centre, coarse centring and sweep-end flags where the eye exceeds the range and none where it fits, PRBS lock and no error in 2,000 words
   * - ``no_light``
     - the CTLE search times out with the no-signal flag
   * - ``beyond_trim_range``
     - a 100 mV slicer offset sets that slicer's range flag and no other
   * - ``offset_beyond_both_ranges``
     - a level 0 chain offset 20 mV beyond the coarse and slicer ranges together (352.8 mV) stops training at the end of the dark loop with the training-failed flag, the level's coarse range flag and a slicer range flag, and no time-out
   * - ``offset_below_both_ranges``
     - the same with a level 2 chain offset of -352.8 mV, which runs the searches into the upper ends of the ranges. The top slicers can then not be parked, so the level 0 searches are misread as well and their flags are not checked
   * - ``coarse_beyond_six_bits_100ua``, ``coarse_beyond_six_bits_400ua``
     - chain offsets of +56 and -45 coarse steps on levels 0 and 2 at 100 uA, and of +40 and -36 steps at 400 uA, train as ``train_100ua`` does, with every dark coarse code within one code of its level's offset and both beyond +-32
   * - ``cut_light_400ua``
     - at 400 uA a level 0 chain offset of 67 coarse steps (three past the range end) ends the coarse search at its range end while the slicer DAC covers the rest, and the light run is cut by a range end: training passes with the range and sweep-end flags only informing, no training-failed flag, every threshold inside its inner eye and no PRBS error
   * - ``scan_known_eye``
     - with no noise or crosstalk in the model and one slicer's offset raised by 6 mV after training, every slicer's scan lies within one code of the codes that keep its threshold inside the deterministic eye, range-end bits as expected, the raised slicer's codes below less those above grow by 2 x 6 mV / LSB (within two codes) against a scan without the offset, every trim returns to its trained code, ERRORS stays 0 and the data is error-free afterwards
   * - ``scan_range_end``
     - at 400 uA, every direction whose eye edge lies beyond the range end by more than the crosstalk and six noise sigmas reads the whole distance to the end with its range-end bit set, at least one such direction exists, and the data is error-free afterwards
   * - ``scan_interlocks``
     - a scan start during training and a training start during the scan are both ignored
   * - ``yield_verdicts``
     - the yield's verdict counts a good training, and neither the same training with one trim written far outside its eye nor a training that failed in the dark loop
   * - ``outer_offsets_unequal``
     - bottom +12 mV and top -4 mV on both phases train as ``train_100ua``
   * - ``slicer_offset_params``
     - with ``slicer_offset_mv`` of +6.0, -4.8 and +3.6 mV on the phase 1 slicers (``frontend_kick.params``), nominal devices, training passes as ``train_100ua``, and against the training without them each phase 1 trim moves by -5, +4 and -3 codes and every other trim by none, each within one code, while the coarse codes stay
   * - ``start_400ua_decaying``
     - at 400 uA with a 0.3 MHz filter, the mean is below half a slicer LSB at the first search and every dark residual is within 2 mV
   * - ``trained_400ua_received_100ua``
     - trained at 400 uA, then stepped to 100 uA with the slicer offsets of the other common-mode end, every threshold within 3 mV or 10 % of its inner eye and no PRBS error
   * - ``checker_injected_errors``
     - eight flipped bits are counted exactly
   * - ``checker_saturates``
     - ERRORS and BITS, preloaded near full scale, stop at all ones
   * - ``manual_mode``
     - manual writes reach the ports and read back sign-extended (TRIM3 at -17, TAP1 at +9 and TAP2 at -50), others do not
   * - ``garbled_params``
     - the model refuses a garbled parameter file
   * - ``single_training``
     - one training through the plusarg entry point, nominal devices at 100 uA, writes every code, flag and drawn offset (all zero), done without time-out or failure within 65,536 word clocks
   * - ``single_scan``
     - one training of seed 7 with ``+scan`` and 32 words a code writes every margin field, with at least one code on each side of every slicer
   * - ``yield_without_mismatch``, ``yield_beyond_ranges``
     - a sweep of three draws yields all three with every sigma at zero, and none, all three failed in the dark loop, with a 2 V chain sigma
   * - ``yield_empty``
     - a sweep of no draws stops with an error and writes nothing
   * - ``model_agreement``
     - the model, run alone with the logic in reset through a dark spell and a power step, gives the same words, mean and offsets in Verilator and Icarus

The eye centre of each slicer is the midpoint of the deterministic inner eye
that the bench computes from the pulse taps over one PRBS7 period, mean ripple
included. The reset test runs in Icarus and counts output bits that are X or
Z with reset asserted and after its release.

To train once around another parameter file, run the testbench binary with
plusargs::

   build/logic/logic_bench +params=FILE +out=CODES [+oma=UA] [+seed=N] [+noise_seed=N] [+scan [+scan_window=W]]

Seed 0 (the default) gives nominal devices. ``CODES`` receives the CTLE code,
the tap and trim codes as signed integers, ``train_word_clocks``, the flags
(``failed`` for the dark loop's verdict) and the drawn offsets
(``chain_mv_L`` and ``slicer_mv_N``), one ``name = value`` a line. With
``+scan`` a training that did not fail or time out is followed by the margin
scan, with WINDOW set to W words first if given, and ``CODES`` also receives
``scan_window_words``, ``scan_word_clocks`` and the four fields of each
MARGINn (``margin_below_N``, ``margin_end_below_N``, ``margin_above_N`` and
``margin_end_above_N``).

Trim yield
----------

The trim yield is the share of fixed-seed draws of chain and slicer offsets
that train with no failing flag (time-out, no signal or the dark loop's
verdict) and leave every threshold inside its eye at the trained codes. The
eye is the sampled front end's deterministic inner eye over one PRBS7
period, with both aggressors at their worst and the mean filter's ripple
included. One run of the testbench trains every draw in turn::

   build/logic/logic_bench +params=FILE +yield=N +out=COUNTS [+first_seed=S] [+oma=UA]

Seeds S to S + N - 1 are drawn (S is 1000 by default, and 0 is refused),
each with its own noise seed. The run prints one line a draw with its
verdict, flags, chain offsets and each threshold against its eye, and
``COUNTS`` receives ``yield_draws``, ``yield_trained`` (no failing flag),
``yield_inside`` (the draws that yield), ``yield_failed``,
``yield_timed_out`` and ``yield_no_signal``. The model bench runs 200 draws,
seeds 1000 to 1199, at 100 and 400 uA at every corner and prints
``training_yield_pct``. A sweep costs 16 to 31 CPU s, since a draw that fails
in the dark loop stops after about 1,100 word clocks.
