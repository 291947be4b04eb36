pewter-eye receive lane
=======================

pewter-eye is the receive slice of one lane of a four-lane parallel optical
module, on IHP SG13G2 CMOS at 1.2 V. You connect a photodiode to it, give it
two 1 GHz clock phases and a 20 uA reference, and it delivers the PAM4 symbols
of a 2 GBd (4 Gb/s) stream as 32-bit words at 125 MHz. It trains its own
decision thresholds and CTLE code, checks PRBS7 and scans the vertical margin
of each of its six slicers.

The decision levels are made feed-forward from the received power. A matched
dummy TIA receives the photodiode's mean current through a filtered mirror,
and gain-scaled output stages place the three thresholds at 0.6, 1.0 and 1.4
times the mean, so the thresholds follow the received power with no peak
detector, reset or coupling capacitor in the data path. A coarse DAC of each
level and a trim DAC in each slicer remove what the ratios leave, and the
logic finds their codes, first with the photodiode dark and then against the
statistics of the received symbols.

The IP is delivered as two parts: the analog lane ``lane`` (``spice/lane.spice``
and the leaf cells in ``cells/``, with the TIA and its taps drawn in
``layout/``) and the receive logic ``rx_logic`` (``logic/``, synthesisable
SystemVerilog, taken through the kit's stock OpenROAD flow).

Block diagram
-------------

::

   photodiode ─1 nH─ pd_in ─► TIA main, stages 1-3 ─► CTLE ─► taps: stage 4 x1/k ─► stage 5 ─┐ out06 out10 out14
     cathode ─1 nH─ pd_bias                                                                  │
        sense PMOS ─ rppd/cmim ─ mirror ─► TIA dummy, stages 1-3 ─► CTLE ─► stage 4 ─► stage 5 ┴ ref (decoupled)
                                                                                              │
   clk0 ──► clock_buffer ──► slicers 0-2 (k = 0.6, 1.0, 1.4) ──► gray_decoder ──┐             │
   clk180 ► clock_buffer ──► slicers 3-5 (k = 0.6, 1.0, 1.4) ──► gray_decoder ──┴► demux ──► data[15:0], clk250
   iref ──► bias ──► trim DACs of the six slicers, well_bias of the front end and slicers       │
   rx_logic: last 2:1, PRBS7 check, training, margin scan, registers ◄─────────────────────────┘
     ─► word[31:0] at 125 MHz;  trim0-5, tap0-2, ctle, dark_req back to the lane and the module

Each slicer compares a main tap with the dummy's output ``ref``, so the
k = 1.4 slicer switches where the photocurrent divided by 1.4 equals the mean.
Each level's two slicers take ``ref`` through a switch of their own
(``ref06``, ``ref10``, ``ref14``), which lets a clock edge's kick reach both
slicer inputs alike. Every stage 4 driver is built of identical unit
drivers, so the bottom level's gain of 1/0.6 comes from 5 units on the
middle level's load and not from a smaller load.
The PMOS of the front end and of the slicers sit in n-wells biased by a
``well_bias`` cell on each supply. A replica inverter in the well is held
at a current set by ``iref``: at slow transistors, low temperature and low
supply, where the self-biased inverters lose their overdrive, the cell pulls
the well below the supply by up to about 0.45 V and forward-biases the PMOS.
At tt, ff and ss at 95 C the wells stay within 25 mV of the supply.
Slicers 0 to 2 decide on ``clk0`` and slicers 3 to 5 on ``clk180``. The TIA
(both chains, the sense device, the mean filter and the mirror) and the taps
(stages 4 and 5 of every output and of the dummy, and the coarse DACs) are
drawn. The CTLE, slicers, bias, well bias, decoders, demux and clock
buffers are schematics.

Ports
-----

Analog lane (``.subckt lane``):

========================== ========= =================================================================
port                       direction function
========================== ========= =================================================================
``pd_in``                  in        photodiode anode, TIA input
``pd_bias``                out       photodiode cathode bias and mean-current sense
``clk0``, ``clk180``       in        1 GHz sampling clocks, CMOS levels, 50 ohm source and 40 ps edges
                                     in the benches
``rst``                    in        divider reset, released through two ``clk0`` flops
``trim0_6`` to ``trim5_0`` in        slicer trim codes, 7 bits a slicer, two's complement
``tap0_6`` to ``tap2_0``   in        coarse codes of the levels 0.6, 1.0 and 1.4, 7 bits a level, two's complement
``ctle1``, ``ctle0``       in        CTLE zero select
``iref``                   in        20 uA bias reference
``d15`` to ``d0``          out       Gray-decoded symbols, two phases of four symbols
``clk250``                 out       demux clock to the logic, 250 MHz
``vdda``                   supply    front end, 1.2 V
``vddd``                   supply    slicers, clocks, decoders and demux, 1.2 V
``vss``                    supply    common ground
========================== ========= =================================================================

Receive logic (``rx_logic``):

=========================== ========= =====================================================================
port                        direction function
=========================== ========= =====================================================================
``clk250``                  in        demux clock
``rst_n``                   in        reset, active low, asserted asynchronously
``data[15:0]``              in        demux word, ``data[15:14]`` the oldest symbol
``address[4:0]``            in        register word address
``write_data[31:0]``        in        register write data
``write``                   in        register write strobe, one ``clk250`` cycle
``read_data[31:0]``         out       register at ``address`` one ``clk250`` rise earlier
``word[31:0]``              out       received word, oldest bit in bit 31
``word_clk``                out       125 MHz word clock, ``word`` changes where it falls
``word_strobe``             out       high for the first ``clk250`` cycle of each word
``dark_req``                out       asks the module to keep the photodiode dark
``trim0`` to ``trim5[6:0]`` out       slicer trim codes, to the lane
``tap0`` to ``tap2[6:0]``   out       coarse codes, to the lane
``ctle[1:0]``               out       CTLE zero select, to the lane
=========================== ========= =====================================================================

A positive trim or coarse code raises that slicer's threshold, so the slicer
decides 1 less often.

Registers
---------

Registers are 32 bits wide at word addresses. Fields not listed read zero.
``read_data`` is registered, so set ``address`` at least one ``clk250`` rise
before you take it.

======== =========== ================================================================
address  register    fields
======== =========== ================================================================
0        CTRL        bit 0 train (write 1 to start), bit 1 scan (write 1 to start),
                     bit 2 PRBS check enable (reset 1), bit 3 manual mode (reset 0),
                     bit 4 margin view (reset 0)
1        CTLE        bits 1:0 zero select
2        STATUS      bit 0 done, bit 1 busy, bit 2 time-out, bits 4:3 loop that timed
                     out (1 dark, 2 CTLE search, 3 light), bit 5 no signal, bit 6 scan
                     done, bit 7 PRBS lock, bits 13:8 dark search of slicer n ended at
                     a range end, bit 14 training failed, bit 15 scan running, bits
                     21:16 light sweep of slicer n reached the end of its range, bits
                     26:24 coarse search of level L ended at a range end, bits 30:28
                     level L centred on its coarse code
3        TIMEOUT     bits 7:0 dark loop, 15:8 CTLE search, 23:16 light loop, in units
                     of 256 word clocks (reset 16, 47 and 79)
4        WINDOW      bits 7:0 words counted at each code (reset 16, at least 4)
5        SETTLE      bits 15:0 wait for the mean filter, in word clocks (reset 512)
6 to 8   TAP0-TAP2   coarse code, -64 to +63, sign-extended
9 to 14  TRIM0-TRIM5 slicer code, sign-extended; MARGIN0 to MARGIN5 while the margin
                     view bit is set
15       ERRORS      PRBS errors, saturating; a write clears ERRORS and BITS
16       BITS        PRBS bits compared, saturating; a write clears both
======== =========== ================================================================

MARGIN0 to MARGIN5, one a slicer:

====== ================================================================
bits   field
====== ================================================================
6:0    codes below the trained code that counted no error
7      the scan reached code -64 with no error
14:8   codes above the trained code that counted no error
15     the scan reached code +63 with no error
====== ================================================================

Training
--------

Training starts by itself when ``rst_n`` is released, and again whenever you
write 1 to CTRL bit 0 while neither training nor the scan is running. Start
the lane as follows:

1. Apply ``vdda``, ``vddd``, ``iref`` and both clocks, and hold ``rst`` high
   until ``clk0`` runs. Nothing presets the mean filter's capacitor, so the
   thresholds follow the light only once the filter has settled. Training
   waits SETTLE word clocks for this, in the dark and again with light.
2. Release ``rst``, then ``rst_n`` once ``clk250`` runs.
3. Keep the photodiode dark while ``dark_req`` is high. The dark loop first
   waits SETTLE word clocks for the mean to decay, then searches the coarse
   code of each level and the trim of every slicer against its own offset.
4. When ``dark_req`` falls, send light. The CTLE search sweeps both top
   slicers at each of the four CTLE codes and keeps the code with the widest
   run of in-tolerance trim codes. The light loop then centres the middle
   slicers on half of the symbols, the top slicers on a quarter and the
   bottom slicers on three quarters.
5. Poll STATUS until bit 0 (done) is set. Training has succeeded when bits
   2 (time-out), 5 (no signal) and 14 (training failed) are all clear. Then
   clear the PRBS counters by writing ERRORS, and read ERRORS and BITS.

Training fails, and says so, in three ways. A loop that runs out of time
sets the time-out flag and the loop's number. A CTLE search that finds no
code with eight in-tolerance trim codes sets the no-signal flag and repeats
until its time-out. A level whose coarse search and the dark search of one
of its slicers both end at a range end carries an offset that no code
cancels, and training stops after the dark loop with bit 14 set and the
range flags that show the level. The sweep-end flags (bits 21:16 and 30:28)
only inform: at high power the bottom eye is wider than a slicer DAC's span,
and the threshold then lies inside the eye but off its centre.

With the reset values training on the sampled front-end model takes 11,969
to 21,713 word clocks at 100 to 400 uA over the three corners (table
below).
The trims are fixed codes and do not follow the received power. Train again
after a large change of received power, because thresholds trained at 400 uA
are not centred at 100 uA.

In manual mode (CTRL bit 3) you can write CTLE, TAP0 to TAP2 and TRIM0 to
TRIM5 while neither training nor the scan is running.

Margin map
----------

Write 1 to CTRL bit 1 once training is done and ERRORS stays at zero. The
scan takes slicers 0 to 5 in turn and steps each trim one code at a time
away from its trained code, first downward and then upward, counting WINDOW
words of the PRBS checker at each code. The first word with an error ends
that direction. Wait for STATUS bit 6, set CTRL bit 4 (margin view), and
read MARGIN0 to MARGIN5 at addresses 9 to 14. Clear bit 4 to read the trims
again.

Each count is a distance in slicer LSBs from the trained threshold to the
edge of the eye at the scan's error ratio, which is about one error in
``32 x WINDOW`` bits. The scan stops at its first error, so it reads a
little short of the code where one error is expected. Multiply by the
slicer LSB (0.49 mV at tt and 100 uA, table below) to read millivolts. The
LSB is measured with a steady input, and in the clocked lane a code can
move the flip point further, so read the millivolts as an estimate. A
slicer with a small count on one side and a large count on the other is
off its eye's centre. A range-end bit means the eye
reaches past the trim range there, and its count is only a lower bound.
Scan with a larger WINDOW for a steeper edge, at the cost of
about ``(M + 12) (WINDOW + 5)`` word clocks for M codes of margin in all.
With WINDOW at 128 (one error in about 4,100 bits) the scan's map lies
within 4.9 mV at tt, 3.4 mV at ss and 1.7 mV at ff of the model's prediction
of what the scan reads, against 3 mV.

.. figure:: plots/margin_map.png

   Margin map of the six slicers from the logic's scan on the sampled
   front-end model at tt and 100 uA, beside the model's map at the same
   error ratio (``model`` bench at tt and 100 uA, the mismatch draw's
   training scanned with 128 words a code, TIA and taps extracted, from
   the ``.ci/run`` named below).

Electrical characteristics
--------------------------

Supply 1.2 V +-5 %, junction -10 to 95 C. The corners are typical (tt,
1.20 V, 27 C), slow (ss, wcs passives, 1.14 V, 95 C) and fast (ff, bcs
passives, 1.26 V, -10 C). Rows marked slow and cold take the slow corner to
-10 C, a crossing of the supply and temperature ranges that the three
corners do not hold. Unless a row says otherwise the victim is at
100 uA OMA with both aggressors at 400 uA, at 2 GBd, with the codes that
the logic trained on the sampled front-end model of the same corner.

Transistor figures come from the lane bench with the TIA and the taps
extracted from their layouts and every other block from its schematic, one
PRBS7 run of 127 symbols (254 bits) a point. Such a run shows the lane
decoding but proves no low error rate. Model figures are estimates of the
statistical eye at 1e-12 with 3 ps rms of sampling jitter, the chains'
.noise through the slicer's measured sampling window (92, 135 and 69 ps at
tt, ss and ff) and the slicer's measured noise (0.33, 0.61 and 0.29 mV rms),
with its dead zone counted as errors. Every figure is from one ``.ci/run``
on a clean clone of the release, whose run folder is ``build/signoff/lane``
(``make lane`` writes its one point into ``build/signoff/lane.sim.lane``),
and which ends ``SIGNOFF OPEN`` for the lane with every missed row listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - parameter
     - limit
     - tt
     - ss
     - ff
     - source
   * - Bit errors, 254 bits
     - 0
     - 0
     - 1 (missed)
     - 0
     - lane, extracted
   * - Worst inner eye height at the slicer inputs
     - at least 12 mV
     - 21.5 mV
     - 13.2 mV
     - 28.7 mV
     - lane, extracted
   * - Worst inner eye width
     - at least 0.30 UI
     - 0.546 UI
     - 0.419 UI
     - 0.709 UI
     - lane, extracted
   * - Bit errors, 254 bits, slow and cold
     - 0
     - 
     - 0
     - 
     - lane, extracted
   * - Worst inner eye height and width, slow and cold
     - at least 12 mV, 0.30 UI
     - 
     - 12.7 mV, 0.398 UI
     - 
     - lane, extracted
   * - Bit errors at 400 uA, 254 bits
     - 0
     - 0, inner eye 55.6 mV
     - 
     - 
     - lane, extracted
   * - Bit errors at 2.5 GBd, 254 bits (stretch)
     - 0
     - 0, inner eye 19.8 mV
     - 
     - 
     - lane, extracted
   * - Energy per bit, clocks included
     - at most 10 pJ/bit at tt
     - 8.01 pJ/bit
     - 4.90 pJ/bit; 4.08 pJ/bit slow and cold
     - 14.6 pJ/bit
     - lane, extracted
   * - Pulse-deck eye at the trained CTLE code
     - at least 22 mV
     - 33.8 mV
     - 21.8 mV (missed); 22.1 mV slow and cold
     - 37.9 mV
     - model bench, extracted
   * - Vertical margin at 1e-12
     - at least 5 mV
     - -5.59 mV (missed)
     - -4.97 mV (missed)
     - 3.37 mV (missed)
     - model estimate
   * - Vertical margin at 1e-12, 50 uA (stretch)
     - at least 5 mV
     - -14.9 mV
     - -11.1 mV
     - -9.7 mV
     - model estimate
   * - Inner eye, model against lane
     - at most 20 %
     - 44.6 % (missed)
     - 68.4 % (missed)
     - 21.9 % (missed)
     - model and lane
   * - Level-mismatch ratio at 400 uA
     - at least 0.90
     - 0.979
     - 0.944
     - 0.923
     - frontend, extracted
   * - Threshold error before trim, 100 to 400 uA
     - at most 15 %
     - 3.5 %
     - 3.8 %
     - 14.6 %
     - frontend, extracted
   * - Coarse range at 400 uA
     - at least 40 uA
     - 49.2 uA
     - 45.7 uA
     - 52.5 uA
     - frontend, extracted
   * - Slicer offset after trim, 12 samples
     - at most 10 mV
     - 1.2 mV
     - 2.6 mV
     - 0.5 mV
     - slicer, schematic
   * - Slicer LSB
     - 
     - 0.49 mV
     - 0.85 mV
     - 0.28 mV
     - model bench, schematic
   * - Systematic offset at 100 and 400 uA
     - at most 2 mV
     - 1.0, 1.5 mV
     - 1.5, 1.1 mV
     - 1.1, 1.0 mV
     - model bench kick deck, extracted
   * - Training time, 100 to 400 uA
     - at most 65,536 word clocks
     - 16,085 to 21,419
     - 11,969 to 18,920
     - 21,125 to 21,713
     - logic on the model
   * - Trim yield at 100 and 400 uA, 200 draws
     - at least 99 %
     - 97 % (missed), 99.5 %
     - 100 %, 100 %
     - 83 %, 84.5 % (missed)
     - logic on the model
   * - Scan against the model's map
     - at most 3 mV
     - 4.88 mV (missed)
     - 3.39 mV (missed)
     - 1.71 mV
     - logic and model
   * - Photodiode reverse bias at the 533 uA peak
     - at least 0 mV
     - 135 mV
     - 73 mV
     - 213 mV
     - frontend, extracted

