* Ideal TIA pair with a known mirror error

* Both chains give 0.6 V less 400 ohm times their input current. The dummy
* receives the sensed current times 1 + e, where e in percent runs linearly
* from mirror_low at 83 uA to mirror_high at 333 uA.
.subckt tia pd_in pd_bias main dummy vnw vdda vss

* sense the anode and cathode currents
vanode pd_in vss 0
vcathode vdda pd_bias 0

bmain main vss v = 0.6 - 400 * i(vanode)
bdummy dummy vss v = 0.6 - 400 * i(vcathode)
+ * (1 + 0.01 * (mirror_low + (mirror_high - mirror_low) * (i(vcathode) - 83u) / 250u))
.ends
