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

Forward-biased photodiode
   The diode-connected sense needed 0.67 to 0.71 V of source-gate voltage at
   333 uA, so ``pd_bias`` sat 80 mV (tt) to 170 mV (ss) below ``pd_in`` at
   the 533 uA peak. A wider or longer sense alone lowered that voltage but
   moved ``pd_bias`` away from the mirror's drain by up to 250 mV at ff, and
   the mirror came out 0.8 to 1.8 % high. The sense and the mirror now have
   matched PMOS cascodes on a shared gate at 0.43 of ``vdda``, which hold
   both drains together, so the sense could grow to 640/1 um. The photodiode
   now sees 74 mV of reverse bias at ss and the mirror is within 0.21 % at
   every corner (``frontend`` bench, schematic).

Mirror error measured against itself
   A first version of the mirror measurement used a vector named ``e``,
   which ngspice also knows as a constant, and a missing vector in another
   plot made the line fail so that ``e`` read 2.718. Vectors in the
   measurement now have whole-word names, and the deck fails if a sweep is
   short or a level falls outside the reference curve.

Wide devices did not match better
   Doubling stages 2 and 3 moved the TIA's offset sigma only from 29.4 to
   28.1 uA, because the kit draws one length error per device instance,
   whatever its finger count. The inverter devices are now arrays of 20 um
   units, each its own instance, and the TIA's sigma is 16.8, 14.1 and
   21.9 uA at tt, ss and ff (``chain`` bench, 100 samples, schematic).
   Units of two and four fingers gave 12.0 and 14.2 uA at tt, but they took
   the TIA's bandwidth down and a lane point past the bench's time limit,
   because each unit carries its own junctions and costs a device
   evaluation.

Stage 2 ratio raised for matching broke linearity (not kept)
   A stage 2 ratio of 0.28 in place of 0.22, with the product of stages 2
   and 3 kept, took the TIA's sigma to 10.8 uA but the level-mismatch ratio
   to 0.895 at ss and the threshold error to 15.97 % at ff, both at 400 uA.
   The ratio stays at 0.22.

Chain matching short of the plan (open)
   Both chains through stage 5 give 33.0, 30.9 and 39.8 uA of sigma referred
   to the photocurrent at tt, ss and ff (``chain`` bench, 100 samples,
   schematic) against 4 uA. The TIA gives 14 to 22 uA of it, floored near
   12 uA by threshold mismatch at the node between stages 2 and 3, which
   sees the photocurrent through about 105 ohm. Stages 4 and 5 of both
   chains give about 17 uA at the top slicer. The attempts are recorded
   above and in the CTLE and taps section.

Slow corner short of its eye
   On the merged extraction the top slicer's pulse eye at the slow corner
   was -3.1 mV at CTLE code 2 against 27.9 mV at tt (hand pulse deck at
   100 uA, eye at the best common instant of the three levels, taps as
   drawn), because the self-biased inverters draw half their typical
   current at ss. Stages 2 and 3 of both chains are now 1.5 times wider, in
   whole units so that the mismatch model stays per unit: stage 2 has a
   driver of two 15 um units and a load of six 22.5 um units, stage 3 a
   driver of six 20 um units and a load of two 15 um units, so the ratios
   stay 4/18 and 16/4. With the CTLE scaled alike (CTLE and taps section)
   the front end draws 20.70 mA at tt against 16.71 mA, 4.8 mW more
   (operating point at the 83 uA mean, hand deck). The sizing alone gave
   2.3 mV at ss.

   The rest comes from peaking. RM3 and RD3 put 1.06 kohm of rppd
   (1 by 3.85 um) in series with the gates of stage 3's diode loads, and
   the CTLE's loads carry the same, so each load turns inductive above about
   1 GHz at the same DC current, ratios and linearity. The TIA output's
   -3 dB point at ss rose from 0.95 to 1.41 GHz and the CTLE output's from
   1.26 to 1.78 GHz at code 2 (AC from the photocurrent through the
   photodiode model). On the merged extraction of the drawn TIA, with the taps
   as drawn and 100 uA:

   ======  ====================  ===========  ==========================
   corner  pulse eye, by code    main noise   simple margin at tt
           0 / 1 / 2 / 3 (mV)    (mV rms)     (mV)
   ======  ====================  ===========  ==========================
   ss      5.5 / 13.0 / 14.0 /   -            -
           10.6
   tt      30.8 / 31.5 / 27.1 /  1.40 at      5.1 at code 1 (3.3 before)
           22.0                  code 1
   ff      38.8 / 38.6 / 35.4 /  -            -
           33.7
   ======  ====================  ===========  ==========================

   The simple margin is eye / 2 - 7.03 sigma at the top slicer, with
   0.472 mV of dummy, 0.33 mV of slicer and 0.13 mV of jitter noise beside
   the main chain's, which is integrated through the slicer's aperture. The
   figures come from hand decks copied from the model bench's pulse and
   noise decks. The model bench at ss on the TIA schematic gives a pulse
   eye of 15.05 mV at code 2, trains in 11,486 word clocks at code 2 where
   it timed out before, and a margin of -10.0 mV set by the bottom slicer
   (``build/runs/model_sch_ss``). The level-mismatch ratio and the threshold
   error did not move, because the resistors carry no DC current: 0.978,
   0.947 and 0.923, and 3.87, 5.04 and 14.87 % at tt, ss and ff
   (``frontend`` bench, TIA schematic and merged extraction alike).

Gate resistor values
   A gate resistor's own thermal noise appears at full size at its stage's
   output below the load's zero, so each was sized against the simple margin
   at tt and the ss pulse eye together. Hand decks on the merged extraction
   with its stages scaled to the new sizing and its wiring capacitance raised
   by 1.3 for the longer row, at each corner's best code, gave:

   ==============================  =========  =============
   resistors in stage 2, stage 3   ss eye     tt margin
   and the CTLE                    (mV)       (mV)
   ==============================  =========  =============
   none, none, none                2.3        5.5
   none, 1.06 k, 0.81 k            13.6       5.8
   none, 1.06 k, 1.06 k            14.1       5.1
   none, 1.06 k, 1.30 k            14.2       4.5
   none, 1.30 k, 0.81 k            13.7       5.0
   none, 1.30 k, 1.06 k            14.0       4.4
   none, 1.55 k, 1.06 k            14.2       3.6
   175, 1.06 k, 1.06 k             16.7       1.5
   273, 1.06 k, 1.06 k             18.1       -0.7
   ==============================  =========  =============

   The first row has the former CTLE and the extraction's own wiring. The
   1.06 kohm pair keeps the tt margin within 0.4 mV of the unpeaked sizing
   and adds 11.8 mV at ss. Stage 2's node sees the photocurrent through
   about 100 ohm, so even 175 ohm there raised the main chain's noise at the
   top slicer from 1.40 to 1.81 mV rms. Stage 2 has no gate resistor.

Model margin at tt lower with the peaking (open)
   The model bench at tt on the merged extraction, with the same seeds,
   gives a trained margin of -4.15 mV against -1.41 mV with the former
   cells (``build/runs/model_merged_tt`` and ``build/runs/model_old_tt``,
   taps as drawn). The top slicer gained, 3.75 against 2.93 mV at the
   model's code, but the bottom slicer sets the margin and lost 2.1 mV: its
   main-chain noise rose from 2.18 to 2.50 mV rms and its crosstalk from
   17.7 to 20.2 % of its spacing, while its inner eye stayed at 22.6 mV,
   held by the bottom level's slow stage 4. The simple margin at the top
   slicer, against which the resistors were sized, does not show this. The
   bottom slicer's eye grows with the taps' faster bottom stage 4, and a
   smaller CTLE resistor (0.81 kohm) lowers the noise for 0.5 mV of the ss
   eye in the sweep above; neither has been run on the model yet.

Smaller stage 1 with the peaking (not kept)
   Stage 1 at 0.75 times, with the 1.06 kohm resistors, gave 14.8 mV at ss
   against 14.1 mV, but the tt eye fell from 31.6 to 30.0 mV at code 1 with
   the noise unchanged, so the tt margin fell from 5.1 to 4.2 mV (hand decks
   as above). The smaller stage 1 raises the input impedance, which with the
   fixed photodiode and pad capacitance lowers the input pole.

Slow corner eye short of the plan (open)
   The ss pulse eye of 14.0 mV on the drawn TIA is taken at the instant
   that suits the bottom level, whose stage 4 is the slowest in the taps.
   The top level alone reaches 21.0 mV at code 2 at its own best instant
   (hand deck as above), and no common instant can beat that, so a faster
   bottom stage 4 can lift the eye to about 21 mV, 1 mV short of the 22 mV
   that the plan asks. More peaking raised the top level's own eye slowly
   (21.4 mV with 1.30 kohm in the CTLE) while the tt margin fell, and a
   273 ohm stage 2 resistor, which took it to 23.4 mV, left the tt margin
   at -0.7 mV (see above).

Slow corner's eye set by the levels' sampling instants
   With the taps as drawn, the model bench at ss gives a pulse eye of
   21.27 mV at CTLE code 2, the code that the logic trains there
   (``build/runs/b_model_ss``, merged extraction, 100 uA). Each level has
   its own best instant: 896 ps for the bottom level, 877 ps for the middle
   and 840 ps for the top. At the common instant of 845 ps the middle level
   gives 21.35 mV against 27.31 mV at its own instant, and the top 21.27 mV
   against 21.86 mV. The eye can therefore never pass the top level's own
   eye, and a gain in the top level alone reaches it only in part, because
   the middle level's eye falls steeply before its own instant.

   The attempts below were judged on hand copies of the model bench's
   pulse, transfer and noise decks on the same merged extraction, with
   their results read by the statistical model. Unchanged, the copies give
   the bench's figures to the last digit (21.27 mV at ss, a margin of
   3.21 mV at tt and code 1). Every change but the CTLE's went into both
   chains. The tt margin is the model's at code 1, and the simple margin is
   eye / 2 - 7.03 sigma at the top slicer at code 1, with the noise taken
   at code 2 as the bench takes it.

   ==============================================  =========================  =========  ===========
   change                                          ss pulse eye by code       tt margin  tt simple
                                                   0 / 1 / 2 / 3 (mV)         (mV)       margin (mV)
   ==============================================  =========================  =========  ===========
   none                                            11.1 / 17.9 / 21.3 / 19.1  3.21       5.38
   stage 1 at 0.75                                 13.8 / 20.7 / 21.3 / 18.7  -          -
   1.30 k in stage 3 and the CTLE                  14.4 / 21.0 / 20.8 / 17.8  -          -
   stage 1 at 0.75, 1.30 k in the CTLE             15.4 / 21.7 / 21.0 / 18.2  1.03       4.64
   stage 1 at 0.75, 1.30 k in stage 3 and CTLE     17.4 / 22.0 / 20.5 / 17.0  -1.26      4.39
   main CTLE half at 2 times its former size       13.3 / 20.5 / 21.1 / 18.4  2.77       5.09
   feedback resistors 1.1 times                    10.9 / 18.2 / 22.7 / 20.5  3.43       6.83
   ==============================================  =========================  =========  ===========

Stage 1 at 0.75 with larger gate resistors (not kept)
   The smaller stage 1 and more peaking moved the slow corner's best code
   from 2 to 1 and reached 22.0 mV there, with the middle and top levels
   both limiting. At tt the main chain's noise at the top slicer rose from
   1.46 to 1.55 mV rms and the eye at code 1 fell from 32.9 to 32.1 mV, so
   the margin at code 1 fell from 3.21 to -1.26 mV. With the CTLE's
   resistor alone at 1.30 kohm the ss eye stayed under 22 mV.