The receive logic closes timing in the kit's stock OpenROAD flow at its
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5 % derate:
0 routing violations, setup slack +0.089 ns and hold slack +0.113 ns, 8,975
cells in 136,401 um2 (``flow`` bench of the same run).

Plots
-----

.. figure:: plots/channel_loss.png

   Loss of the channel's bench model (VCSEL and fibre), 5 dB at 1 GHz.

.. figure:: plots/statistical_eye.png

   Error rate of the worst slicer against its threshold, from the model's
   statistical eye at tt and 100 uA.

.. figure:: plots/training_trace.png

   Codes during training on the sampled front-end model at tt and 100 uA.

.. figure:: plots/tia_layout.png

   Layout of ``tia``.

.. figure:: plots/taps_layout.png

   Layout of ``taps``.

The channel loss, the statistical eye, the training trace and the margin
map were written by ``make plots`` from the ``model`` bench's point at tt
and 100 uA of the same run, and the layouts by ``doc/plots/layout_png.py``
from the GDS that ``make layout`` draws.

Rows not met
------------

These rows of the specification and of the project are not met. Each is
listed in ``signoff/pending`` with its reason, and the design notes record
the attempts on each.

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - row
     - limit
     - best figure and cause
   * - Error-free at every corner
     - 0 errors in 254 bits
     - Met at tt, at ff and at slow transistors, -10 C and 1.14 V. At ss
       and 95 C one error in 254 bits: the bottom slicer of one phase
       decides high on a level 0 between two level 3 symbols.
   * - Pulse-deck eye at ss
     - at least 22 mV
     - 21.8 mV at CTLE code 2 (22.1 mV at slow transistors, -10 C and
       1.14 V).
   * - Vertical margin at 1e-12
     - at least 5 mV
     - 3.37 mV at ff (model estimate), -5.59 mV at tt. On the mismatch draw
       the logic's CTLE search takes code 3 at tt, where the model's best
       code, 1, gives 3.14 mV with centred thresholds.
   * - Inner eye and eye centres, model against lane
     - 20 %, 3 mV
     - 21.9 % at ff and 4.19 mV at ss, more elsewhere. The slicers' kick
       at the sampling instant, which the model does not carry.
   * - Trim yield
     - at least 99 %
     - 83 % at ff and 97 % at tt at 100 uA. The chains' offset that the
       yield draws from comes from six mismatch samples.
   * - Chain matching
     - sigma at most 4 uA
     - 34.9 uA at ss on the merged extraction.
   * - Slicer resolve time and trim range
     - 250 ps, 109 mV
     - 242 ps at ff but 334 ps at tt and 476 ps at ss; 51 mV at ss, 28 mV at ff.
   * - Margin after a power step from 400 to 100 uA
     - at least 5 mV
     - -0.28 mV at tt (model estimate).
   * - Scan against the model's map
     - at most 3 mV
     - 1.71 mV at ff, 3.39 mV at ss and 4.88 mV at tt.
   * - Stretch: margin at 50 uA
     - 5 mV
     - -9.7 mV at ff (model estimate).
