Margin walk of the bottom slicer on the transistor lane
   ``make lane_scan`` walked ``trim0``, the bottom slicer of phase 0, on the
   transistor lane at tt with the victim at 100 uA OMA and 2 GBd and both
   aggressors at 400 uA (``scan`` bench, ``build/runs/lane_scan``, TIA and
   taps extracted, the other cells schematic). The lane started from the
   codes that the logic trains on the model's nominal front end (CTLE code
   2, ``trim0`` at +7) and stepped ``trim0`` one code at a time down and up
   until a code counted a bit error. Each code held 20 symbols of the running
   PRBS7, of which the last 16 were compared (32 bits, 8 decisions of the
   walked slicer), and every deck began with one segment at the last code
   found error-free. Three decks of 374 symbols were simulated. Codes are
   turned into mV with the 0.480 mV trim step that the bench measured at
   the corner. The model's figures are for the same slicer at the same
   codes: the logic's scan on the model at 128 words a code, and the
   model's own map at that scan's error ratio, which assumes 3 ps rms of
   jitter and the model's noise (2.3 mV rms at this slicer).

   ==========================================  ================  ================
   figure                                      below             above
   ==========================================  ================  ================
   last error-free code, lane                  -8                +22
   first failing code, lane                    -9                +23
   margin, lane, codes and mV                  15, 7.20          15, 7.20
   margin, logic's scan on the model, codes    26, 12.48         23, 11.04
   and mV
   margin, model's map, mV                     11.79             11.73
   ==========================================  ================  ================

   The lane is noiseless in transient, so its margin about 4.5 mV smaller
   than the model's on each side is not noise. The failing codes lie 32
   codes (15.4 mV) apart, while the eye at the slicer's input at the
   sampling instant is 25.1 mV over the first deck's 340 symbols. Below,
   the errors are a level 0 right after a level 3, at -7.0 mV at the
   sampling instant, which was decided right at -5 and -6 and wrong at -9.
   With 8 decisions a code the worst pattern falls in a code's segment only
   now and then, so -7 and -8 were never tested with it and the edge below
   is known to within two codes. Over the 340 symbols the bottom slicer of
   phase 1 has the smallest eye (23.96 mV against 25.11 mV), while slicer 0
   had the smallest in the lane bench's 127 symbols (``build/runs/lane3_tt``),
   so the walk should be repeated on ``trim3``. The run took 2,980 CPU s,
   2,641 of them in the walk decks.

   The bench's counting changed twice. A first run, with 18 symbols a code,
   2 left out after each step and a deck's first segment counted at its new
   code, failed first at -10 on the first segment of the second deck below
   and at +36 above (3,175 CPU s). The errors at -10 were taken for the
   lead-in's effect, so the recorded run left each deck's first segment out
   of the count and printed -17 and -18 below. In its waveforms that
   segment's two errors at -9 had the same -7.0 mV inputs as the errors at
   -21 and -22, so they are the worst pattern and not the lead-in. The
   bench now counts that segment against its code, and the table gives the
   recorded waveforms read that way (the decks do not depend on the count,
   so they were not run again). In the first run the decision right after
   the step to -8 erred too, which was the same pattern and not the step,
   and the 4 symbols left out after each step were kept.

Usage
-----

You run ``make lane_scan`` to walk one slicer's trim on the typical
transistor lane from the trained codes, one code at a time in each
direction, until a code counts an error. It runs ``tclsh benches/lane.tcl
scan`` through ``benches/lane_scan.toml``, which CI leaves out, writes
``build/runs/lane_scan`` and prints the lane's codes and mV beside the
model's map. It takes about 50 CPU minutes and fails on a failed deck, a
missing figure or an unread line, and a walk that reaches the end of the
trim range is printed as such, with no margin.