CTLE main half at twice its former size (not kept)
   The main half drives 11 unit drivers in the taps where the dummy half
   drives 3. The main half alone at 2 times its former size (1.33 times
   today's) lowered the ss eye at code 2 from 21.27 to 21.09 mV, because
   its larger input loads stage 3, and the tt margin fell to 2.77 mV. Its
   supply current was not measured.

Feedback resistors raised for gain (not kept)
   RM1 and RD1 narrowed from 4 to 3.64 um (about 800 ohm) raise the
   transimpedance by 1.1 at every corner. The ss eye rose to 22.67 mV at
   code 2, the tt margin to 3.43 mV and the fast corner's eye to 42.5 mV at
   code 3, with no device or current added and the same noise, because the
   CTLE makes up the lower input pole. The front end's linearity fails: the
   ``frontend`` bench on the redrawn TIA gives rlm 0.802 at ss against
   0.947 and a threshold error of 15.86 % at ff against 14.55 %, and the
   coarse range at ss falls from 45.85 to 41.03 uA (``build/runs/rf_fe_ss``
   and ``build/runs/rf_fe_ff``). At 1.05 times the bench's deck gives rlm
   0.881 at ss and 15.18 % at ff. In a DC sweep of that deck at ss and
   400 uA the level spacings at the CTLE output went from 55.4, 59.2 and
   55.1 mV to 61.8, 65.6 and 54.7 mV, so the top spacing (400 to 533 uA)
   did not grow at all, and stage 3's output already shows part of it
   (56.8 against 59.3 mV before, 59.4 against 65.5 mV after). Gain ahead of
   the CTLE is bounded by the linearity at ss and the threshold error at
   ff, not by the eye.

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

CTLE codes did not bracket the slow corner
   With the 1 pF stage 4 boost the peak-distortion eye of the top slicer
   peaked at code 2 at tt and ff but still rose at code 3 at ss (7.3, 9.7,
   11.3 and 12.1 mV, pulse deck, schematic). A parabola through each corner's
   best three codes put the optimum near code 2.2 at tt, 2.0 at ff and 3.7 at
   ss, so more boost alone would have pushed ff onto code 0 or 1. The steps
   were widened and the base lowered in both CTLE halves (base 350 to 230 fF,
   steps 120 and 240 to 250 and 500 fF, switches scaled to keep their time
   constant). The best codes are now 1 at tt, 2 at ss and 1 at ff, each with
   a lower eye on both sides (29.5, 12.2 and 38.0 mV).

Coarse DAC bit 4 stepped backwards
   The first coarse DAC used minimum switches on every bit. The 16-unit bit
   carries about 13 uA through two of them, and the PMOS switch next to the
   summing node has only about 0.6 V of gate drive, so the drop pushed the
   source units toward triode and code 16 moved the threshold the wrong way
   by 2.3 LSB. The frontend bench did not see it, because it steps only
   +-1, +31 and -32. Each bit's switches now scale with the bit, and all 64
   codes are monotonic (DNL within +-0.011 LSB, nominal devices, tt and ff).

Coarse DAC noise at code 0
   In the first cut the NMOS switch next to the summing node was driven by
   the inverted bit, so at code 0 it was on and its channel noise reached the
   node through the floating node behind it (0.055 mV at ``out14``). The
   sign switch now sits next to the summing node, so code 0 opens every path
   there, and the DAC's share at code 0 fell to 0.005 mV.

Coarse DAC step at the bottom level
   The range needs 40 uA of photocurrent at every level (five sigma of the
   4 uA chain budget and 15 % of the 133 uA spacing), so at least 1.29 uA a
   step over 31 steps. At the bottom slicer's 2.38 kohm that is 3.1 mV or
   more, while four slicer LSBs are 2.2 to 3.0 mV, so six bits could not
   meet both lines at the bottom level (3.46 mV at tt and 4.25 mV at ff at
   100 uA, schematic). Each DAC now has seven bits, two's complement, with
   codes from -64 to +63. Bit 5 is 32 more units with switches scaled as the
   others, and the sign unit moved to bit 6. Each level's step is set at
   its own slicer, where the step is largest at 100 uA and ff, to at most
   2.3 mV. The bottom and middle levels take 0.84 um source units (0.42 um
   sinks) and the top keeps the 1 um unit. The bottom's 5 unit drivers
   refer its current to the input at 3/5 of the middle's, so the same unit
   current gives the bottom 0.6 of the middle's step in photocurrent, which
   is what its mV limit allows. Without that scaling the bottom range would
   have fallen to about 31 uA. The ``frontend`` bench gives, on the taps'
   schematic with the TIA extracted (``build/runs/a2_fe_tt``, ``_ss`` and
   ``_ff``):

   ======  ==========================  ===============================
   level   step at its slicer, 100 uA  range at 400 uA (smaller side)
   ======  ==========================  ===============================
   bottom  1.78, 1.35, 2.19 mV         49.2, 45.8, 52.5 uA
   middle  1.80, 1.37, 2.22 mV         84.2, 73.2, 94.3 uA
   top     1.51, 1.16, 1.86 mV         100.6, 89.5, 117.4 uA
   ======  ==========================  ===============================

   Figures are at tt, ss and ff. The bottom keeps about the six-bit range and
   the middle and top gain 1.7 and 2 times. A DC sweep of all 128 codes at
   tt (nominal devices, schematic, stage 4 output a4) is monotonic at every
   level, with DNL within -0.013 to +0.011 LSB.

Stages 4 and 5 above their noise and matching lines (open)
   Stages 4 and 5 give 0.99 mV rms at the top slicer at tt, 0.92 at ss and
   1.09 at ff (1 MHz to 10 GHz, dev .noise deck, schematic) against
   0.45 mV, and 17.0 uA of offset sigma referred to the photocurrent (30
   seeds, tt) against 4 uA for both whole chains. The largest noise source
   is the 664 ohm feedback resistor of the top level's stage 4 load, and a
   degenerated driver refers its noise to the input as 4kT(gamma/gm + Rs),
   so the line needs several times the driver's transconductance. Stage 4
   at twice the size gave 0.81 mV but cut the slow corner's pulse eye from
   12.2 to 7.4 mV, because ``ctle_main`` cannot drive it. Stage 5 at twice
   the length cut its gain and the typical eye from 29.5 to 19.9 mV. Stage
   5 at twice the width was kept: it raised the slow corner's eye to
   14.5 mV and lowered stage 5's noise at the top slicer from 0.42 to
   0.31 mV, for 1.8 mW more. ``ref`` is now decoupled by 4 pF, because the
   faster stage 5 had doubled its filter's corner.

Idle coarse DAC units on d4 at negative codes
   Each unit had two switches in series, and the one next to d4 followed a
   single input: on the P side any set bit, on the N side any negative code.
   For a negative code with bits set, such as -1, up to 62 idle units then
   hung their inner nodes and joining tracks on d4 through 0.3 um switches.
   On a decision-point pulse deck on the merged extraction (tt, 100 uA, CTLE
   code 2) the bottom level's eye fell from 57.2 mV at 802 ps with coarse
   code 0 to 40.5 mV at 862 ps with -1 and 41.1 mV at 851 ps with -16. Each
   unit now has one switch, next to d4, driven by a NAND (P side) or a NOR
   (N side) of its bit and the inverted sign, so it conducts only while its
   unit is steered to d4, and code 0 still leaves every switch at d4 off.
   One sign inverter, one NAND foot and one NOR head serve the five bits of
   a level, and the far switches and the bit inverters are gone. The same
   deck now gives 56.7 mV at 805 ps at code 0, 56.3 mV at 806 ps at -1,
   51.1 mV at 814 ps at -16 and 55.5 mV at 817 ps at +15 (55.1 mV at 817 ps
   before). At -16 and +15 the units that are on still hang their inner
   nodes on d4 through their switches, and the codes also move the
   operating point: on the schematic the same deck gives 66.2, 62.2 and
   67.4 mV at 705, 707 and 710 ps at codes 0, -16 and +15. The coarse range
   at 400 uA rose by 0.06 to 0.12 uA (48.81, 43.04 and 51.84 uA at tt, ss
   and ff, ``frontend`` bench, taps extracted) with the step unchanged, and
   a DC sweep of all 64 codes stays monotonic (tt, schematic, DNL at d4
   within 0.014 LSB). The DAC has 480 devices against 594 counting
   multipliers, but the taps hold 203 MOS instances against 161, in the
   schematic and in the merged extraction, and the cell grew from 26,775
   to 29,163 um2.

CTLE sized for the slow corner
   Both halves are now 1.5 times their former size: every transistor 1.5
   times wider, every resistor at 1/1.5 and every capacitor 1.5 times, so
   the DC gain and the zeros stay where they were. The devices stay single
   instances, because the CTLE is not drawn. The same scaling was tried
   before on the former TIA, whose output it slowed to 1.28 GHz (CTLE boost
   short of the plan). With stage 3 also 1.5 times wider the TIA output is
   at 1.41 GHz at ss. Each load has a 1.06 kohm gate resistor like stage 3's
   (TIA section, where the values are chosen).

Codes moved by the peaking
   With the load peaking the former codes put tt on code 0, the end of the
   range (32.3 mV at code 0 against 27.9 mV at code 1, with 1.06 kohm in
   stage 3 and the CTLE, hand deck on the merged extraction with its stages
   scaled), and the fast corner wants less boost than tt. The base capacitor
   (230 fF at the former size) was removed, which moves every code by about
   one step, and the steps are now 375 and 750 fF. On the drawn TIA's
   merged extraction tt peaks at code 1 (31.5 mV) and ss at code 2
   (14.0 mV), each with a lower eye on both sides. At ff codes 0 and 1 give
   38.8 and 38.6 mV and code 2 35.4 mV, so a parabola through them puts the
   best code near 0.4, inside the range.

Ringing at the fast corner
   At ff the CTLE output peaks 1.0, 2.4, 4.4 and 5.8 dB over its DC gain at
   codes 0 to 3, against 0.0 to 2.7 dB before (AC from the photocurrent,
   drawn TIA's merged extraction). At the top slicer the pulse undershoots
   by 2.1 mV after a 39.5 mV cursor at code 1 (11.2 mV at code 3), and with
   the sampling instant held 9 ps off, three times the 3 ps rms jitter, the
   pulse eye is 36.6 mV at code 1, 24.8 mV at code 2 and 19.3 mV at code 3
   (hand pulse deck, 100 uA). The codes that ff trains near ring little.

Bottom stage 4 the slowest of the taps
   The bottom level took its gain of 1/0.6 from a load of 3 units, which
   left the coarse DAC, the wiring and stage 5 on the highest resistance
   (1.40 GHz at ss from the CTLE output to its stage 5 input on the
   extraction, against 2.15 GHz for the middle level). Every stage 4
   driver is now built of identical unit drivers, 3 on the dummy, middle
   and top and 5 on the bottom, and the bottom drives the middle level's
   5-unit load. The ratio is exact by construction, because the bottom's
   driver and load are the middle's scaled by 5/3, resistors by width. The
   unit driver is a third of the old one, but a single 2.17 um PMOS finger
   moved stage 4's pivot by -2.0 mV at tt and -1.8 mV at ff against the old
   two 3.25 um fingers, which took the threshold error at ff and 400 uA
   from 14.9 to 16.95 % (``frontend`` bench, ``build/runs/a1_fe_ff``). A
   2.24 um finger puts the pivot within 0.4 mV of the old one at every
   corner, and the ``frontend`` bench gives a threshold error of at most
   3.55, 4.59 and 14.56 % and rlm of 0.978, 0.947 and 0.923 at tt, ss and
   ff (``build/runs/a2_fe_*``). The ratio error is 1.44, 1.86 and 1.94 %
   (``taps_ratio`` deck, schematic, ``build/runs/a2_ratio``). On the taps'
   schematic at ss and CTLE code 2 the bottom's pulse eye rose from 20.2 to
   21.0 mV, but the 5 unit drivers' gate load on the CTLE output cost the
   middle and top levels 2.7 and 2.0 mV (top 13.6 to 11.6 mV, pulse hand
   decks at 100 uA). The gain is meant for the drawn taps, where the bottom
   level's wiring made it the slowest.

Boost capacitor scaled with its driver
   Each unit driver carries its own share of stage 4's bypass capacitor,
   12.5 um square of cap_cmim, so the middle and top have 0.70 pF and the
   bottom 1.17 pF. With 0.56, 0.70 and 1.0 pF a 3-unit driver the top
   slicer's pulse eye at ss and CTLE code 2 was 10.9, 11.6 and 11.5 mV, and
   at tt 31.3 mV with 0.70 pF against 30.2 mV with 1.0 pF (schematic, pulse
   hand decks at 100 uA).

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

Larger input pairs and dummies loaded the taps (not kept)
   At the low end of the common-mode travel the 8/0.13 um PMOS pair runs at
   about 0.6 V of overdrive, so its current-factor mismatch adds to its
   threshold mismatch and gave 15 to 22 mV of raw offset sigma there. A
   20/0.2 um PMOS pair and a 4/0.3 um NMOS pair met the 8 mV budget at every
   corner, and neutralising dummies of both pairs cut the worst kick offset
   from 24.6 to 5.9 mV. Together they more than doubled the load on the
   taps: the pulse deck's top-slicer eye at tt fell from 23 to 30 mV to 11
   to 20 mV over the four CTLE codes, because a dummy carries its channel
   while its slicer resets, which is while the other phase's slicer on the
   same tap evaluates. The input pairs went back to 8/0.3 and 8/0.13 um
   without dummies, and the PMOS path's second stage (8/0.26 and 1/0.52 um)
   is sized for matching. The raw offset sigma is 5.5, 4.6 and 5.8 mV at the
   high end and 15.7, 12.7 and 18.5 mV at the low end at tt, ss and ff (12
   samples), so that budget stays open. Any change to the input stage must
   be judged with the pulse deck, not with the slicer bench alone.

Slicer still slow at the slow corner (open)
   At ss (1.14 V, 95 C) both integrating nodes reach 0 V before the
   outputs split, so the latch regenerates near 0.5 V with every device
   near threshold, with a time constant of 45 to 60 ps. A skewed output
   path and direct pull-downs on q and qb from the latch give 303 to 316,
   393 to 426 and 221 to 231 ps for 1 mV at the DAC's full scale at tt, ss
   and ff (12 samples, DAC steered as first drawn), against 440 to 474 ps at
   ss before. A longer latch NMOS, a wider PMOS pair, a PMOS-input
   StrongARM driven as from a preamplifier, and removing the DAC's sinks
   from the integrating nodes each gained 18 ps or less. The budget is
   250 ps.

Memory at the DAC's full scale
   With its sinks steered so that a positive code raises the threshold, the
   slicer at code +63 needs about 10 mV beyond its flip point to decide 1
   after deciding 0 (two-cycle deck, tt, one mismatch sample), so the
   bench's resolve run at full scale reads as not resolved at every corner.
   At code 0 the same run resolves 1 mV. With the sinks steered the other
   way the full-scale run resolved, so the memory comes with the steering.
   Its cause has not been found. The trained codes in the lane lie within
   -17 to +13.

Memory at the slow corner
   With nominal devices at ss the first slicer's flip point after a 0
   decision and after a 1 decision differed by 0.6 mV at the high end and
   3.4 mV at the low end, and both lay 3 to 9 mV from the flip point found
   from a DC start. The bench now resolves 1 mV after a decision the other
   way and prints 1000 ps where q does not follow, so the row catches it.

Trim DAC gates pumped by the clock at ss
   The sinks' gates reached ``nbias`` (0.59 V at ss) through minimum NMOS
   pass devices, which are off at ss once a gate sits above ``nbias``.
   Each clock edge pulled the DAC's common source ``dacs`` from up to
   0.65 V to 0 V while the integrating nodes swung 1.14 V, and a gate
   pushed down was restored while a gate pushed up was not, so the gates
   ratcheted to 0.74 to 0.80 V within 20 to 30 ns of clocking and the unit
   current grew. With a steady input the step was 1.18 mV from a DC start
   but 1.94 mV with the clock running, and under random data the flip
   point after a 1 sat 7.5 to 7.9 mV below the DC-start one (one-slicer
   data deck ``benches/slicer_data.sp``, ss, nominal devices). A PMOS
   beside every pass device holds each gate to ``nbias`` from above too,
   and a 4/0.13 um PMOS precharges ``dacs`` to ``vddd`` in reset, so every
   evaluation starts alike. The flip point under data then lies within
   -1.1 to +1.2 mV of the DC-start point at codes 0 and +-16, and the step
   under data is within 3 % of the DC one. In the ss lane the model's
   agreement went from 40 to 15 % and the errors from 7 to 6 in 254 bits,
   every one a level 0 decided high right after a level 3 at a bottom
   slicer, whose eye centre sits about 10 mV above where training puts
   its threshold (``lane`` bench, schematic). The DAC's current now starts
   later in each evaluation, so its step fell by about a quarter at ss and
   to 0.47 to 0.60 mV at ff (``slicer`` bench), and the trim range with it.
   An 8 um enable device in place of 4 um restored the step at ff but
   closed a bottom eye of the ss lane (9 errors) and was not kept.

Stretched evaluation at the slow corner (not kept)
   At ss the lane's slicer outputs crossed mid-rail 430 to 570 ps after the
   buffered clock rose, while it fell after 510 ps. A clock buffer whose
   first stage is a NOR of its input and a copy delayed by two inverters
   held the clock high for 603, 641 and 574 ps at tt, ss and ff with the
   rising edge unchanged (cell deck, schematic), and the demux bit-order
   test still passed at every corner. In the ss lane no decision then came
   after the fall, but the errors rose from 7 to 23 in 254 bits, with every
   wrong decision made in time and on the wrong side of a flip point 9 to
   18 mV below its eye centre. The other phase's reset now falls 140 ps
   into the evaluation and moves ``out14`` by about 9 mV there, so the
   buffer went back to two inverters.

Trims in the lane at the slow corner (open)
   With the codes trained on the model, each of the 7 errors of the ss lane
   was a lower symbol decided high, and the decisions put the slicers' flip
   points about 10 mV below their eye centres. A hand run of the same deck
   with each trim raised by 6 to 14 codes toward the centres, from those
   estimates, made 24 errors, every one an upper symbol decided low: in the
   lane at ss a code moved the flip point by about 1.6 to 2.7 mV, against
   the 1.15 mV step that the mismatch deck measures with a steady input
   (one hand run, 254 bits, schematic). The slicer's step and flip point
   under data at ss are not in the model, so the light loop on the model
   cannot place them.

Kick on the undecoupled taps at 400 uA
   The lane bench's kick deck holds the anode at each level's threshold and
   the cathode at the lit mean, with all six slicers clocked, and finds each
   slicer's flip point twice, with the other phase's slicer on the same tap
   held high and held low. With nominal devices it gives 1.25, 1.9 and
   0.5 mV at tt, ss and ff at 100 uA but 6.0, 3.9 and 5.75 mV at 400 uA,
   against 2 mV. Every clock edge kicks both slicer inputs alike, but
   ``ref`` is decoupled by about 4 pF and a tap, stage 5's output of about
   160 ohm, is not, so the common-mode kick turns differential. Feeding each
   level's ``ref`` pins through 160 ohm and 160 fF balanced it at tt and ss
   but reversed it at ff (-5.1 mV), and 110 ohm still left -3.25 mV at ff,
   because a resistor does not track stage 5. An 8 um NMOS switch with its
   gate at ``vdda`` in place of the resistor met 2 mV at all six points in
   hand decks, with 0.1 to 0.4 mV to spare at ff and ss. The taps now feed
   each level's ref pins (``ref06``, ``ref10``, ``ref14``) from ``ref``
   through their own NMOS switch, gate at ``vdda``, with a 160 fF cap_cmim
   at the pin, and the lane wires each slicer's positive input to its
   level's pin. With the kick deck of the lane bench copied by hand onto
   the taps' schematic (TIA extracted, CTLE code 1, nominal devices), 8 um
   left -2.5 mV at ff and 400 uA and 12 um left 2.5 mV at tt, so the switch
   is 10 um:

   =======  ========================  ========================
   corner   400 uA (bottom, middle,   100 uA (bottom, middle,
            top), mV                  top), mV
   =======  ========================  ========================
   tt       1.25, 1.13, 1.63          -1.00, -1.25, -1.13
   ss       1.13, 1.00, 1.13          -1.50, -1.50, -1.50
   ff       -1.13, -0.75, -0.13       -1.13, -1.25, -1.00
   =======  ========================  ========================

   The search steps by 0.25 mV. On the merged extraction of the drawn taps
   the same hand deck gives 1.25, 1.25 and 1.50 mV at tt, 1.13, 1.00 and
   1.13 mV at ss and -1.00, -0.63 and 0.00 mV at ff at 400 uA, and -0.75,
   -0.75 and -1.00 mV, -1.50, -1.50 and -1.38 mV and -1.00, -1.13 and
   -1.00 mV at 100 uA. The lane bench's own kick deck judges the row.

   The first version of the deck searched both phases of a level at once
   from the first clock period, and its figures depended on where the other
   phase's search ended; it now lets the taps settle for three periods and
   searches one held state at a time.

DAC dummies on the slicer's clock
   Full-size PMOS dummies on ``clkb`` turned the PMOS tail on late and
   doubled the LSB (2.5 mV at tt). They had their own clock inverters while
   they were in the design.

Layout
------

Figures in this section come from ``signoff run signoff/tia.toml`` and
``signoff run signoff/taps.toml`` on the drawn cells (extracted, capacitance
only), and from hand decks on their extraction where named.

Poly resistors missing from the extraction
   Magic writes rppd without its EXTBlock layer (111/0), so LVS found no
   resistor in either cell. The TIA script gives each rppd a mask hint that
   Magic writes as 111/0, and the taps' GDS gets EXTBlock over each rppd's
   pSD from ``layout/mark_resistors.py``. An integer division in the TIA's
   hint (11 / 2) first placed it 0.5 um low, over the ring contacts, which
   KLayout's deck flagged 26 times (Rppd.c).

Ideal wire load in the TIA schematic
   LVS refuses the schematic's 5 fF estimate from the mirror to the dummy
   input, an ideal capacitor. The drawn cell carries its real wiring, so it
   is compared with ``build/tia_drawn.spice``, the schematic netlist without
   its ideal capacitors.

Rule slips while drawing
   Wells stopped 0.1 to 0.2 um past their taps (NW.e), middle pads of via
   stacks were under the Metal2 and Metal3 minimum area, a top-plate via
   island was drawn under a capacitor whose plate leaves elsewhere (M4.d),
   a tap strip stopped short of its guard ring (Act.b), and a Via1 was
   stacked on the kit resistor's own head via. Each was moved or resized in
   the script.

Input coupled across stage 1
   In the TIA's first track order the input ran beside its own stage-1
   output, and the extracted 11.4 fF across stage 1 took the TIA and CTLE
   bandwidth from 1.617 to 1.487 GHz at tt. Seven narrower tracks with a
   vss shield between each input and its stage-1 output, and between the
   chains, brought it to 1.536 GHz at tt, 1.123 at ss and 2.011 at ff
   (1.617, 1.200 and 2.087 on the schematic, hand deck at CTLE code 0).

Taps' bandwidth on extraction (open)
   The slicer inputs' -3 dB point fell 16 to 20 % on extraction (out06 3.73
   to 2.99 GHz at tt). Leaving out one net's wiring at a time showed stage
   4's output d4 and input a4 costing most. Each load bus now spans only
   its own taps at 0.8 um spacing and the DAC's d4 runs on Metal3, which
   gave 3.04 GHz. Most of the rest is the two tracks along each load unit's
   17.72 um resistor, and the lane has not been run on the extraction yet.

Per-finger extraction in the lane
   signoff's extraction gives every finger its own device, 704 transistors
   in the TIA and 830 in the taps against 64 and 161 in the schematics. With
   both cells drawn in the lane the pulse deck took 332 CPU s at tt against
   about 40 on the schematic. The lane now simulates an extraction that
   ``layout/extract.tcl`` makes with Magic's ``ext2spice merge aggressive``
   (26 transistors in the TIA, 161 in the taps), capacitance only, while
   ``signoff/tia.toml`` and ``signoff/taps.toml`` keep signoff's own
   extraction, one device a finger.

Resistor bodies held only by capacitors
   Magic extracts each rppd body as a net of its own that touches no device
   terminal, 7 in the TIA and 31 in the taps. The first merged lane deck
   stopped at its operating point on a singular matrix at one of them. The
   extraction script now splits each body's capacitance evenly between the
   resistor's two ends, which keeps 1,204 of the TIA's 1,216 fF and 1,091 of
   the taps' 1,104 fF (the rest is the body's capacitance to its own ends).

