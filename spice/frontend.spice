* pewter-eye front end

* TIA pair, CTLE, threshold taps and their well bias
.subckt frontend pd_in pd_bias ctle1 ctle0
+ tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ out06 out10 out14 ref ref06 ref10 ref14 nbias vdda vss
xtia pd_in pd_bias main dummy vnw vdda vss tia
xctle main dummy ctle1 ctle0 ctle_main ctle_dummy vnw vdda vss ctle
xtaps ctle_main ctle_dummy
+ tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ out06 out10 out14 ref ref06 ref10 ref14 vnw vdda vss taps
xwell nbias vnw vdda vss well_bias

* wire-load estimates, about 50 um of M2 at 0.1 fF/um between blocks
cw_main main vss 5f
cw_dummy dummy vss 5f
cw_ctle_main ctle_main vss 5f
cw_ctle_dummy ctle_dummy vss 5f
.ends frontend
