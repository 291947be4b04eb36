* pewter-eye receive lane

.subckt lane pd_in pd_bias clk0 clk180 rst
+ trim0_6 trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0
+ trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_6 trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_6 trim4_5 trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
+ trim5_6 trim5_5 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0
+ tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ ctle1 ctle0 iref
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk250
+ vdda vddd vss

* front end, bias and the slicers' well bias
xfe pd_in pd_bias ctle1 ctle0
+ tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ out06 out10 out14 ref ref06 ref10 ref14 nbias vdda vss frontend
xbias iref nbias vdda vss bias
xwell nbias vnwd vddd vss well_bias

* clock buffers
xck0 clk0 ck0 vddd vss clock_buffer
xck180 clk180 ck180 vddd vss clock_buffer

* phase 0 slicers: bottom, middle, top
* the taps fall with photocurrent, so each level's ref drives the positive input
xs0 ref06 out06 ck0 trim0_6 trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 nbias t0 vnwd vddd vss slicer
xs1 ref10 out10 ck0 trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 nbias t1 vnwd vddd vss slicer
xs2 ref14 out14 ck0 trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 nbias t2 vnwd vddd vss slicer

* phase 1 slicers: bottom, middle, top
xs3 ref06 out06 ck180 trim3_6 trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 nbias t3 vnwd vddd vss slicer
xs4 ref10 out10 ck180 trim4_6 trim4_5 trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 nbias t4 vnwd vddd vss slicer
xs5 ref14 out14 ck180 trim5_6 trim5_5 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 nbias t5 vnwd vddd vss slicer

* decoders and demux
xg0 t0 t1 t2 e1 e0 vddd vss gray_decoder
xg1 t3 t4 t5 o1 o0 vddd vss gray_decoder
xdmx e1 e0 o1 o0 ck0 ck180 rst d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk250 vddd vss demux

* wire-load estimates: taps to six slicers about 150 um, clocks about 200 um, at 0.1 fF/um
cw_out06 out06 vss 15f
cw_out10 out10 vss 15f
cw_out14 out14 vss 15f
cw_ref06 ref06 vss 15f
cw_ref10 ref10 vss 15f
cw_ref14 ref14 vss 15f
cw_ck0 ck0 vss 20f
cw_ck180 ck180 vss 20f
cw_nbias nbias vss 30f
.ends lane