Sparse solver on the extracted capacitors
   With about 1,300 extracted capacitors the default sparse solver's
   factorisation took 17 of a pulse deck's 45 CPU s at tt, against 2 of 24 on
   the schematic. KLU factors the same matrix in 1 s, so the merged pulse
   deck costs what the schematic's did (23.0 against 23.7 CPU s, hand runs at
   tt under the same load).

Singular matrices at the first Newton steps
   With the merged TIA the transfer and noise decks met a singular matrix at
   the cascode bias divider's node in the first steps of the operating
   point, which ngspice then recovered from. Starting those decks from gmin
   stepping cleared them, but CI's first run on the extraction met the same
   at the gain deck at ff, at the slicers' clock inverters and the kick
   sources in the kick deck at 400 uA and in the lane deck at ss and at 2.5
   GBd, and the bench refuses any singular matrix. Every deck now shunts each
   node to ground with 1 Tohm (``.option rshunt=1e12``), which clears all
   five and draws under a picoampere anywhere in the lane.

Extraction order moved the fast corner's training
   Two CI runs of the same sources gave the model bench at ff and 100 uA a
   trained margin of 0.43 and -2.08 mV and a scan 1.42 and 3.99 mV from the
   model's map, while tt and ss gave the same figures to the last digit.
   The merged netlists held the same devices and the same capacitors, but
   Magic wrote the capacitors in a different order in each run, which
   changes ngspice's node order and so its rounding. The kick deck's
   bisection then landed one 0.25 mV step apart at one slicer (kick swing
   1.25 against 1.375 mV), and the mismatch training, fed those offsets,
   chose CTLE code 1 in one run and 2 in the other. ``layout/extract.tcl``
   now writes the capacitors sorted by their nets and sums each moved
   resistor body's parts in sorted order, and three extractions in a row
   gave identical netlists. The fast corner's training on the fixed-seed
   draw stays this close to a tie, and its figures are taken from the run
   named with them.

Merged devices draw one length error
   The kit's mismatch model draws one width and one length error per device
   instance, so a merged device with 40 fingers carries one length error
   where the layout has 40. The chains' offset sigma through stage 5 is 43.3,
   36.2 and 56.7 uA at tt, ss and ff on the merged extraction, 25.9, 24.0
   and 30.3 uA on signoff's extraction and 33.0, 30.9 and 39.8 uA on the
   schematic (``chain`` bench, 30 samples, ``build/runs/fe_ext_all`` and
   ``build/runs/chain_unmerged``, the latter with a scratch configuration
   without the ``extracted`` keys). The mismatch figures of the ``lane`` and
   ``model`` benches come from the merged netlist and read high for that
   reason alone.

Bottom tap slower on extraction
   A front end alone, driven by the lane's victim pattern with its taps
   loaded by the slicers' input capacitance, gives the bottom level its best
   sampling instant 100 ps later on the extraction than on the schematic at
   tt and CTLE code 2 (800 against 690 ps after launch), while the middle and
   top levels moved by 60 ps. Removing the wiring capacitance of the bottom
   level's stage 4 output and stage 5 input (48 and 31 fF) from the merged
   netlist took 41 ps of that back. The bottom level has 3 load units where
   the others have 5 and 7, so its stage 4 pole is the lowest and its wiring
   costs it most.

Notches in the coarse DAC's logic rows
   The first drawing of the DAC's NAND and NOR rows failed KLayout's M1.b
   (0.18 um Metal1 space or notch) 36 times. The risers from the bit gates
   to their pin bars were 0.26 um wide beside 0.3 um gate via pads, whose
   tops stopped 0.03 to 0.13 um under the bar (30), and the shared head
   track's via pad sat 0.165 um from the head device's drain contact, with
   only the 0.2 um wire between them (6). The risers are now as wide as the
   pads and run from the pad to the bar, and the head track moved from
   5.3 to 5.4 um. LVS matched at the first run.

Metal1 space beside the taps' well-tap strips
   M1.e asks 0.22 um between Metal1 lines where one is wider than 0.3 um
   over a parallel run of more than 1 um. The 0.7 um Metal1 over each
   n-well tap stood 0.2 um from the vdda strip beside it: in the four DAC
   and bias columns (0.5 um strips, 65 to 190 um runs) and from the load
   row's 0.4 um vdda rail above its tap, five places in all. The kit's deck, as
   ``signoff`` runs it, reports none of them: its M1.e measures Metal1
   against Metal1 sized down and up, which passes these pairs. A flat
   KLayout space check on the GDS (0.22 um, projection over 1 um) found all
   five. The columns' vdda strip is now 0.44 um wide on the same centre
   (0.23 um from the tap) and the load row's rail sits 0.05 um higher
   (0.25 um). The same check finds none in the taps or the TIA on Metal1 to
   Metal5, and ``signoff run signoff/taps.toml`` passes with the same area
   and ratio errors.

TIA row for the slow corner's sizing
   The front-end row grew from 32 to 44 columns. Stage 2 takes 16, with its
   six-finger drivers in the middle and its loads round them, and stage 3
   takes 16, with its six-finger loads at the row's right end past its
   drivers, every stage ordered M D D M. The loads' gate nets (main_gate,
   dummy_gate) take the outer channel tracks where s2 and d2 end, and RM3
   and RD3 are drawn like the feedback resistors past the row, so no track
   was added. The supply straps, rail ends, shield ties and ports moved
   76 um to the right, and the cell grew from 13,893 to 18,178 um2.
   ``signoff run signoff/tia.toml -j 3`` ended SIGNOFF PASS at the first
   run (DRC, LVS, extraction, mirror_error and the mirror fault). The merged
   extraction holds 44 devices against 42.

Magic's known DRC count
   Magic counts its errors per cell, and the kit's 0.5 um rppd cell has a
   Metal2 head pad under M2.d, 2 in each of the three such cells, which the
   heads' own Metal2 covers in the TIA. The build printed
   ``Magic DRC errors: 6`` with nothing to say that the count was known.
   The script now also prints how many of the errors sit in those cells, 6
   of 6, while KLayout's deck, which judges the cell, finds none.

Chain mismatch on the wider stages
   The ``chain`` bench at tt (30 samples, merged extraction) gives 42.0 uA
   of sigma with the drawn TIA and the scaled CTLE, against 38.9 uA on the
   same bench with the former cells (``build/runs/chain_merged_tt`` and
   ``build/runs/chain_old_tt``). The TIA's own share is 26.8 uA in both,
   and the standard error of a 30-sample sigma is about 5 uA, so the change
   lies within it. The unmerged extraction was not run.

Taps redrawn with each DAC under its stage 4
   The six-bit DAC gave every unit row its own two switches beside a d4
   track that ran the DAC's whole height, 98 um of Metal3 and a 40 um Metal4
   run through the load row to the buses, so a seventh bit would have
   doubled that run. Each level's DAC is now a column directly under its
   stage 4 and 5 slice, with the logic rows at the bottom, the unit rows
   above them and one row of switches for each bit at the top. Only the
   switch rows touch d4, which leaves the column on the stage 4 drain's own
   track. Each bit's unit inner nodes and switch gates rise on Metal4 tracks
   of their own, and the tracks beside d4 belong to the lowest switch rows.
   The bias mirror sits under the dummy slice, with the three ref switches
   and their 160 fF capacitors above it. The load buses run between the
   slices and the load row, which is mirrored so that both ends of each unit
   face them, at 1.2 um pitch rather than 0.8 um, and the stage 4 source
   node rises to its bypass capacitors at the slice's edge, clear of d4. The
   load row holds 22 units, with each level's centroid within 0.1 of a unit
   pitch of the row's centre. ``signoff run signoff/taps.toml`` passes (DRC,
   LVS, extraction, LEF, the ``taps_load_unit`` fault and a ratio error of
   1.44, 1.86 and 1.95 % at tt, ss and ff on signoff's extraction). The cell
   grew from 29,163 to 41,881 um2.

   The wiring capacitance of each stage 4 output (d4) and stage 5 input
   (a4), summed over every extracted capacitor on the net, is, in fF:

   ======  ==============  ==============  ==============  ==============
   net     before, merged  after, merged   before,         after,
                                           unmerged        unmerged
   ======  ==============  ==============  ==============  ==============
   d4_06   49.9            56.5            44.8            48.1
   d4_10   60.8            53.4            52.2            44.8
   d4_14   71.4            63.4            59.5            51.4
   d4_d    38.0            36.4            29.5            27.9
   a4_06   31.4            46.8            27.1            39.8
   a4_10   47.2            48.6            40.0            41.4
   a4_14   60.8            63.8            50.9            53.7
   a4_d    47.2            48.0            40.1            40.8
   ======  ==============  ==============  ==============  ==============

   The merged extraction is ``layout/extract.tcl``'s and the unmerged one
   ``signoff extract``'s. The middle and top levels' d4 fell by 7 to 8 fF.
   The bottom level's d4 and a4 rose, because its load now has 5 units of
   wiring where it had 3 and its driver 5 units where it had 3, which also
   drive them. Most of each a4 is the load units'
   Metal2 track from the far end of the 17.72 um feedback resistor to the
   bus, which the unit's shape sets. On a pulse hand deck on the merged
   extraction (TIA and taps merged, CTLE schematic, 100 uA, CTLE code 2,
   slicer loads on each tap and ref pin) the slow corner's peak-distortion
   eye went from -2.94, 7.86 and 7.24 mV (bottom, middle, top) on the old
   drawing to 7.00, 5.65 and 5.93 mV, so the worst level rose from -2.94
   to 5.65 mV. At tt the top level, the worst, gave 28.09 mV before and
   28.38 mV after. The slow corner's eye is still far from the 22 mV that
   the plan asks, and the rest is left to the TIA and CTLE. The ``frontend``
   bench on the merged extraction gives a threshold error of at most 3.67,
   4.60 and 14.51 %, rlm of 0.978, 0.947 and 0.923, a coarse range of
   49.24, 45.84 and 52.51 uA and a worst coarse step of 1.80, 1.37 and
   2.23 mV at tt, ss and ff (``build/runs/b1_fe_*``). The merged netlist
   holds 309 devices and 2,066 capacitors against 243 and 1,326, and a
   pulse hand deck of two front ends took 16.3 CPU s at tt against 11.9 s
   on the old drawing.

