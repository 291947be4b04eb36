Scan short of the model's map at tt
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
