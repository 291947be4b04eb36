* CTLE bench model

.subckt ctle in_main in_dummy ctle1 ctle0 out_main out_dummy vnw vdda vss

* input about the pivot
bin_sig in_sig vss v = v(in_main) - v(vdda) / 2

* zero networks for codes 0 to 3, 0.5 to 0.9 GHz, pole at 3.5 GHz
r1_0 in_sig zero0 1k
c1_0 in_sig zero0 318.3f
r2_0 zero0 vss 166.7
r1_1 in_sig zero1 1k
c1_1 in_sig zero1 251.3f
r2_1 zero1 vss 220.9
r1_2 in_sig zero2 1k
c1_2 in_sig zero2 207.5f
r2_2 zero2 vss 280.5
r1_3 in_sig zero3 1k
c1_3 in_sig zero3 176.8f
r2_3 zero3 vss 346.2

* select the code and restore unit DC gain, inverted
bsel sel vss v = 7.0 * v(zero0) * (1 - u(v(ctle1) - v(vdda) / 2)) * (1 - u(v(ctle0) - v(vdda) / 2))
+ + 5.527 * v(zero1) * (1 - u(v(ctle1) - v(vdda) / 2)) * u(v(ctle0) - v(vdda) / 2)
+ + 4.565 * v(zero2) * u(v(ctle1) - v(vdda) / 2) * (1 - u(v(ctle0) - v(vdda) / 2))
+ + 3.889 * v(zero3) * u(v(ctle1) - v(vdda) / 2) * u(v(ctle0) - v(vdda) / 2)
bout_main out_main vss v = v(vdda) / 2 - v(sel)
bout_dummy out_dummy vss v = v(vdda) - v(in_dummy)

* supply load at the budget, 3 mW
rsupply vdda vss 480
.ends ctle