Bottom tap still short of the middle's speed (open)
   Driven from an ideal source at each level's decision point for a 333 uA
   mean (the ``taps_ac`` deck read at each stage 5 input, signoff's
   extraction), the bottom level's stage 5 input reaches 3.99 GHz at tt and
   2.76 GHz at ss against 3.09 and 2.10 GHz on the old drawing, while the
   middle level's gives 4.65 and 3.28 GHz (4.84 and 3.43 before). The
   bottom's load is the middle's and its driver 5/3 of it, so what is left
   is the drain capacitance of the 5 unit drivers on d4 and 3.3 fF more
   wiring there (signoff's extraction).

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

Demux flops with weak keepers (not kept)
   A demux whose flops shared each phase's clock drivers and held their
   state through unclocked weak inverters had 506 devices against 858 and
   passed the bit-order test at tt, ss and ff. Its falling clock-to-q was
   75 ps longer, because the keeper fought the slave pass gate and coupled
   the output back onto the slave node. Whether ngspice found its operating
   point also depended on the device widths, and some widths failed gmin
   and source stepping. The keepers are clocked, as before.

Output register hold shorter than before
   With the load muxes gone, the output masters' p side first closed
   through the load NOR at 218 ps while the shift register's q changed at
   252 ps, 34 ps of hold against 77 ps before. Stronger pull-downs in the
   load NOR and its inverter close the p side at 176 ps, 87 ps of hold.

Demux cost
   The demux deck's cost follows its device count, at about 11 us of CPU for
   each device and Newton iteration. The demux now has 594 devices against
   858: each phase has one chain of four clock inverters, the output
   register has no load muxes, and the shift register's masters keep no
   keeper, since they are open with both clocks low and hold for half a
   period at most. A release of the bit-order deck at tt costs 98.5 CPU s
   against 151.7, and a 15 ns cut of the lane deck 159.6 against 183.5 CPU s.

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

Lane deck's time step on the extraction
   With the TIA and taps extracted a lane point cost 1,028 CPU s at tt and
   100 uA, 4.0 CPU s per compared bit, and would have put CI about 27 CPU
   minutes over its budget. The lane deck's cap on the time step went from
   0.02 to 0.03 UI (10 to 15 ps at 2 GBd). On the same point the lane made
   the same 0 errors in 254 bits with its six eyes within 0.11 mV of the
   0.02 UI run (inner eye 25.52 against 25.41 mV, 0.445 against 0.446 UI),
   and the lane deck took 351 CPU s and the point 664 (``lane`` bench run
   by ``signoff sim`` at tt, extracted). At 400 uA
   it made 0 errors with a 41.7 mV inner eye in a point of 669 CPU s. A
   kick deck with 6 bisection steps in place of 7 saved about 10 % of that
   deck but left 0.5 mV of resolution against the row's 2 mV, and was not
   kept.

Duplicate device names in the demux
   Two devices of the demux shared the name ``XMPq0b``, which ngspice
   refused. They were renamed.

Idle slicers were nine tenths of the pulse deck
   The pulse deck's 24 idle slicers cost about 135 of its 150 CPU s. Each
   is now replaced by its input capacitance, measured at ``ref``'s level in
   a small-signal deck at the corner (18.2 fF on each input at tt).

Aggressor response buried in the victim's tail
   One aggressor TIA drives all four front ends through a quarter of 15 fF
   each and its responses are scaled by four, so that it carries the lane's
   coupling load. With the aggressor's symbol after the victim's, the
   victim's slow tail entered the aggressor's window, and scaled by four it
   read as 61 % of the spacing in crosstalk. The aggressor's symbol now
   comes first, and the crosstalk reads 15.6 % at the top slicer (tt,
   schematic).

Slicer DAC sign against the coarse DAC's
   A positive slicer trim code lowered the slicer's threshold while a
   positive coarse code raised it, so codes trained on the model would have
   doubled the slicer offsets in the lane. The slicer DAC's unit sinks now
   steer to the other integrating node, and both DACs raise the threshold
   for a positive code. The ``model`` bench fails if either DAC's measured
   step has the other sign.

Bottom eye closed on the extraction at tt
   The first lane on the merged extraction made 9 errors in 254 bits at tt
   and 100 uA, and with the model's pulses moved to the decision points 8,
   every one at a bottom slicer, whose eyes were -7.3 and 0.5 mV while the
   middle and top eyes stayed 26 to 34 mV (``lane`` bench, tt, extracted
   TIA and taps, CTLE code 2). The logic had trained the bottom level's
   coarse code to -1. A front end alone, driven by the lane's victim pattern
   with its taps loaded by the slicers' input capacitance, gave the bottom
   eye 62.2 mV at its own best instant with coarse code 0 but 51.2 mV with
   -1, and real idle slicers in place of the capacitance changed nothing
   (62.1 mV). The coarse DAC hung its idle units on d4 at negative codes
   (see CTLE and taps). With the DAC mended the tt lane made 0 errors in 254
   bits, inner eye 25.4 mV and 0.45 UI, the bottom slicer's the smallest
   (``build/runs/lane3_tt``, extracted).

Model eye compared with a different eye
   ``model_agreement`` compared the lane's inner eye over its 127 symbols
   with the model's peak-distortion eye, every neighbour and both aggressors
   at their worst phase. On the extraction at tt that bound was 17.8 mV
   against the lane's 25.4 mV, 30 % apart. The model now also takes each
   slicer's deterministic eye over the lane's own victim and aggressor
   symbols, the aggressors half a UI late as in the lane, and the row
   compares that: 27.9 mV at tt, 34.5 mV at ff against 29.4 mV, and at ss,
   where the lane's eyes are closed, every slicer within 4 mV of the lane
   (model on the ``lane`` runs' block results, extracted). The
   peak-distortion eye is still printed, and the margin is built on the
   statistical eye as before.

Slow corner on the extraction (open)
   At ss the extracted taps leave the lane's eye closed. The logic's CTLE
   search found no code with eight in-tolerance trim codes on the model and
   timed out, so training failed there and the lane ran at code 0 with 50
   errors in 254 bits (``build/runs/lane3_ss``, extracted), while the model
   placed each slicer's eye centre within 1.5 mV of the lane's. Peak-
   distortion eyes of the pulse deck at ss, taken at the best common instant
   of the three levels at CTLE code 2, are -3.4 mV on the extraction, 13.6 mV
   with the taps' schematic and 8.2 mV with every extracted capacitor of the
   taps removed; removing only the wiring of the three main stage 4 outputs
   gives 3.8 mV, of the stage 5 inputs 2.2 mV and of the outputs -1.4 mV
   (hand runs, ss, 100 uA, merged TIA). The drawn taps' wiring on d4 and a4
   costs the slow corner about 7 and 6 mV of eye, and the layout's diffusion
   areas the rest. Attempts recorded for ``prbs_corners`` and
   ``eye_height`` at ss, beside the earlier ones above: the decision-point
   model with the slicers' kick offsets (7 errors, schematic), and the
   coarse DAC's single switch at d4 (50 errors, extracted, training timed
   out). Less wiring on d4 and a4 in the taps' layout was tried next (see
   below), and more current in stages 4 and 5 at low power is still open.

Taps' wiring on d4 and a4 at the slow corner (not kept)
   In the merged extraction the bottom level's stage 4 output d4_06 carried
   49.9 fF and its stage 5 input a4_06 31.4 fF. Scratch extractions, each
   with one piece of wiring left out, split d4_06 as follows. The coarse
   DAC's metal3 run and the taps of its 32 unit rows came to 17.6 fF, the
   same on every level, with 8.7 fF in the run and 8.9 fF in the row taps.
   The DAC's metal4 riser added 3.5 fF and the slice's own strapping and
   drop about 7 fF. The rest was in the load units and the buses. Each load
   unit's a4 track ran 34 um on metal2, beside the unit's d4 track and over
   its resistor. This put 3.5, 5.9 and 9.2 fF from d4 to a4 at the three
   levels, and the inverting load multiplies that coupling at d4. Buses
   0.5 um apart coupled 3 to 6 fF between levels. Moving the DAC's run from
   metal3 to metal4 saved only 0.2 fF, because every row then needs a
   metal3 pad.

   Each load unit's a4 track now runs on metal4, with stacked vias at both
   drains and at the resistor end. The units' d4 tracks and the DAC's d4
   run are 0.2 um wide. The DAC risers go up on metal5, midway between the
   units' a4 tracks, and the eight load buses sit at a 1.2 um pitch. To make
   room for the buses, the slices and capacitors moved up 2.8 um. The load
   order, the units and the slices are unchanged. ``signoff run
   signoff/taps.toml`` ends SIGNOFF PASS (DRC, LVS, PEX, LEF, and the ratio
   row at 1.88 %). The cell grew from 29,163 to 29,442 um2. Total extracted
   capacitance fell from 1,109 to 1,083 fF in signoff's extraction and from
   1,096 to 1,072 fF in the merged one. The merged figures include the
   resistor bodies that are moved to their ends. The device counts did not
   change: 203 MOS instances in the schematic and in the merged extraction,
   and 716 in signoff's. From d4 to a4 the merged extraction now has 1.3,
   2.1 and 3.1 fF. Each net's total is given below in fF.

   ======  ==============  ==============  ==============  ==============
   Net     Merged before   Merged after    Signoff before  Signoff after
   ======  ==============  ==============  ==============  ==============
   d4_06   49.9            45.5            44.8            40.6
   d4_10   60.8            55.1            52.3            47.1
   d4_14   71.4            64.3            59.5            53.1
   d4_d    38.0            33.4            29.5            25.4
   a4_06   31.4            27.8            27.1            23.3
   a4_10   47.2            40.6            40.1            33.2
   a4_14   60.8            51.2            51.0            40.8
   a4_d    47.2            39.4            40.1            32.0
   ======  ==============  ==============  ==============  ==============

   The lane's pulse deck from ``build/runs/taps2_ss`` was run by hand at ss
   and 100 uA, once with the earlier merged taps and once with the new ones,
   with the merged TIA in both runs. At CTLE code 2, the peak-distortion eye
   at the best common instant of the three levels rose from -3.11 mV at
   1020 ps to -1.16 mV at 1000 ps. The bottom level's eye at its own best
   instant rose from -2.89 to -0.45 mV. The two lane runs below use the
   same bench and the extracted TIA and taps. Each compares 254 bits.

   ======  ==============================  ======  =========  ========  ============
   Corner  Run                             Errors  Inner eye  Width     CTLE code
   ======  ==============================  ======  =========  ========  ============
   ss      ``build/runs/taps2_before_ss``  50      -11.94 mV  0 UI      0, untrained
   ss      ``build/runs/taps2_ss``         49      -10.36 mV  0 UI      0, untrained
   tt      ``build/runs/taps2_before_tt``  0       25.52 mV   0.445 UI  2
   tt      ``build/runs/taps2_tt``         0       24.97 mV   0.451 UI  2
   ======  ==============================  ======  =========  ========  ============

   At ss the nominal training still timed out, so the lane ran at CTLE code
   0. The mismatch training now completes (code 3), but it had failed
   before. At tt the sampling phase moved from 744 to 732 ps. The bottom
   slicer's eye lost 0.55 mV of height and gained 0.006 UI of width. The
   ``model_centre_error`` row is missed at tt both before and after the
   change (3.60 and 3.88 mV against 3 mV).

   The change recovered about 2 mV of the slow corner's pulse eye. The
   earlier hand runs gave 13.6 mV with the taps' schematic (see Slow corner
   on the extraction), and most of that gap remains. The coarse DAC is now
   the largest part of d4_06, with 17.2 of its 45.5 fF, and the same
   17.2 fF sits on every level. Placing the DAC's unit rows together, with
   the logic rows below them, would shorten its run from 97 to 64 um. Scaled
   by length, that saves about 3 fF, and the 32 row taps would remain. The
   next options are to move the DAC beside stage 4 or to put more current
   in stages 4 and 5 at low power.

   In the whole CI run on the new taps (``.ci/run`` on a clean clone, TIA
   and taps extracted) the lane at ss made 49 errors, while the model bench
   at tt and 200 uA trained the top level of the fixed-seed mismatch draw
   onto its coarse code 6.0 mV below the eye centre, after a light run cut
   by the range end, so ``margin_200ua`` fell from 9.12 to 4.29 mV against
   5 mV, and the scan read 3.36 mV from the model's map at tt against
   2.40 mV before. The change bought 2 mV of pulse eye at ss and no
   decoded symbol there, so the taps went back to the earlier drawing. The
   coarse centring's 6 mV is the training's own weakness at a cut light
   run (see Receive logic), and the wiring cut stays the first step toward
   the slow corner once the training centres a cut run better.

Slow corner after its sizing and the redrawn taps (open)
   With the TIA's stages 2 and 3 and the CTLE sized at ss with peaking in
   their loads, the bottom stage 4 of 5 unit drivers and the taps redrawn,
   the model bench at ss trains in 11,822 word clocks at CTLE code 2, where
   it timed out before, and the pulse eye there is 21.27 mV against the
   22 mV of the eye budget (``build/runs/b_model_ss``, TIA and taps
   extracted). The lane at ss decodes all but one of 254 bits, with a worst
   inner eye of 12.44 mV and 0.41 UI (``build/runs/b_lane_ss``). The one
   error is the bottom slicer of phase 0 on symbol 26, a level 0 between two
   level 3 symbols, whose input read -1.80 mV at its instant and was decided
   high: the worst pattern of intersymbol interference, on the slicer whose
   lane centre sits 4.3 mV above the model's. On the taps' schematic the
   same lane made no error (13.97 mV, ``build/runs/a_lane_ss``).

   Attempts at the last error, beside those on the pulse eye in the TIA
   section: training the lane on the model with the kick deck's offsets
   (-1.50, -1.50 and -1.38 mV) made the same one error with a 12.46 mV eye
   (``build/runs/c_lane_ss_kick``), and the ref switches replaced by shorts
   gave each slicer's eye 2 to 3 mV more on the taps' schematic at ss
   (hand run) but are what holds the systematic offset within 2 mV.

Lane trained without the kick deck
   The lane and scan roles now train on the model without the kick deck's
   offsets, which saves the deck's 110 to 150 CPU s at every lane point.
   The model role still runs it at 100 and 400 uA, where
   ``systematic_offset`` is judged and the margin's training takes the
   offsets. With the ref switches the offsets are at most 1.5 mV at every
   corner and power, and the slow lane above made the same error either way.

