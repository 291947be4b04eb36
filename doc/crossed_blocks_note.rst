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
