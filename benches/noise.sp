pewter-eye front-end noise at zero current

* Include the front end, TIA pair, CTLE and threshold taps
.include spice/frontend.spice

* Photodiode model with its bond wires and pads, driven by a small-signal current
.subckt photodiode drive anode_pad cathode_pad vss
gphoto cathode anode drive vss 1m
rseries anode junction 20
cjunction junction cathode 150f
lanode anode anode_wire 1n
ranode anode_wire anode_pad 0.2
canode_pad anode_pad vss 150f
lcathode cathode cathode_wire 1n
rcathode cathode_wire cathode_pad 0.2
ccathode_pad cathode_pad vss 150f
.ends photodiode

* Supply the front end at CTLE code 00 and load each slicer input
vdd vdda 0 {vdd}
vctle1 ctle1 0 0
vctle0 ctle0 0 0
vdrive drive 0 dc 0 ac 1
xpd drive pd_in pd_bias 0 photodiode
* Hold every coarse code at 0
vtap0_6 tap0_6 0 0
vtap0_5 tap0_5 0 0
vtap0_4 tap0_4 0 0
vtap0_3 tap0_3 0 0
vtap0_2 tap0_2 0 0
vtap0_1 tap0_1 0 0
vtap0_0 tap0_0 0 0
vtap1_6 tap1_6 0 0
vtap1_5 tap1_5 0 0
vtap1_4 tap1_4 0 0
vtap1_3 tap1_3 0 0
vtap1_2 tap1_2 0 0
vtap1_1 tap1_1 0 0
vtap1_0 tap1_0 0 0
vtap2_6 tap2_6 0 0
vtap2_5 tap2_5 0 0
vtap2_4 tap2_4 0 0
vtap2_3 tap2_3 0 0
vtap2_2 tap2_2 0 0
vtap2_1 tap2_1 0 0
vtap2_0 tap2_0 0 0
xfe pd_in pd_bias ctle1 ctle0
+ tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ out06 out10 out14 ref ref06 ref10 ref14 vdda 0 frontend
cl06 out06 0 40f
cl10 out10 0 40f
cl14 out14 0 40f
clref ref 0 40f

.control
* Find the bandwidth from the photocurrent to the TIA and CTLE outputs
op
ac dec 40 1e6 20e9
let tia_gain = mag(v(xfe.main))
let ctle_gain = mag(v(xfe.ctle_main))
let tia_dc = tia_gain[0]
let ctle_dc = ctle_gain[0]
meas ac tia_bandwidth when tia_gain = tia_dc/sqrt(2) fall = last
meas ac ctle_bandwidth when ctle_gain = ctle_dc/sqrt(2) fall = last
let tia_bandwidth_ghz = tia_bandwidth/1e9
let ctle_bandwidth_ghz = ctle_bandwidth/1e9
echo "tia_bandwidth_ghz = $&tia_bandwidth_ghz"
echo "ctle_bandwidth_ghz = $&ctle_bandwidth_ghz"

* Integrate each output's noise from 1 MHz to 10 GHz
noise v(xfe.main) vdrive dec 20 1e6 10e9
setplot noise2
let tia_mv = 1000*onoise_total
noise v(xfe.ctle_main) vdrive dec 20 1e6 10e9
setplot noise4
let ctle_mv = 1000*onoise_total
noise v(out14) vdrive dec 20 1e6 10e9
setplot noise6
let out14_mv = 1000*onoise_total
noise v(out06) vdrive dec 20 1e6 10e9
setplot noise8
let out06_mv = 1000*onoise_total
noise v(ref) vdrive dec 20 1e6 10e9
setplot noise10
let ref_mv = 1000*onoise_total

* Print the figures
echo "tia_noise_mv = $&noise2.tia_mv"
echo "ctle_noise_mv = $&noise4.ctle_mv"
echo "out14_noise_mv = $&noise6.out14_mv"
echo "out06_noise_mv = $&noise8.out06_mv"
echo "ref_noise_mv = $&noise10.ref_mv"
.endc
.end