Lane deck at a larger step (not kept)
   With the cap on the lane deck's time step at 20 and 25 ps in place of
   15 ps, the typical lane deck on the former cells took 338 and 316 CPU s
   against 358 s and 4,582 and 3,921 time points against 5,561, and read
   the same data, but the slicer inputs at the sampling instants moved by
   0.3 to 0.5 mV rms and up to 1.7 mV (hand runs of ``build/runs/
   base_lane_tt``'s deck). Most of the time goes into the Newton iterations
   at the clock edges, so the step was left at 0.03 UI.

CI cost under load
   The same typical lane point cost 455 CPU s with five simulations
   running on the 8-core machine and 690 to 710 s with nine, and the whole
   ``signoff run signoff/lane.toml`` with seven jobs beside two other runs
   took 179 CPU minutes. ``make test`` now runs ``signoff run`` with four
   jobs, and the whole ``.ci/run`` took 8,773 CPU s (146.2 CPU minutes) in
   44.5 minutes, with the flow at 966 CPU s against 1,536 s under the
   heavier load. With the well bias, and a lane point more, it took 7,953
   CPU s (132.5 CPU minutes) in 38.3 minutes, the lane points 381 to 441
   CPU s of ngspice against 523 to 647 s and the flow 1,058 s; only one
   hand deck of 7 CPU s shared the machine then. On another 8-core machine,
   with only the taps' metal1 spacing changed and nothing else simulating, it
   took 10,421 CPU s (173.7 CPU minutes) in 50.6 minutes: the lane points
   515 to 605 s and the flow 1,488 s, 1.2 to 1.4 times the same work on the
   first machine; on two cores of its speed that is at least 87 minutes,
   inside the plan's 100 minutes and about 200 CPU minutes.

Model-row fault no longer crosses its row (open)
   The fault ``middle_bypass_on_dummy`` lifts the middle level's stage 4
   bypass capacitor to the dummy slice. With the gate resistors' peaking in
   stage 3 and the CTLE the front end carries most of the boost, so the slip
   took ``margin_200ua`` only from 14.08 to 7.91 mV at tt, above its 5 mV
   limit (``.ci/run``), and from 14.29 to 8.20 mV with the well bias. Lifting the top or the bottom level's capacitor in
   the taps' schematic instead left 7.0 and 6.7 mV (hand model runs at tt and
   200 uA). The fault stays in and is listed until a slip that takes the row
   below its limit is chosen.

Slicer noise below the noise deck's resolution at 50 uA
   At tt and 50 uA the slicer figures deck's noise decisions mixed at one
   offset alone (11 of 12 low at -0.39 mV, every one high at +0.39 mV). The
   likelihood then keeps rising with the fit's slope, and the probit stopped
   on a singular information matrix, a message that named the fit and not
   the data. The probit now refuses such decisions as noise below the
   offsets' resolution, and a test holds that case. The model bench then
   stopped there, so ``margin_50ua``, a stretch row, was not measured at tt.
   With the well bias the same refusal came at tt and 100 uA (2 of 12 high at
   -0.45 mV, all high at +0.45 mV, the other four offsets unmixed), which
   stopped the ``lane`` bench. The noise decisions now sit at 1, 1.5 and
   0.5 times the guess on slicers 0, 1 and 2, where they mix, in place of
   1.5, 2.5 and 2 times. Every point of the lane configuration then fitted
   its noise in ``.ci/run``, tt at 50 uA among them (0.258 mV rms, standard
   error 0.050 mV), and ``margin_50ua`` reads -14.94 mV there.

Aggressors in the eye centre
   The model took each slicer's eye centre over the lane's victim symbols
   alone, so other aggressor seeds moved the lane's centres by up to 2.0 mV
   and the model's not at all. With both clocks held low, so that the lane's
   slicers sit idle as in the model's decks, holding the aggressors at their
   mean moved the lane's centres at tt and 100 uA by -0.35, +0.99, -1.05,
   -0.47, +0.69 and -0.49 mV (slicers 0 to 5, hand lane decks on the merged
   extraction). The model now adds both aggressors' own PRBS7 symbols at the
   lane's delay, through the crosstalk taps it already used for the pattern
   eye, and predicts -0.22, +0.50, -1.00, -0.52, +0.98 and -0.40 mV. With
   the seeds 0x33 and 0x4b the idle lane and the model differ by at most
   0.13 mV, and the idle lane's centres lie within 1.06 mV of the model's.

Eye centre and the slicers' kick (open)
   The rest of the gap between the lane's eye centres and the model's is the
   slicers' kick at the sampling instant. Clocked against idle, the centres
   at tt and 100 uA moved by +2.47, +1.81, +1.08, +2.60, +1.20 and +2.03 mV,
   while the time average of every tap and of ``ref`` moved by under
   0.02 mV, so the model has no DC shift to carry. Within 100 ps of each
   clock edge the taps swing by about -10 to +11 mV against ``ref``: the
   other phase's reset closes the eye just after the crossing, and the
   slicer's own regeneration opens it from about the aperture on. With only
   phase 0 clocked, its own kick moved its centres by -1.3 to -1.7 mV, and
   phase 0's reset seen at phase 1's instants by +2.8 to +4.8 mV. The kick
   deck's flip points (-0.12 to -0.38 mV at tt) do not predict that
   waveform shift. Hand lane decks on the merged extraction of the former
   cells, ``build/runs/base_lane_tt`` and copies of its deck.

   On the slow corner's cells the measured eye is steeper in time. At tt
   the worst slicer's eye read 14.4, 21.7 and 28.4 mV at 90, 99 and 110 ps
   after the crossing (aperture 99 ps), about 0.7 mV a picosecond, against
   0.3 mV on the former cells, and the lane's eye (21.75 mV) sits 30 % under
   the model's pattern eye (31.0 mV at CTLE code 3), so ``model_agreement``
   and ``model_centre_error`` are missed at tt as well (``build/runs/
   b_lane_tt``, extracted). The ref switches are not the cause: the same
   deck with each switch replaced by a short gave the same worst eye,
   21.7 mV (hand run). A measure of the eye that the slicer integrates over
   its sampling window, in place of the waveform at one instant, is the
   next step, and the model carries no kick.

Eye centre at 400 uA (open)
   At 400 uA the lane's centres lie 16.6 to 21.3 mV under the model's
   (``build/runs/centre_base_400``, former cells). The kick gives -7.5 to
   -10.1 mV of it (clocked against idle). The coarse LSB, measured in the
   dark, gives -2.5 to -4.1 mV: hand DC sweeps at the decision points with
   the trained codes (-3, -3, -6) moved the slicer inputs by 0.57 of the
   dark LSB times the code (1.09 at 100 uA), so at 400 uA the logic also
   trains its coarse codes on an LSB 1.75 times the real one. The model's
   linearisation at the decision point gives the rest, -3.1 to -9.5 mV: the
   DC curve's midpoint between adjacent settled symbols lies 20, 7 and 4 mV
   under the threshold input at 400 uA (0.2 to 0.4 mV at 100 uA).

Singular matrices in the lane under KLU
   On the redrawn cells the lane deck's operating point met singular
   matrices before gmin stepping recovered, at the slicers' ref pins at ss
   and at ``ck180`` and a coarse code input at ff, and the bench refuses any
   singular matrix. A 100 Gohm node shunt cleared the first but moved one
   into the slicer figures deck at ss, and a ``.nodeset`` of the ref pins
   cleared it but not the fast corner's. The same decks under the default
   sparse solver meet none at tt, ss, ff and 400 uA, so the lane deck no
   longer sets KLU. An 8 ns cut of the fast lane deck took 60.5 CPU s
   against 53.8 s under KLU (hand runs).

Slow transistors, cold and low supply
-------------------------------------

Figures in this section come from single-bench runs of the lane
configuration at ss, wcs passives, -10 C and 1.14 V, with the TIA and the
taps extracted and merged and the other cells from their schematics, and
from hand decks copied from their run folders.

Lane bench stopped at slow and cold
   With every PMOS body on its supply the ``lane`` bench stopped in its
   slicer figures deck: of the inputs from 0.1 to 5 mV only two resolved
   before the SR latch's window closed. The pulse deck's eye was 5.19 mV at
   the best CTLE code, against 21.27 mV at ss and 95 C
   (``build/runs/base_sscold``). The self-biased inverters lose their
   overdrive when the thresholds rise with cooling and the supply stays at
   1.14 V. A unit inverter of the chains (20 um, input tied to output) draws
   333 uA at tt, 179 uA at ss and 95 C and 81 uA at ss and -10 C (one-device
   operating points), and the slicer's latch is made of the same devices.
   Every stage wider gains nothing here, because the stages load each other
   and their bandwidth follows the overdrive, not the width.

Forward-biased wells
   The PMOS of the front end and of the slicers now sit in n-wells that a
   ``well_bias`` cell biases, one on ``vdda`` for the front end and one on
   ``vddd`` for the slicers. A replica inverter in the served well is
   compared with a current made from ``iref``. Where the replica falls
   short, the cell pulls the well below the supply, at most 10 uA through
   45 kohm, and the forward body bias lowers every PMOS threshold in it. The
   mean sense and its mirror keep their own well on ``vdda``, and their
   ratio does not depend on it. A fixed well in hand pulse decks at slow and
   cold gave these eyes of the top level at its own instant, best code:

   =====================  ========
   well below the supply  eye (mV)
   =====================  ========
   0                      5.2
   0.2 V                  14.6
   0.3 V                  18.9
   0.4 V                  23.4
   0.5 V                  27.6
   =====================  ========

   At -10 C and 1.14 V the cell sets the front end's well 399 mV below
   ``vdda`` with slow transistors, 0.95 mV with typical and 0.30 mV with fast
   ones (``frontend`` bench, ``build/runs/fe_cold``). Each cell draws about
   0.2 mW at tt, so the lane's energy there rose from 7.92 to 8.01 pJ/bit
   (``lane`` bench at tt, ``build/runs/lane_tt``).

   In ``.ci/run`` the ``frontend`` bench sets the well 0.68 mV below
   ``vdda`` at tt, 24.6 mV at ss and 95 C and 0.14 mV at ff. At ss, -10 C
   and 1.14 V the ``lane`` bench decoded 254 bits with 0 errors, with a worst
   inner eye of 12.73 mV and 0.398 UI (the middle slicer of phase 0), a
   pulse eye of 22.12 mV at CTLE code 2 and 4.08 pJ/bit. At ss and 95 C it
   still makes the one error it made before (symbol 26, a level 0 between two
   level 3 symbols, read as a level 1), with a worst eye of 13.18 mV against
   12.8 mV before. Every row that was met before at tt, ss and ff is met
   again.

Trim yield at ff moved with the mismatch draws
   In the same ``.ci/run`` the trim yield at ff fell from 97 % to 83 and
   84.5 % at 100 and 400 uA, and at tt and 100 uA from 98.5 to 97 %; ss
   stays at 100 % and tt at 400 uA at 99.5 %. The draws lost at ff (34 and
   31 of 200) all fail in the dark loop with a level beyond its coarse and
   trim ranges. The sweep draws each chain's offset from the model bench's
   sigma, which comes from six fixed-seed mismatch samples: 98.9, 77.5 and
   53.7 mV at ff against 53.9, 42.6 and 28.7 mV at tt, a ratio of 1.8, while
   the ``chain`` bench's 30 samples give 53.7 against 41.2 uA, a ratio of
   1.3, and barely moved with the well bias (54.3 and 39.8 uA before). The
   well bias cell adds devices to every front end, and so changes which
   draw each device takes. A hand copy of the ff point's deck with each
   front end's well tied to ``vdda`` and no well bias cell gave 109.7, 83.6
   and 84.4 mV. Six samples therefore leave the yield at ff to the order of
   the draws; more samples in the model bench would settle it and were not
   run here.

Singular matrix after a .noise run
   With the well bias in the decks, the slicer figures deck at tt and the
   timing deck at slow and cold stopped on a singular matrix at a PMOS noise
   node, in the direct Newton step of an operating point that followed a
   ``.noise`` run. Gmin stepping then solved the same point, and the same
   decks with the well tied to the supply met no such step. The cell's
   resistor first lay over the substrate, beyond the model's voltage range to
   its body, and is now drawn over an n-well at the supply, which cleared the
   tt deck only. Every deck the bench writes now starts its operating points
   with gmin stepping (``.option noopiter``), which gave the same figures to
   the last digit in both decks.

Crossed corners
---------------

The ``frontend`` bench was run once outside CI at four crossings of the
specification's ranges, and the ``model`` bench at one point of one of them:
slow and cold (ss, 1.14 V, -10 C, wcs passives), fast and hot at low supply
(ff, 1.14 V, 95 C, bcs passives), and the passives crossed against the
transistors (ss with bcs passives at 1.14 V and 95 C, ff with wcs passives at
1.26 V and -10 C). The runs use ``signoff/dev_crossed.toml`` (not committed),
a copy of the lane configuration with these four corners. A configuration
with other corners may not include the locked limits, so it carries copies of
the rows ``rlm``, ``threshold_error``, ``margin`` and ``training`` and of the
project rows ``coarse_range`` and ``mirror_error``. The TIA and the taps are
the merged extraction, the other cells their schematics. Each corner's
``frontend`` run is ``build/runs/crossed_fe_CORNER``.

=================  ==========================  =======  ============  ======
crossing           threshold error (%)         rlm      coarse range  mirror
                   100 / 200 / 400 uA          400 uA   400 uA (uA)   (%)
=================  ==========================  =======  ============  ======
slow and cold      36.5 / 29.0 / 21.6          0.52     35.6          0.11
fast, hot, 1.14 V  28.2 / 20.3 / 25.0          0.85     54.6          0.59
ss, bcs passives   6.2 / 3.9 / 9.0             0.92     55.9          0.22
ff, wcs passives   2.4 / 8.4 / 17.7            0.91     40.9          0.13
=================  ==========================  =======  ============  ======

Outer thresholds at slow and cold (open)
   At slow and cold and 100 uA the bottom threshold lies 35.7 % of a spacing
   above its midpoint and the top one 36.5 % below, while the middle one is
   0.07 % off. A copy of the run's deck split each error into the terms of
   the architecture (``build/runs/probe``, not committed): the offset dV
   between the CTLE output's zero-current level and stage 4's pivot, which
   moves a threshold by (1 - k) dV / Z in photocurrent and so spares the
   middle one; the stage 4 ratio, taken from the CTLE level at each
   crossing against the dummy's; the mirror and dummy, taken as the main
   current that gives the dummy's CTLE level; and the rest, which is the
   main chain's curvature. The pivot is where a tap equals ``ref`` with
   both inputs of a second taps instance tied together.

   ==========  =======  =======  =========  =======  =======  =======  =======
   corner      dV (mV)  Z (ohm)  threshold  error    dV       ratio    rest
   ==========  =======  =======  =========  =======  =======  =======  =======
   tt          -1.1     372      bottom     +4.0     +3.6     +2.2     -1.9
   tt          -1.1     372      top        -1.8     -3.6     -1.9     +3.6
   ss          -0.5     414      bottom     +2.7     +1.5     +2.8     -1.7
   ss          -0.5     414      top        -1.4     -1.5     -3.0     +2.9
   ff          +1.3     334      bottom     -4.2     -4.7     +1.7     -1.4
   ff          +1.3     334      top        +7.7     +4.7     -1.2     +3.8
   slow, cold  -14.6    508      bottom     +35.7    +33.3    +3.1     -0.8
   slow, cold  -14.6    508      top        -36.5    -33.0    -4.0     +0.4
   fast, hot   +6.2     305      bottom     -21.3    -23.6    +2.4     -1.0
   fast, hot   +6.2     305      top        +28.2    +24.0    -2.0     +4.1
   ==========  =======  =======  =========  =======  =======  =======  =======

   Errors and terms are in percent of the spacing at 100 uA, positive
   above the midpoint. The mirror and dummy add 0.5 % or less except at
   fast and hot (0.9 % at the bottom, 1.5 % at the middle and 2.1 % at the
   top), where the mirror is 0.59 % off. Stage 4's ratio is 0.3 to 2.1 %
   off, and the rest is the curvature between zero and the threshold. The
   dV term is the one that moves. The zero-current levels are:

   ==========  ==========  ===========  ==============
   corner      TIA output  CTLE output  stage 4 pivot
               (mV)        (mV)         (mV)
   ==========  ==========  ===========  ==============
   tt          574.3       551.1        552.2
   ss          543.0       516.3        516.8
   ff          601.4       588.1        586.8
   slow, cold  551.3       515.7        530.2
   fast, hot   540.4       524.4        518.2
   ==========  ==========  ===========  ==============

   Stage 4's pivot sits 21 to 26 mV below the TIA's zero level at tt, ss,
   slow and cold and fast and hot, and the CTLE output 23 to 27 mV at tt
   and ss. Cooling the slow corner from 95 to -10 C, with process, supply
   and passives unchanged, takes the CTLE output 8.8 mV further below the
   TIA's level and brings the pivot 5.1 mV closer to it, so dV moves by
   -14.0 mV. The two levels come from different inverters: the CTLE half
   is a 0.25 um pair with equal 366 ohm degeneration over a 0.13 um diode
   load, and stage 4 a 0.13 um driver with 83 and 366 ohm, so their levels
   need not follow each other over temperature. At Z = 508 ohm the term is 11.5 uA at each
   outer threshold against a 33 uA spacing. It is a fixed current, so the
   coarse DAC cancels it at every power, at the cost of 7.6 of its 1.51 uA
   steps. A stage 4 pivot that follows the CTLE's zero level, for example
   stage 4 built from the CTLE half's inverter or the reverse, would mend
   the row; it changes the drawn taps or the CTLE and every row would have
   to be run again, so it was not tried. The case stays on the pending list.

