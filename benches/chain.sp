pewter-eye chain offset at zero current

* Include the front end, TIA pair, CTLE and threshold taps
.include spice/frontend.spice

* Supply and bias the front end at CTLE code 00
vdd vdda 0 {vdd}
iiref 0 iref 20u
riref iref 0 1meg
xbias iref nbias vdda 0 bias
vctle1 ctle1 0 0
vctle0 ctle0 0 0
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
+ out06 out10 out14 ref ref06 ref10 ref14 nbias vdda 0 frontend

* Keep the photodiode dark, so the dummy is fed no mean
ibias pd_bias 0 dc 0
ilevel vdda pd_in dc 0

.control
* Step the main input by 2 uA twice to read each level's transimpedance at zero
let step = 2e-6
dc ilevel 0 4e-6 $&step
let step = 2e-6
let n = length(v(ref))
if n < 3
  echo "error: the zero-current sweep stopped early"
  quit 1
end

* Refer each slicer input's offset to the photocurrent through its own level
let z06 = (v(out06)[0] - v(out06)[2])/(2*step)
let z10 = (v(out10)[0] - v(out10)[2])/(2*step)
let z14 = (v(out14)[0] - v(out14)[2])/(2*step)
if z06 le 0 | z10 le 0 | z14 le 0
  echo "error: a level output does not fall with photocurrent"
  quit 1
end
let offset06_ua = 1e6*(v(ref06)[0] - v(out06)[0])/z06
let offset10_ua = 1e6*(v(ref10)[0] - v(out10)[0])/z10
let offset14_ua = 1e6*(v(ref14)[0] - v(out14)[0])/z14

* Refer the offsets at the TIA and CTLE outputs the same way, to show where they arise
let ztia = (v(xfe.main)[0] - v(xfe.main)[2])/(2*step)
let zctle = (v(xfe.ctle_main)[2] - v(xfe.ctle_main)[0])/(2*step)
if ztia le 0 | zctle le 0
  echo "error: the TIA output does not fall or the CTLE output does not rise with photocurrent"
  quit 1
end
let tia_offset_ua = 1e6*(v(xfe.dummy)[0] - v(xfe.main)[0])/ztia
let ctle_offset_ua = 1e6*(v(xfe.ctle_main)[0] - v(xfe.ctle_dummy)[0])/zctle

* Keep the level with the largest offset, with its sign
let offset_ua = offset06_ua
if abs(offset10_ua) gt abs(offset_ua)
  let offset_ua = offset10_ua
end
if abs(offset14_ua) gt abs(offset_ua)
  let offset_ua = offset14_ua
end

* Print the figures
let z06_ohm = z06
let z10_ohm = z10
let z14_ohm = z14
echo "offset06_ua = $&offset06_ua"
echo "offset10_ua = $&offset10_ua"
echo "offset14_ua = $&offset14_ua"
echo "offset_ua = $&offset_ua"
echo "tia_offset_ua = $&tia_offset_ua"
echo "ctle_offset_ua = $&ctle_offset_ua"
echo "z06_ohm = $&z06_ohm"
echo "z10_ohm = $&z10_ohm"
echo "z14_ohm = $&z14_ohm"
.endc
.end
