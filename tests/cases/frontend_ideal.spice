* Ideal front end with known coarse trim steps

* Each tap is 0.5 V - gain * (Ipd - k Imean) + step * code, and every ref pin is 0.5 V,
* so a code moves the threshold by step * code / gain and the slicer input by step * code.
.subckt frontend pd_in pd_bias ctle1 ctle0
+ tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ out06 out10 out14 ref ref06 ref10 ref14 nbias vdda vss

* sense both photocurrents
vanode pd_in vss 0
vcathode vdda pd_bias 0

* main chain at 400 ohm, so the level-mismatch ratio is 1
bctle ctle_main vss v = 0.5 + 400 * i(vanode)

* two's complement codes
bcode0 code0 vss v = (v(tap0_0) > 0.6) + 2 * (v(tap0_1) > 0.6) + 4 * (v(tap0_2) > 0.6)
+ + 8 * (v(tap0_3) > 0.6) + 16 * (v(tap0_4) > 0.6)
+ + 32 * (v(tap0_5) > 0.6) - 64 * (v(tap0_6) > 0.6)
bcode1 code1 vss v = (v(tap1_0) > 0.6) + 2 * (v(tap1_1) > 0.6) + 4 * (v(tap1_2) > 0.6)
+ + 8 * (v(tap1_3) > 0.6) + 16 * (v(tap1_4) > 0.6)
+ + 32 * (v(tap1_5) > 0.6) - 64 * (v(tap1_6) > 0.6)
bcode2 code2 vss v = (v(tap2_0) > 0.6) + 2 * (v(tap2_1) > 0.6) + 4 * (v(tap2_2) > 0.6)
+ + 8 * (v(tap2_3) > 0.6) + 16 * (v(tap2_4) > 0.6)
+ + 32 * (v(tap2_5) > 0.6) - 64 * (v(tap2_6) > 0.6)

* taps with their gains and steps
bout06 out06 vss v = 0.5 - {gain06} * (i(vanode) - 0.6 * i(vcathode)) + {sign} * {step06} * v(code0)
bout10 out10 vss v = 0.5 - {gain10} * (i(vanode) - 1.0 * i(vcathode)) + {sign} * {step10} * v(code1)
bout14 out14 vss v = 0.5 - {gain14} * (i(vanode) - 1.4 * i(vcathode)) + {sign} * {step14} * v(code2)
vref ref vss 0.5
vref06 ref06 vss 0.5
vref10 ref10 vss 0.5
vref14 ref14 vss 0.5

* well at the supply, for the bench's well reading
rwell vdda vnw 1
.ends frontend

* Bias with no mirror, so that the deck under test has its nbias
.subckt bias iref nbias vdda vss
rin iref nbias 1k
rload nbias vss 25k
.ends bias
