Taps' wiring on d4 and a4 at the slow corner (open)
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
