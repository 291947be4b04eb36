* Front-end test model with known answers

* Each test sets mirror_low, mirror_high, slope_sign and offset06 to offset14 as parameters
.subckt frontend pd_in pd_bias ctle1 ctle0
+ tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ out06 out10 out14 ref ref06 ref10 ref14 nbias vdda vss

* Hold the anode at 0.55 V through 50 ohm and the cathode at 0.7 V through 100 ohm
vanode anode_ref vss 0.55
ranode pd_in anode_ref 50
vcathode cathode_ref vss 0.7
rcathode cathode_ref pd_bias 100

* Derive the main and sensed currents from those two resistors
bmain_current main_current vss v = (v(pd_in) - 0.55)/50
bsense sense_current vss v = (0.7 - v(pd_bias))/100

* Mirror the sensed mean with an error that runs from mirror_low at 83.3 uA to mirror_high at 333.3 uA
bmirror mirror_current vss v = v(sense_current)*(1 + 0.01*(mirror_low + (mirror_high - mirror_low)*(v(sense_current) - 83.333e-6)/250e-6))

* Give both chains 400 ohm to the TIA outputs and an inverting CTLE of gain 0.9
bmain main vss v = 0.6 - slope_sign*400*v(main_current)
bdummy dummy vss v = 0.6 - 400*v(mirror_current)
bctle_main ctle_main vss v = 0.6 + 0.9*(0.6 - v(main))
bctle_dummy ctle_dummy vss v = 0.6 + 0.9*(0.6 - v(dummy))

* Read the coarse codes in two's complement
bcode0 code0 vss v = (v(tap0_0) > 0.6) + 2*(v(tap0_1) > 0.6) + 4*(v(tap0_2) > 0.6)
+ + 8*(v(tap0_3) > 0.6) + 16*(v(tap0_4) > 0.6)
+ + 32*(v(tap0_5) > 0.6) - 64*(v(tap0_6) > 0.6)
bcode1 code1 vss v = (v(tap1_0) > 0.6) + 2*(v(tap1_1) > 0.6) + 4*(v(tap1_2) > 0.6)
+ + 8*(v(tap1_3) > 0.6) + 16*(v(tap1_4) > 0.6)
+ + 32*(v(tap1_5) > 0.6) - 64*(v(tap1_6) > 0.6)
bcode2 code2 vss v = (v(tap2_0) > 0.6) + 2*(v(tap2_1) > 0.6) + 4*(v(tap2_2) > 0.6)
+ + 8*(v(tap2_3) > 0.6) + 16*(v(tap2_4) > 0.6)
+ + 32*(v(tap2_5) > 0.6) - 64*(v(tap2_6) > 0.6)

* Scale the main side by 1/k, add each level's offset referred to the photocurrent,
* and let a positive coarse code raise each tap by 2 mV a step
bout06 out06 vss v = 0.6 - 2.5*(v(ctle_main) - 0.6 + 0.9*400*offset06)/0.6 + 0.002*v(code0)
bout10 out10 vss v = 0.6 - 2.5*(v(ctle_main) - 0.6 + 0.9*400*offset10)/1.0 + 0.002*v(code1)
bout14 out14 vss v = 0.6 - 2.5*(v(ctle_main) - 0.6 + 0.9*400*offset14)/1.4 + 0.002*v(code2)
bref ref vss v = 0.6 - 2.5*(v(ctle_dummy) - 0.6)

* Follow ref at each level's ref pin, as through its switch
vref06 ref06 ref 0
vref10 ref10 ref 0
vref14 ref14 ref 0

* well at the supply, for the bench's well reading
rwell vdda vnw 1
.ends frontend

* Bias with no mirror, so that the deck under test has its nbias
.subckt bias iref nbias vdda vss
rin iref nbias 1k
rload nbias vss 25k
.ends bias
