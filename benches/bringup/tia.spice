* TIA bench model

.subckt tia pd_in pd_bias main dummy vnw vdda vss

* input held near mid-supply through the input resistance
bin_ref in_ref vss v = v(vdda) / 2
rin pd_in in_ref 50

* sense at pd_bias, standing in for the diode-connected PMOS
bbias_ref bias_ref vss v = v(vdda) - 0.45
rsense bias_ref pd_bias 100

* main chain, 0.4 kohm inverted, pole at 2.5 GHz
bmain_sig main_sig vss v = (v(pd_in) - v(in_ref)) * 8
rmain_pole main_sig main_pole 1k
cmain_pole main_pole vss 63.7f
bmain main vss v = v(vdda) / 2 - v(main_pole)

* mean filter, 400 kHz
bmean_sig mean_sig vss v = (v(bias_ref) - v(pd_bias)) * 4
rmean mean_sig mean 100k
cmean mean vss 4p

* dummy chain fed the mean current
bdummy dummy vss v = v(vdda) / 2 - v(mean)

* supply load at the budget of the TIA pair, 10 mW
rsupply vdda vss 144
.ends tia
