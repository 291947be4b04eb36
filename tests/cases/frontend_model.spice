* Front-end test model with known answers

* Each test sets mirror_low, mirror_high, slope_sign and offset06 to offset14 as parameters
.subckt frontend pd_in pd_bias ctle1 ctle0 out06 out10 out14 ref vdda vss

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

* Scale the main side by 1/k and add each level's offset, referred to the photocurrent
bout06 out06 vss v = 0.6 - 2.5*(v(ctle_main) - 0.6 + 0.9*400*offset06)/0.6
bout10 out10 vss v = 0.6 - 2.5*(v(ctle_main) - 0.6 + 0.9*400*offset10)/1.0
bout14 out14 vss v = 0.6 - 2.5*(v(ctle_main) - 0.6 + 0.9*400*offset14)/1.4
bref ref vss v = 0.6 - 2.5*(v(ctle_dummy) - 0.6)
.ends frontend