Level mismatch at slow and cold at 400 uA (open)
   The level-mismatch ratio is 0.52 at 400 uA. The transimpedance to the
   CTLE output is 524 ohm there against 0.4 kohm in the plan, so the peak
   of 533 uA lies about 280 mV from the zero-current level, where the plan
   allows 230 mV from the pivot, and the main chain compresses. At 400 uA the bottom
   threshold's error is 21.6 %, of which 8.4 % is that curvature.

Fast and hot at low supply, and wcs passives at ff (open)
   At fast and hot dV is +6.2 mV, the other sign, and gives 28.2 % at the
   top threshold at 100 uA, with the mirror 0.59 % off against 0.5 %. With
   wcs passives at ff the top threshold's error of 17.7 % at 400 uA comes
   from the stage 4 ratio (2.4 % high, 8.2 % of a spacing) and the main
   chain's curvature (9.9 %), with dV at -0.6 mV. The coarse range there
   is 40.9 uA at 400 uA, just inside 40 uA, and 35.6 uA at slow and cold.

Light loop at slow and cold at 400 uA
   The ``model`` bench at slow and cold and 400 uA
   (``build/runs/crossed_model_slow_cold_400``, TIA and taps extracted,
   238.6 CPU s of simulation) trained both the nominal front end and the
   seed-7 mismatch draw with no flag, in 17,072 and 17,387 word clocks, at
   CTLE code 3 with coarse codes -10, -2 and +2. The model's eye is closed
   at every code: at 1e-12, with 3 ps rms jitter and 0.45 mV of slicer
   noise, its margin is -83.7 mV at code 3 and -60.3 mV at its own best
   code 1, where the inner eyes are -108.0, -25.6 and -48.2 mV (bottom,
   middle, top). About their decision points the bottom level's first
   post-cursor is 0.26 of its cursor and the top level's -0.15 at code 1,
   against 0.05 and -0.03 at the mean. The light loop thus finishes on an
   eye that the model gives as closed. The training time does not show it,
   and no row holds the margin at 400 uA.

Slicer and demux at the crossed corners (open)
   The ``slicer`` bench and the demux bit-order test were run once outside CI
   at the four crossings listed under "Crossed corners" in the design notes,
   from the same uncommitted configuration. The slicer bench simulates the
   slicer and bias schematics with fixed-seed mismatch. ``signoff sim`` takes
   no fewer than two samples, so each crossing has samples 1 and 2 (seeds 1
   and 2) and the table gives the worse of the two. The configuration carries
   copies of the rows ``slicer_offset``, ``slicer_resolve`` and
   ``trim_range``, and lists ``offset_mv`` as printed, because a trimmed
   offset of 0.08 to 0.23 mV is real at slow and cold, where one LSB is
   0.4 mV. The demux test runs the clock buffer, Gray decoder and demux
   schematics. To run it at a crossing, you give it a name, the kit sections,
   the temperature and the supply (for example ``tclsh tests/demux_order.tcl
   ss_bcs mos_ss res_bcs cap_bcs 95 1.14``). The offset after trim is met at
   every crossing and the demux keeps its bit order for both ``rst``
   releases at every crossing. The trim range is missed at every crossing,
   by 53.6 to 84.6 mV. The resolve time is missed at three of them. At slow
   and cold, 1 mV at one end of the DAC is not resolved within the clock
   phase in each sample, so the bench prints 1000 ps. The runs there that do
   resolve take 453 to 505 ps. Both cold crossings have the smallest LSB and
   so the smallest range. The largest raw offset seen, 30.9 mV at fast and
   hot, was still trimmed to 2.4 mV.

   =================  ========  ==========  ===========  =========  ===========
   crossing           offset    resolve     trim range   LSB        demux data
                      (mV)      (ps)        (mV)         (mV)       change (ns)
   =================  ========  ==========  ===========  =========  ===========
   slow and cold      0.23      1000        24.4         0.38-0.47  2.120-2.629
   fast, hot, 1.14 V  2.42      289.6       47.4         0.75-1.00  2.085-2.589
   ss, bcs passives   0.86      471.8       55.4         0.87-1.08  2.127-2.636
   ff, wcs passives   0.55      234.8       32.7         0.52-0.60  2.067-2.570
   limit              10 max    250 max     109 min
   =================  ========  ==========  ===========  =========  ===========

   Against its limit, the resolve time is 39.6 ps over at fast and hot and
   221.8 ps over with ss and bcs passives, and it meets the limit by 15.2 ps
   with ff and wcs passives. The trim range is 84.6, 61.6, 53.6 and 76.3 mV
   short, in the order of the table. Both rows are already missed at the ss
   corner (463 to 488 ps and 50 to 59 mV). The demux data changes stay
   inside the flow's input delays of 2.06 to 2.64 ns, by 4 ps at the latest
   (ss with bcs passives) and 7 ps at the earliest (ff with wcs passives).
   Each crossing's slicer run is ``build/runs/crossed_slicer_CORNER`` and
   its demux run is ``build/tests/demux/CORNER``, where CORNER is
   ``slow_cold``, ``fast_hot_low``, ``ss_bcs`` or ``ff_wcs``.

Receive logic
-------------

Figures in this section come from the logic on the sampled front-end model
in the ``logic`` bench (Verilator), with hand-written parameter files.

Midpoint of a truncated sweep
   At 400 uA the bottom eye (188 mV on the model) is wider than the slicer
   trim's span (154 mV), so its sweep started inside the eye and its
   midpoint sat 30 mV from the eye's centre. A run that touches either end
   of the trim range now hands the level to a sweep of its coarse code with
   both slicers at their dark trims, and the same case lands 3.9 mV from
   the centre.

Sweep-end flag expected from the worst-case eye
   The bench first expected the sweep-end flag from the worst-case eye
   edges, but a count within tolerance still passes with four symbols of 128
   on the wrong side, so a passing run reaches past the worst-case edge. The
   bench now takes the sixth extreme of each side as the outer limit and
   leaves the band between as undecided.

Front-end model as a class
   Icarus 13 keeps a single element for every array inside a class, stops on
   method calls inside loops in class methods and has no ``string.getc``. The
   model is a module with function-scope loop variables, which both
   simulators run with the same decisions.

Verilator build of 240 s
   Verilator inlined every model function at each call site, and a dozen
   bench tasks calling the model made 13 MB of C++. Model calls now go
   through one bench process and loops stay rolled (``--unroll-count 1``),
   and the build takes about 60 CPU s.

Dark-loop snapshot read the parked codes
   The codes leave the trainer one clock after ``dark_req`` falls, so the
   bench's snapshot of the dark codes read the parked ones. It now samples
   two clocks later.

Thresholds trained at 400 uA miss the 100 uA eye (open)
   The light loop centres each slicer on the eye it sees. With residual ISI
   an outer eye's centre is pulled toward the middle of the constellation by
   about the ISI fraction times the spacing, and that shift scales with
   power while the trims do not. On the hand-written model the top slicers
   land 13.4 and 13.6 mV and the bottom slicers 11.5 and 17.9 mV from their
   100 uA eye centres, with 2,832 errors in 64,032 bits. The bench keeps
   this case as a listed miss. A threshold term that follows the mean,
   retraining after a power change, or a light loop that centres for the
   lowest power would each answer it; none was tried.

Outer trims at the end of their range at 400 uA
   With the codes that the logic trained on the model, the lane at tt and
   400 uA made 63 errors in 254 bits with a 55.6 mV inner eye (``lane``
   bench, schematic). The light loop had left the bottom and top trims of
   both phases at +63, the end of their range, with range and sweep-end
   flags set. The cause was the sampled front end's fixed offset per level
   (see the statistical model's notes). With each level's taps scaled so
   that its threshold follows the mean, the logic trained in 18,731 word
   clocks, and the same lane made 0 errors in 254 bits with a 62.8 mV,
   0.58 UI inner eye and 11.9 % model agreement (``lane`` bench at tt and
   400 uA in ``.ci/run``, schematic, 940 CPU s).

CTLE search on both outer slicers (not kept)
   The CTLE search judges the top slicer, and at ss and ff at 100 uA it
   keeps code 3 where the model's worst slicer, the bottom one, prefers
   code 1. A search that swept the bottom and top slicers of both phases
   together and kept the code whose narrower level had the widest run
   still picked code 3 at ss and ff with nominal devices on the model
   bench's block results (seed 7 moved from code 1 to 2 at ff), took 1,000
   to 3,000 more word clocks and was not kept. On the sampled model's own
   eye over one PRBS7 period code 2 is wider than code 3 at ss on both
   outer levels. The search counts a trim code in tolerance while the
   slicer's count of ones stays within 1/32 of the symbols of its target,
   so it measures the eye at about a 3 % error rate: at ss the top slicers'
   runs were 12, 17, 18 and 19 codes at codes 0 to 3, while the worst-case
   eye over the pattern is 16.4, 17.6 and 15.0 codes at codes 1 to 3. The
   rare patterns that close code 3's eye do not show in such a count. A
   search with a tolerance of one count in 128 (about 0.8 %) then picked
   code 2 at ss and code 1 at tt and at 400 uA, as the model prefers or
   closer to it, but kept code 3 at ff and timed out at ss at 50 uA, where
   a tolerance of none timed out at every corner at 100 uA too. A
   tolerance of 2 in 128 picked code 2 at ss and ff, but the ss lane at
   code 2 closed its bottom eye (-0.3 mV, 8 errors in 254 bits), where the
   light loop's tolerance picks code 1 and leaves it 9.8 mV (6 errors), so
   the search keeps the light loop's tolerance (``lane`` bench, schematic,
   slicer with its DAC held in reset). The bottom eye at ss is the one
   that decides, and the search, which judges the top slicer, cannot see
   it.

Flags counted as failure where no code was short
   The model bench printed no training time for a time-out or no signal
   but took every other flag as harmless, and counting all flags as failure
   was no answer either: at 400 uA the bottom eye is wider than the slicer
   DAC's span, so every die sets sweep-end flags. The verdict now comes
   from the dark loop. A level whose coarse search and the dark search of
   one of its slicers both end at a range end stops training with the
   training-failed flag, and the light loop's range flags only inform. In
   the tt yield sweep at 100 uA (``model`` bench, merged extraction of the
   TIA and the taps, ``build/runs/model_tt``) 52 of 200 draws fail this
   way, in about 1,060 word clocks each. Seed 1179, with a level 0 chain
   offset of 110.5 mV (1.5 sigma, past the 102 mV coarse range), trains
   with the coarse range flag and sweep-end flags and leaves the bottom
   thresholds 0.1 mV above the inner eye's edge, which the trim yield
   counts as lost.

Scan's first error ahead of the model's map
   The scan stops at the first word with an error, while the model's map
   puts each edge where one error is expected in a window. At WINDOW's
   reset value of 16 words the rate rises slowly near that point, over
   several codes, and each of those codes has its own chance of an error,
   so the scan stopped early and read up to 5.1 mV short of the model
   (seed 7 at 100 uA on the block results of ``build/runs/model_tt``,
   logic bench with ``+scan`` and ``eyemodel --trained`` by hand). A longer
   window steepens the edge: the worst difference was 2.3, 2.6 and 3.6 mV
   with 64, 128 and 255 words a code. The model bench scans with 128
   words. With noise seeds 2, 3 and 5 in place of 1 the same scan gave
   3.5, 1.7 and 1.6 mV, so the comparison carries about 1 mV of the scan's
   own spread against the 3 mV row, always in the direction of a smaller
   scanned margin.

Scan short of the model's map at tt (aggressors open)
   With seed 7 and 128 words (4,096 bits) a code, the scan read up to
   3.90 mV short of the model's map at tt (slicer 1 above, 11.04 mV against
   14.94 mV) and 2.58 mV at ff. These runs use the model bench block results
   of a CI run at tt and ff at 100 uA with extracted TIA and taps
   (``build/runs/ci_model_tt`` and ``build/runs/ci_model_ff``), with the logic
   bench and ``eyemodel --trained`` run by hand. With noise seeds 1 to 8 the
   worst difference was 1.9 to 3.9 mV at tt and 2.4 to 4.4 mV at ff. Over
   the 48 directions of each side at tt, the scan read on average 1.1 mV
   short above and 0.4 mV short below.

   A Python replica of the sampled front end gave the expected error count
   at every code over the PRBS7 period. The 96 directions of the eight tt
   scans are spread as the first-error walk that it predicts. Their mean
   rank in the walk's distribution was 0.50, with 7 below 5 % and 10 above
   95 %.
   Slicer 1 above in the CI run is a 2 % tail, and its walk's median is
   13.44 mV. Three effects lie between that median and the map's 14.94 mV.
   The walk stops at its first error, 0.6 to 1.7 mV inside the code where
   one error is expected (0.9 mV here). PRBS7 holds 31 symbols of level 0
   and 32 of each other level, so the mean filter settles 0.39 uA high and
   lowers every slicer input by 0.56 mV at tt (0.66 mV at ff). The mean
   filter's ripple takes 0.1 to 0.4 mV more. With the mean settled, the
   replica's slicer 1 reaches one expected error at 14.63 and 15.07 mV,
   against 14.58 and 14.94 mV in the statistical eye. This rules out the
   side-rate conversion, the Gray decoder and the checker's count for a
   moved middle slicer. The dead zone (7e-5 mV at tt) and the kick
   offsets, which both models take alike, play no part.

   The map now predicts what the scan reads, and no longer gives the code
   where one error is expected. It walks the codes from the trained code
   as the scan does, takes the median reading (the codes passed before the
   expected errors sum to ln 2) and moves the eye by the pattern's mean.
   ``scan_error_mv`` of the CI draw becomes 2.40 mV at tt (was 3.90) and
   1.42 mV at ff (was 2.58). With noise seeds 1 to 8 it is 1.9 to 3.8 mV at
   tt and 1.4 to 4.3 mV at ff.

   Most of what remains comes from the aggressors, and this part is open.
   The sampled front end runs both aggressors on the victim's PRBS7 in
   lock-step, so every aggressor symbol is fixed by the victim's place in
   the period. In the replica at tt this leaves the bottom slicers 1.9 to
   2.1 mV wider in both directions than with random aggressors (slicer 0
   below, 16.43 against 14.50 mV). With random aggressors, the replica
   agrees with the statistical eye to 0.6 mV at tt and 0.8 mV at ff.
   With PRBS15 aggressors half a period apart and the new map, the scans
   gave 1.4 to 2.4 mV at tt (noise seeds 1 to 7) and 0.6 to 2.0 mV at ff
   (noise seeds 1 to 8). The old map with the same aggressors gave 4.1 to
   5.0 mV at tt. That change was not kept, for two reasons. The logic then
   picks CTLE code 3 where the testbench reckons code 2 in
   ``sweep_100ua_seed100``, ``noisy_100ua_seed202`` and
   ``noisy_100ua_seed208``. Also, the trained margin of the CI draw at tt
   falls from -1.41 to -4.80 mV, while noise seeds 2 to 7 give -3.8 to
   -5.8 mV with either kind of aggressor.

   At tt, noise seed 8 with PRBS15 aggressors trained slicer 0 at trim -34,
   21 mV below its eye and with no flag. Every margin of that scan therefore
   read 0 (see "Flagless training below the bottom eye").

