* slicer offset in the lane from kickback on the shared taps

.param photo=83.3u

* photodiode bench model, as in the lane bench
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

.include spice/frontend.spice

* supplies, bias and a DC photocurrent, CTLE code 2
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
iiref 0 iref 20u
riref iref 0 1meg
xbias iref nbias vdda 0 bias
xwelld nbias vnwd vddd 0 well_bias
vdrive drive 0 {photo*1e3}
xpd drive pd_in pd_bias 0 photodiode
* coarse codes at 0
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
xfe pd_in pd_bias high low
+ tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ out06 out10 out14 ref ref06 ref10 ref14 nbias vdda 0 frontend

* clocks through the clock buffers, 2 GBd, clk180 half a period after clk0
vclk0 clk0_source 0 pulse(0 {vdd} 100p 40p 40p 460p 1n)
rclk0 clk0_source clk0 50
vclk180 clk180_source 0 pulse(0 {vdd} 600p 40p 40p 460p 1n)
rclk180 clk180_source clk180 50
xck0 clk0 ck0 vddd 0 clock_buffer
xck180 clk180 ck180 vddd 0 clock_buffer

* six slicers on three taps, as in the lane, each through its own shift source
* The control loop bisects each shift until that slicer's decisions flip, so the flip point
* includes the kick of its own evaluation and of the other phase's reset on the shared tap.
vshift0 out06 in0 0
vshift1 out10 in1 0
vshift2 out14 in2 0
vshift3 out06 in3 0
vshift4 out10 in4 0
vshift5 out14 in5 0
xs0 ref06 in0 ck0 low low low low low low low nbias q0 vnwd vddd 0 slicer
xs1 ref10 in1 ck0 low low low low low low low nbias q1 vnwd vddd 0 slicer
xs2 ref14 in2 ck0 low low low low low low low nbias q2 vnwd vddd 0 slicer
xs3 ref06 in3 ck180 low low low low low low low nbias q3 vnwd vddd 0 slicer
xs4 ref10 in4 ck180 low low low low low low low nbias q4 vnwd vddd 0 slicer
xs5 ref14 in5 ck180 low low low low low low low nbias q5 vnwd vddd 0 slicer

* the same slicer on ideal sources at ref's DC level, for its offset without the taps
vplain plain 0 0
vshift6 plain in6 0
xs6 plain in6 ck0 low low low low low low low nbias q6 vnwd vddd 0 slicer

* wire-load estimates of the lane
cw_out06 out06 0 15f
cw_out10 out10 0 15f
cw_out14 out14 0 15f
cw_ref ref 0 15f
cw_ck0 ck0 0 20f
cw_ck180 ck180 0 20f
cw_nbias nbias 0 30f

.control
set noaskquit

* Read the static input of each slicer, ref minus its tap, with the clocks low.
op
let d0 = v(ref) - v(out06)
let d1 = v(ref) - v(out10)
let d2 = v(ref) - v(out14)
let vr = v(ref)
let vs = v(vddd)
set statics = ( $&d0 $&d1 $&d2 $&vr $&vs )
destroy all
let static = vector(7)
let static[0] = $statics[1]
let static[1] = $statics[2]
let static[2] = $statics[3]
let static[3] = $statics[1]
let static[4] = $statics[2]
let static[5] = $statics[3]
let static[6] = 0
let refdc = $statics[4]
let half = $statics[5]/2
alter vplain dc = $&refdc
echo ref at $&refdc V

* Bisect every shift at once. A slicer sees static + shift and decides one above its flip point.
let lo = -static - 60m
let hi = -static + 60m
let step = 0
while step < 11
  let mid = (lo + hi)/2
  let k = 0
  while k < 7
    let level = mid[k]
    alter vshift$&k dc = $&level
    let k = k + 1
  end
  tran 10p 4.4n

  * Phase 0 last decided from 3.1 ns and phase 1 from 3.6 ns, each read before its next edge.
  meas tran p0 find v(q0) at=3.95n
  meas tran p1 find v(q1) at=3.95n
  meas tran p2 find v(q2) at=3.95n
  meas tran p3 find v(q3) at=4.4n
  meas tran p4 find v(q4) at=4.4n
  meas tran p5 find v(q5) at=4.4n
  meas tran p6 find v(q6) at=3.95n
  set seen = ( $&p0 $&p1 $&p2 $&p3 $&p4 $&p5 $&p6 )
  destroy all
  let k = 0
  while k < 7
    let j = k + 1
    let qk = $seen[$&j]
    let midk = mid[k]
    if qk > half
      let hi[k] = midk
    else
      let lo[k] = midk
    end
    let k = k + 1
  end
  let step = step + 1
end

* Report each flip point as ref minus tap at the slicer's input, and its distance from the plain slicer's.
let flip = static + (lo + hi)/2
let plain = flip[6]*1000
echo plain_flip_mv = $&plain
let k = 0
while k < 6
  let fk = flip[k]*1000
  let sk = fk - plain
  if abs(lo[k] + static[k] + 60m) < 0.2m | abs(hi[k] + static[k] - 60m) < 0.2m
    echo slicer $&k: flip point at the edge of the window
  end
  echo slicer $&k flip_mv = $&fk systematic_mv = $&sk
  let k = k + 1
end
.endc
.end