Margin walk of a bottom slicer on the transistor lane
   ``make lane_scan`` walks one slicer's trim on the transistor lane at tt
   with the victim at 100 uA OMA and 2 GBd and both aggressors at 400 uA
   (``scan`` bench, ``build/runs/lane_scan``, TIA and taps extracted, the
   other cells schematic). The lane starts from the codes that the logic
   trains on the model's nominal front end (CTLE code 2) and steps the
   slicer's trim one code at a time down and up until a code counts a bit
   error. Each code holds 20 symbols of the running PRBS7, of which the
   last 16 are compared (32 bits, 8 decisions of the walked slicer), and
   every deck after the first begins with one segment at the last code
   found error-free. Codes are turned into mV with the 0.480 mV trim step
   that the bench measured at the corner. The model's figures are for the
   same slicer at the same codes: the logic's scan on the model at 128
   words a code, and the model's map of what that scan reads, which
   assumes 3 ps rms of jitter and the model's noise.

   The recorded run walked ``trim3``, the bottom slicer of phase 1, whose
   eye was the smallest of the six over the first walk's 340 symbols
   (23.1 mV). Two decks of 374 symbols ran each way, 3,644 CPU s in all.
   The run used the taps with the wiring cut on d4 and a4 (see Layout),
   which was taken back after it, and the walk was not repeated on the
   earlier drawing.

   ==========================================  ================  ================
   figure                                      below             above
   ==========================================  ================  ================
   trained code                                +7                +7
   last error-free code, lane                  -13               +26
   first failing code, lane                    -14               +27
   margin, lane, codes and mV                  20, 9.60          19, 9.12
   margin, logic's scan on the model           23, 11.04         22, 10.56
   margin, model's map of the scan, mV         9.60              8.64
   ==========================================  ================  ================

   The lane is noiseless in transient, while the model's map includes the
   noise at the scan's error ratio of 2.4e-4, so the two agree to 0.5 mV by
   a coincidence of two errors: the lane sees each code over 8 decisions
   only, and its edge is where the worst pattern first lands in a segment.
   Below, codes -14, -15, -16 and -18 each erred once and -17 and -19 to
   -24 did not. Above, +27 erred once and +28 to +39 did not, so the upper
   edge is known only as the first code that met the worst pattern. A
   window that always holds the worst pattern would fix the edge, and is
   not built.

   The first walks, on ``trim0`` with an earlier form of the counting,
   failed in two ways. With 18 symbols a code and a deck's first segment
   counted at its new code, the first errors came at -10 on the first
   segment of the second deck below and at +36 above (3,175 CPU s). The
   errors at -10 were taken for the lead-in's effect, so the next run left
   each deck's first segment out of the count and read -17 and -18 below.
   In its waveforms that segment's errors at -9 had the same -7.0 mV
   slicer input as the later errors at -21 and -22, the worst pattern (a
   level 0 right after a level 3), not the lead-in. Every segment now
   counts against its code, and 4 symbols are left out after each step.
   Over the same 340 symbols ``trim0``'s eye was 25.1 mV against
   ``trim3``'s 24.0 mV, so the walk moved to ``trim3``.

Flagless training below the bottom eye (open)
   Draw 1145 of the tt yield sweep at 100 uA trained with no flag and left
   slicer 0 19.7 mV below its bottom eye, and seed 7 with noise seed 4
   left it at trim -40 the same way. The light loop keeps the first run of
   eight in-tolerance codes that closes. Below the wide bottom eye at
   100 uA the count of any code but 00 stays within 1/32 of its target
   while few level 0 symbols cross, and a noise excursion out of tolerance
   closed such a run before the sweep reached the eye. Taking the longest
   run of the whole sweep would keep every slicer of its phase stepping
   past its eye, which puts bubbles into the Gray codes that the others are
   counted on. No fix was tried, and the trim yield counts such draws as
   lost.

Trim yield short of 99 % (open)
   The yield sweep trains 200 fixed-seed draws around the sampled front
   end. At tt it gives 65.5 % at 100 uA (``model`` bench,
   ``build/runs/model_tt``): 52 draws fail in the dark loop, 4 time out, 12
   leave the bottom thresholds at or past the inner eye's edge after a
   coarse run cut by its range end, and one trains below the eye with no
   flag (see above). By hand on the same bench's sampled front ends, where
   the 400 uA points stopped in the kick deck before their yield, tt gives
   70 % at 400 uA (kick offsets left at zero), ff 37.5 % at 100 uA and 40 %
   at 400 uA (kick offsets at zero), and ss 0 % at both powers, because the
   sampled model's inner eye at ss is closed over the pattern at 400 uA and
   the nominal training already times out at 100 uA. The chains' offset
   sigma at the slicer inputs (72.6, 59.1 and 44.7 mV at tt, from six
   samples of the merged extraction) against coarse ranges of 102, 63 and
   45 mV each way puts the range at 1.0 to 1.4 sigma, so the trim, not the
   trainer, loses most draws. Less offset at its source or
   more coarse range is the fix, and neither is in the design yet.

   The fix was sized on the model. The logic bench's yield sweep was run by
   hand on the sampled front end of a CI run at tt and 100 uA (200 draws,
   seeds 1000 to 1199, TIA and taps merged), with its chain offset sigma
   or its coarse step scaled. It gives 66 % as in CI. With the chains'
   sigma scaled to signoff's unmerged extraction (0.665 of the merged one)
   it gives 95.5 %, and with the coarse step doubled, so that the six bits
   span twice the range, also 95.5 %, with 6 time-outs. Both together give
   99.5 %, and a third of the merged sigma gives 100 %. A tripled step
   gives 20 %, because at 9.6 mV a step at the bottom slicer is more than
   the slicer DAC can take up, so the light loop times out in 158 draws.
   The range should therefore grow by a bit and not by a larger step. A
   7-bit coarse DAC with today's step spans the doubled range with a finer
   step, so on the unmerged extraction's offset it should do at least as
   well as the 99.5 % above. That case was not run on the model. The
   seventh bit is now built in the taps and the logic (see Seven coarse
   bits), and the yield it gives on the redrawn cells is in the README.

Seven coarse bits
   The coarse codes are 7 bits wide (-64 to +63) in the trainer, the
   registers and the sampled front end. Both coarse binary searches take
   seven steps from the centre code, and a coarse sweep runs all 128 codes,
   so a 400 uA sweep starts 64 codes outside the eye and the 400 uA cases
   train up to about 1,600 word clocks longer. Over the logic bench's
   cases training takes 11,549 to 21,692 word clocks (12,431 to 19,844
   before). ``noisy_400ua_seed202`` now passes, because its bottom eye fits
   the wider range (worst centre error 2.99 against 20.15 mV), and the
   listed miss ``trained_400ua_received_100ua`` reads 25.85 mV against
   17.85 mV: at 400 uA the bottom level's coarse run is no longer cut by the
   range end, so it trains nearer the 400 uA centre, two coarse codes
   further from the 100 uA one. A level 2 offset past the upper range end
   leaves the top slicers unable to park, so the level 0 searches are
   misread and STATUS flags level 0 as well; training still fails, as it
   must, and this was so with six bits too.

Part-select of a packed array element in Icarus
   Icarus refused ``margin[n][15:8] <= ...`` with the loop variable n, as
   an index that must be constant. The scan writes its results into one
   flat vector at ``{slicer, direction, 3'b000} +: 8`` instead.

Receive logic through the stock flow
------------------------------------

Each note gives the failure, its cause and the fix. Slacks are at the slow
corner (1.08 V, 125 C) with the 5 % derate. The estimates come from yosys
and OpenROAD's repair on the netlist, placed or not, which rank paths but
are no sign-off figures. The flow runs are four hand runs of flow/flow.tcl
(first to fourth, each on the state of the logic at the time) and the flow
bench's runs in build/runs/flow, the first of which repeated the fourth
exactly.

Trainer decision longer than a clock
   The trainer judged a swept code, closed its runs, picked the next codes and
   the next stage in one clk250 cycle, through the WINDOW multiply, the count
   comparison and the run bookkeeping (about 45 gates). Each word has two
   clk250 cycles and the trainer acts only on the second, so the runs are now
   closed and the verdicts registered in the first cycle, and the second acts
   on registers. Counts run as distances from their targets, the tolerance
   compare moved to the strobe that adds the last word, and the best run is
   kept by its middle code, which dropped the run start registers. The
   trainer's worst path went from -2.07 ns to -0.21 ns (estimate, unplaced),
   and the logic bench gave the same output, case for case.

PRBS checker in one cycle
   The checker's 32-bit error count and the 32-bit saturating add after it
   came to -4.48 ns (same estimate). The next word is now checked while the
   word pack forms it, a clock before the strobe, in two halves, the checker
   keeps its expected word instead of the generator's state, and the counters
   select their upper bits plus one by the carry of the low bits.

Windows above 252 words counted nothing
   The end of a measurement compared an 8-bit word count with 4 + WINDOW - 1,
   which wraps for WINDOW of 253 to 255, so such a measurement ended on its
   first word with nothing counted. Found while the counts were rewritten as
   distances, which need exactly WINDOW words. The compare is 9 bits wide.

Outputs timed against the clock at the port
   With the register bus and the outputs constrained against clk250 at its
   port, every path to an output carries the clock's latency to the
   registers, 0.83 ns at slow after the tree. Placed and repaired without a
   tree (1.04 ns of latency), the paths from the code registers to read_data
   still missed by 0.21 ns. They face registers behind a like tree, so their
   delays now count from the mean clock arrival (at_mean_arrival), and the
   flow reads the constraints again once the tree is built
   (SKIP_CTS_REPAIR_TIMING = 1 and POST_CTS_TCL).

Read path from the address
   The path from the address to read_data has the 2 ns between the input and
   output delays, and it missed by 11 ps in the second run and by 22 ps in the
   third. Synthesis merges one "selected code is negative" signal for all 26
   upper bits of read_data, and its fan-out took about 0.5 ns. Decoding one
   line per register did not change that (third run). The trainer now keeps an
   inverted copy of each code's sign, which synthesis cannot merge with the
   sign, for the upper half of the read-back; the path met with 54 ps in the
   fourth run. Manual code writes decode one line per code in the register
   block, in place of a code number that the trainer decoded again.

Read path after the margin scan
   With the margin scan in, the logic grew from 7,848 to 8,860 cells and the
   combinational read path missed by 0.399 ns at the slow corner (flow bench,
   first run with the scan, 39.8 CPU minutes), on address[3] to read_data[20].
   An a221oi_1 in the OR of the read-back drove 40 fF with 0.82 ns of slew,
   and the repair left it. The read-back had kept its 17 decoded registers
   (the margins share the trims' addresses under a view bit), so the path had
   lost its 54 ps to placement alone. read_data is now a register, so the path
   from the address ends at a flop and no longer pays the bus's 1.0 ns output
   delay. The flow bench's run in build/runs/flow then met with 0.152 ns, on
   the path from the address to a trim register through a manual write
   (8,932 cells, 36.8 CPU minutes), and the paths to read_data have 2.5 ns.

Detailed routing cost
   The first run (50 % utilization, placement density 0.65) spent 2,145 CPU
   seconds in detailed routing and 377 in global routing, 47.8 CPU minutes in
   all, with 2,906 violations after the first routing pass, most of them
   shorts and spacing on Metal2 at the pins.
   Density 0.55 gave 40.0 CPU minutes (second run), and 40 % utilization with
   density 0.50 gave 33.7 and 31.4 (third and fourth runs) and 29.0 in the
   flow bench's run, of which 22.8 in detailed routing. A hand run at 30 %
   utilization and density 0.40 took 28.5 CPU minutes, too little gain for a
   core a third larger, so the flow stays at 40 %.
   With the same 30 % held back on every layer, the router's first pass
   left 3,387 violations, 2,164 of them shorts and spacing on Metal2, while
   Metal4 and Metal5 carried 6 % of the wire. Holding back 60 % of Metal2
   and 50 % of Metal3 put 18 % of the wire on Metal4 and Metal5 and left
   1,964 violations after the first pass, 980 of them shorts and spacing
   on Metal2. The flow then took 29.9 CPU minutes on 2 cores against 34.0,
   with 0 violations, setup slack +0.216 ns and hold +0.121 ns (hand runs
   of ``flow/flow.tcl``). 50 % on Metal2 and Metal3 with 20 % above left
   2,568 after the first pass and took 34.2 minutes, and was not
   kept. On 4 cores the first setting took 36.8 CPU minutes.

Seven coarse bits through the flow
   With 7-bit coarse codes the logic synthesised to 8,975 cells
   (136,401 um2) and routed with 0 violations, setup slack +0.089 ns at the
   slow corner and hold slack +0.113 ns at the fast one, in 25.1 CPU minutes
   (``make flow``, ``build/flow``). The worst setup path now runs from
   ``address`` through the training-start decode to the trainer's flags that
   a start clears. Registering the training start would add room, but it
   moves training by one clock, and it was not done.

Data change times against a power-up edge
   The first version of the change-window measurement in the demux test took
   clk250's rise from 0 V at power-up as a clock edge and gave changes 6.6 ns
   after it. Only clk250 rises after the rst release count now.

Icarus and Verilator
   Icarus refused a sign extension written as a replication of a bit picked by
   a loop variable, and a bit of a packed array element picked by a loop
   variable; they are a signed cast and a compare now. Verilator's lint
   refused the generator's next-state output once nothing read it; the
   generator drops it, because the last seven bits of a word are the next
   state.

Statistical model
-----------------

Figures in this section come from the ``eyemodel`` package on the block
results of the ``model`` bench, or on its own synthetic block results.

Contour search by root finding
   The first contour search found each 1e-12 crossing by root finding on a
   log-sum of Gaussian tails, which took 10 ms a contour and 12 s a run. The
   bin-integrated Gaussian is now convolved once and the tail's cumulative
   sum interpolated, with the same margin to five digits in 5 s.

Inverted chains
   The transistor front end's taps fall below ``ref`` for a raised symbol,
   so the first reader took a negative cursor. The reader now finds each
   level's polarity from the pulse and requires the same at every code.

Slow convolution
   ``numpy.convolve`` took 150 to 170 CPU s for one pair of array lengths
   with the NumPy wheel installed here, against 0.04 s for a slightly shorter
   pair. The model adds shifted copies in a loop instead.

Power step linearised at the mean
   The first power-step estimate took each level's gain and threshold error
   from its pulse at the mean. At 400 uA the bottom tap is compressed at the
   mean but not at its own threshold, so its gain read 0.24 of the right
   value and the estimate gave -126 mV. The ``model`` bench now sweeps the
   photocurrent with the mean held and takes each slicer input's slope and
   level at its own decision point (2.38, 1.42 and 1.00 mV per uA at 100 uA
   and 1.19, 0.71 and 0.50 at 400 uA, tt, schematic).

Sampled front end with one fixed offset per level
   The first parameter writer kept each level's pulse taps as simulated at
   the mean and put the rest of the level's threshold into a fixed offset,
   chosen so that the sampled model matched the pulse record at the mean.
   At 200 uA that offset was -105 mV at the bottom level, and the sampled
   model applied it in the dark as well, where the transistor chains sit
   within a few mV. The dark loop then drove the bottom and top coarse DACs
   to their ends, and at tt and ff at 200 and 400 uA a loop timed out or the
   CTLE search found no signal. Each level's taps are now scaled to sum to
   g_1 / k_L, so that a current of k times the mean sits on the threshold at
   any mean, and the offset is only the gain deck's residual at the decision
   point (1.4 mV or less at tt). On the block results of the last CI run the
   logic then trained at every corner at 100, 200 and 400 uA with no flag,
   in 11,045 to 19,676 word clocks (nominal and seed 7, ``model`` bench
   block results, run outside CI).

Eye taken at the slope of the mean (model agreement, attempt)
   The pulse deck steps the current about the mean, where at 100 uA the
   bottom level's slope is 11 % under its slope at its own decision point
   (1.62 against 1.82 mV per uA at ss), and more at higher power. The
   model now scales each level's taps to its decision-point slope. On the
   block results of the last CI run, at the CTLE codes that its lanes ran,
   the model's worst inner eye moved from 7.7 to 10.1 mV at ss against the
   lane's 12.9 mV (40.2 to 21.5 %), from 24.4 to 23.5 mV at tt against
   23.2 mV (5.2 to 1.3 %) and from 32.7 to 32.3 mV at ff against 30.1 mV
   (8.6 to 7.3 %). The margins fell by 0.2 to 0.4 mV at tt and ff.

Model and lane differ on the taps (open)
   On the first lane's own transient at tt the level spacing at the
   sampling instants was 29.5 mV against 34.2 mV from the pulse, and a fit
   of the top slicer's samples gave a first post-cursor of +2.2 mV where the
   pulse has -0.09 mV. The step is about 5 mV when the other phase's top
   slicer decided 1 on the previous symbol, which is the tap kick of the
   slicers. The pulse deck's slicers sit idle, so the model has neither the
   loading of clocked slicers nor the data-dependent kick.

Eye centre over both phases' symbols
   The first form of the model's eye centre took the extremes of a level's
   samples over all 127 compared symbols, while each slicer in the lane sees
   only its own phase's 63 or 64, whose extremes differ. At ss and CTLE code
   2 the lane's bottom eye centres were +9.24 mV on phase 0 and +5.70 mV on
   phase 1, and the model's own taps give -0.28 and -3.29 mV for the two
   halves against -0.56 mV for the whole (``lane`` bench, schematic, 254 bits
   compared, ``build/runs/lane_ss``). The model now centres each slicer on
   its own phase's symbols and prints ``model_centre_mv_codeC_slicerN``.

Slow corner's bottom eye centre with the decision-point pulses (open)
   Moving each outer level's pulse to its decision point by the transfer
   deck's ratio raised the bottom level's first post-cursor from 0.083 to
   0.105 of the cursor at ss and CTLE code 1 (0.080 to 0.103 at code 2) and
   lowered the top level's from 0.016 to 0.002 (``model`` bench, ss, 100 uA,
   schematic). With the top level faster, the logic's CTLE search, which
   judges the top slicer, trained code 2 in place of code 1 at ss, where the
   lane's bottom eye is smaller: 7 errors in 254 bits, slicer 0's inner eye
   1.9 mV and the other five 6.9 to 19.4 mV, and the eye centres 0.3 to
   7.0 mV above the model's (``model_centre_error_mv`` 6.98, ``lane`` bench,
   schematic). A least-squares fit of the lane's own samples at its sampling
   instants gives the bottom slicer a cursor of 49.4 mV and a first
   post-cursor of 9.4 mV (0.19 of the cursor), against 59.6 and 6.1 mV in
   the corrected model, and the middle and top levels 8 to 9 % less cursor
   and 1.6 to 1.9 mV more first post-cursor than the model, where the
   correction is 1 or small. The fit's constant term lies 2.3 to 3.8 mV
   above the model's at all three levels, while during the lead-in, with no
   data, the lane's ref less tap sits within 0.9 mV of the pulse deck's.
   The lane's taps are thus slower at every level, not only at the bottom
   decision point, which points at what the pulse and transfer decks leave
   out: in the lane the slicers are clocked, and the decks load the taps
   with the idle slicers' input capacitance. The kick deck gives -0.50 to
   -0.75 mV of systematic offset at ss and code 1, which the sampled front
   end now carries, so the slicers' own offset explains little of the rest.

Margin at 100 uA and the noise of stages 4 and 5 (open)
   At tt and 100 uA on the extraction (``model`` bench,
   ``build/runs/model_tt_100``, TIA and taps merged) the logic trains CTLE
   code 2, where the model gives -3.77 mV at 1e-12 with 3 ps rms jitter and
   0.45 mV of slicer noise; its own best code, 1, gives -0.97 mV. The
   bottom slicer sets both (inner eye 17.8 and 22.5 mV), and the top slicer
   has 2.66 mV at code 2. The top slicer's noise at code 2, the noise deck's
   code, is split below by source and band. Each figure is the rms through
   the model's 49.3 ps aperture window, integrated from ``noise.txt`` as
   ``eyemodel.noise`` does, in mV.

   ==================================  =======  =========  =======  ======  =====
   source                              < 0.5    0.5 to 1   1 to 2   > 2     total
                                       GHz      GHz        GHz      GHz
   ==================================  =======  =========  =======  ======  =====
   main chain, stages 1 to 3 and CTLE  0.430    0.527      0.630    0.362   0.995
   main chain, stages 4 and 5          0.354    0.345      0.458    0.469   0.821
   main chain                          0.556    0.630      0.779    0.593   1.290
   dummy chain                         0.442    0.132      0.095    0.049   0.474
   slicer, assumed                                                          0.45
   jitter                                                                   0.154
   all                                                                      1.457
   ==================================  =======  =========  =======  ======  =====

   The split comes from a copy of the noise deck (``build/runs/split_tt_100``,
   not committed) with a 0 V source between each CTLE output and the taps'
   input. At each tap's decision point it runs .noise at the CTLE output
   and an AC run from that source to the tap. The CTLE output's density
   times that gain is the share of stages 1 to 3 and the CTLE, and the rest
   of the tap's density is the share of stages 4 and 5. The copy's density
   at ``out14`` equals the model's input (1.290 mV). At the bottom and
   middle slicers the main chain's 2.24 and 1.63 mV split as 1.89 and 1.31
   mV ahead of stage 4 and 1.21 and 0.96 mV in stages 4 and 5, and the
   dummy's 0.474 mV as 0.374 and 0.291 mV.

   The transimpedance from photocurrent to the CTLE output is 365 ohm at
   1 MHz with the main chain at the top decision point (371 and 379 ohm at
   the middle and bottom ones) and 402 ohm at 1 GHz, with its 3 dB point at
   1.78 GHz. Stages 4 and 5 add a gain of 2.73 at DC and 3.61 at 1 GHz to
   the top slicer, 999 ohm in all. With the density of stages 4 and 5
   halved at every tap and at ``ref``, which is what twice the gain ahead
   of them would give, the model gives -2.31 mV at code 2 and +0.50 mV at
   code 1, and the top slicer 3.93 mV with 1.246 mV of noise. Halving that
   noise is thus worth 1.46 mV of margin here, and the bottom slicer's inner
   eye keeps the row 7.3 mV short at the trained code. The
   gain ahead of stage 4 is set by linearity at 400 uA, so the row stays
   on the pending list with this figure.

Circuit fault on a row of the model
   The margin is taken with the thresholds at the eye centres, from decks
   that hold every coarse code at 0, and the sampled front end's coarse DAC
   is ideal, so a slip in the coarse DAC reaches the margin only through
   the operating point that it sets at code 0; none was tried. The fault
   ``middle_bypass_on_dummy`` lifts the middle level's stage 4 bypass
   capacitor to the dummy slice beside it, in the schematic and the layout
   alike, so DRC and LVS pass and no DC level moves. At tt and 200 uA it
   takes the margin at the trained CTLE code 1 from 9.77 to 1.29 mV (the
   middle slicer's inner eye from 54.9 to 18.0 mV, and the top slicer's
   from 34.9 to 25.2 mV, as the phase's one sampling instant follows the
   middle level), which fails the project row ``margin_200ua`` (``model``
   bench, ``build/runs/margin_200ua_tt`` and the same run in a patched copy,
   TIA and taps extracted). The fault's run costs about 130 CPU s: 4 s to
   rebuild the taps' netlist, layout and merged extraction, and one model
   point.

Slicer noise from trrandom sources
   The first slicer figures deck (three slicers on one clock buffer, tt,
   schematic, a scratch deck outside the bench) put a ``trrandom`` source
   with a new value every 10 ps on each slicer input. ngspice sets a
   breakpoint at every value and cuts the step after it, so 11 ns of the
   deck took 6,605 time points and 41.8 CPU s against 1,301 and 11.5 CPU s
   without it. A piecewise-linear voltage source of seeded values every
   10 ps over 400 ps of each noise cycle still tripled that cycle's time
   points (226 against 74) and took the deck to 51.5 CPU s. The noise is now
   a seeded piecewise-linear B source, which sets no breakpoints, with a
   value every 25 ps, longer than the 20 ps largest step, so that the
   integration still follows every segment; over the measured window of
   about 100 ps this flattens the spectrum by a few per cent at most.

Slicer noise at the clock-high operating point
   A ``.noise`` run at the operating point with the clock held high found
   the integrating nodes discharged to 7 mV and the latch balanced at
   0.53 V, with the input pair in triode and the cross-coupled NMOS driven
   by ``ya`` and ``yb`` carrying most of the noise: 11.7 mV rms referred to
   the input over 1 MHz to 100 GHz, the end of an evaluation rather than its
   integration. The deck now holds slicer 0's integrating nodes at their
   reset levels by noiseless conductances, the start of evaluation. There
   the NMOS input pair carries about half of the current noise into ``xn``
   and ``xp`` and the DAC's unit sinks and their gate switches the other
   half at code 0, and the NMOS and PMOS sides each refer to about
   7 nV/rtHz at the input (tt, schematic).

Bias node drifting under the clocked slicers (open)
   With the DAC's bias from the bias cell and 30 fF of wire, as in the other
   decks, ``nbias`` rose from 0.549 V at the operating point to 0.573 V in
   29 cycles of three clocked slicers, with a time constant of about 30 ns
   (ss, schematic, scratch deck). At code 63 the time of the set input's fall
   at a fixed input drifted 0.3 ps a cycle, and a flip point search from
   +-120 mV ended at 60.0 mV while later cycles put the flip point between
   63 and 65 mV. The slicer figures deck holds ``nbias`` with 30 pF, which
   keeps it at its operating point over the deck's 39 cycles. The slicer
   mismatch and kick decks start from the operating point as well, while in
   the lane six clocked slicers hold ``nbias`` at a level that no deck
   measures, so the DAC's step in the lane may differ from theirs.

Resolve time read from the latch's output
   The first dead zone took the resolve time at ``q``. At ss and code 0,
   after a decision of the other sign, ``q`` took inputs of 1 and 0.3 mV
   56 to 60 ps after the clock's falling crossing, and below 0.5 mV the
   slicer held its last decision or decided 1 whatever the input's sign,
   because both outputs of the StrongARM fall together far enough to fire
   both of the SR latch's inputs as the reset begins. The time at ``q`` is
   then no longer logarithmic in the input near the close. The deck now
   takes the first fall of the SR latch's set or reset input and counts an
   input as resolved only when that input is the one of its sign and falls
   before the clock's falling crossing.

Control variable named after a node
   The first deck read each decision into a control vector ``q0``, the name
   of the saved vector of node ``q0``, which garbled that node's record
   (values of 1e-312 and nan in the written table) and made the whole deck
   slower. The deck now reads into ``decision0`` to ``decision2``.

Unresolved noise decision at ss
   At ss one noise decision of slicer 2 left its SR latch at 0.57 V for a
   whole period: the StrongARM had not resolved 0.69 mV plus the noise by
   the clock's fall, and the set input fell in the reset phase (``model``
   bench, ss, 100 uA, schematic, with 49 noise decisions). The probit
   refused the read. Such a decision is now left out of the fit and counted.

Slicer's window, noise and dead zone against the assumed ones
   The model took its sampling window from the buffered clock's 10 to 90 %
   rise, assumed 0.45 mV of slicer noise and counted no error for an input
   too small to resolve. The slicer figures deck measures all three at each
   point (``model`` bench, 100 uA, ``build/runs/model_tt`` and
   ``build/runs/model_ss``, slicer and clock buffer schematic, TIA and taps
   extracted). The figures before are the model on the same block results
   with the clock's rise, 0.45 mV and no dead zone, at the same trained
   codes. At tt these give the centred margin (-3.77 mV) and the power
   step's (-12.17 mV) of the ``model`` bench run of the point before the
   deck was added. The noise is the rms at each slicer with jitter, in mV.

   ==============================================  ===============  ===============
   figure                                          tt               ss
   ==============================================  ===============  ===============
   sampling window, 90 to 10 %, ps                 98.4             137.8
   the clock's rise it replaces, ps                39.4             49.7
   slicer noise, mV rms (64 decisions)             0.333 +- 0.057   0.526 +- 0.095
   dead zone at code 0 and at code 63, mV          0.0001, 0.0001   0.095, 0.436
   resolve time of 1 mV at code 0 and 63, ps       313, 314         458, 476
   noise of the bottom slicer, before and after    2.382, 2.302     1.815, 1.782
   noise of the top slicer, before and after       1.455, 1.354     1.203, 1.172
   margin at the trained codes, before and after   -1.86, -1.41     -40.52, -40.78
   margin centred at the trained CTLE code         -3.77, -3.32     -22.21, -22.46
   margin after the power step                     -12.17, -11.72   -25.36, -25.61
   ==============================================  ===============  ===============

   The window is 2.5 to 2.8 times the clock's rise, because the input pairs
   integrate until the latch regenerates, so the chains' noise through it
   falls by 3 to 7 %. At tt that and the lower slicer noise give 0.45 mV of
   margin; at ss the 0.44 mV dead zone at full scale and the higher slicer
   noise take more than the window gives back. The ``.noise`` run's guess for the slicer's noise,
   0.29 mV at tt and 0.34 mV at ss, lies under the decisions' figure at
   ss, where the decisions near the flip point include the dead zone's.
