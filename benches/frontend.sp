pewter-eye front end DC levels and thresholds

* Include the front end, TIA pair, CTLE and threshold taps
.include spice/frontend.spice

* Supply and bias the front end at CTLE code 00 and coarse codes 0, and load each slicer input
vdd vdda 0 {vdd}
iiref 0 iref 20u
riref iref 0 1meg
xbias iref nbias vdda 0 bias
vctle1 ctle1 0 0
vctle0 ctle0 0 0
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
cl06 out06 0 40f
cl10 out10 0 40f
cl14 out14 0 40f
clref06 ref06 0 40f
clref10 ref10 0 40f
clref14 ref14 0 40f

* Draw the mean photocurrent from the cathode and sweep the anode current
ibias pd_bias 0 dc {5*oma/6}
ilevel vdda pd_in dc 0

* Carry oma as a node voltage for the control block
voma noma 0 {oma}

.control
* Read oma, then sweep the anode current on a grid that holds every level
op
let well_forward_bias_mv = 1e3*(v(vdda) - v(xfe.vnw))
echo "well_forward_bias_mv = $&well_forward_bias_mv"
let oma = v(noma)
let s = oma/3
let h = s/200
let istop = 4.6*s
dc ilevel 0 $&istop $&h

* Derive the steps again, since the operating point keeps its vectors in its own plot
let oma = v(noma)[0]
let s = oma/3
let h = s/200
let n = length(v(ref06))
if n < 900
  echo "error: the sweep stopped early"
  quit 1
end

* Take levels at 1 to 4 times OMA/3, which lie on the grid
let vc = v(xfe.ctle_main)
let c1 = vc[200]
let c2 = vc[400]
let c3 = vc[600]
let c4 = vc[800]
let o06 = v(out06)
let o10 = v(out10)
let o14 = v(out14)
let a1 = o06[200]
let a2 = o06[400]
let b2 = o10[400]
let b3 = o10[600]
let e3 = o14[600]
let e4 = o14[800]

* Find each threshold where the slicer inputs cross, and check it crosses once
let d = v(out06) - v(ref06)
let side = (d*d[0]) gt 0
let k = mean(side)*length(side) - 1
let t06 = -1
if k >= 0 & k < n - 1
  if side[k] = 1 & side[k+1] = 0
    let t06 = h*(k + d[k]/(d[k] - d[k+1]))
  end
end
let d = v(out10) - v(ref10)
let side = (d*d[0]) gt 0
let k = mean(side)*length(side) - 1
let t10 = -1
if k >= 0 & k < n - 1
  if side[k] = 1 & side[k+1] = 0
    let t10 = h*(k + d[k]/(d[k] - d[k+1]))
  end
end
let d = v(out14) - v(ref14)
let side = (d*d[0]) gt 0
let k = mean(side)*length(side) - 1
let t14 = -1
if k >= 0 & k < n - 1
  if side[k] = 1 & side[k+1] = 0
    let t14 = h*(k + d[k]/(d[k] - d[k+1]))
  end
end

* Stop without figures if a threshold is missing
if t06 < 0 | t10 < 0 | t14 < 0
  echo "error: a threshold was not found once in the sweep"
  quit 1
end

* Compute the level mismatch of the main chain at the CTLE output
let vmid = (c1 + c4)/2
let es1 = (c2 - vmid)/(c1 - vmid)
let es2 = (c3 - vmid)/(c4 - vmid)
let rlm = 3*es1
if 3*es2 < rlm
  let rlm = 3*es2
end
if 2 - 3*es1 < rlm
  let rlm = 2 - 3*es1
end
if 2 - 3*es2 < rlm
  let rlm = 2 - 3*es2
end

* Take the worst threshold distance from its midpoint, in percent of the spacing
let e06 = 100*abs(t06 - 1.5*s)/s
let e10 = 100*abs(t10 - 2.5*s)/s
let e14 = 100*abs(t14 - 3.5*s)/s
let threshold_error_pct = e06
if e10 > threshold_error_pct
  let threshold_error_pct = e10
end
if e14 > threshold_error_pct
  let threshold_error_pct = e14
end

* Measure the spacing at each slicer between the two levels around its threshold
let spacing06_mv = 1000*abs(a2 - a1)
let spacing10_mv = 1000*abs(b3 - b2)
let spacing14_mv = 1000*abs(e4 - e3)
let ctle_transimpedance_ohm = (c4 - c1)/(3*s)

* Print the figures
echo "rlm = $&rlm"
echo "threshold_error_pct = $&threshold_error_pct"
echo "spacing06_mv = $&spacing06_mv"
echo "spacing10_mv = $&spacing10_mv"
echo "spacing14_mv = $&spacing14_mv"
echo "ctle_transimpedance_ohm = $&ctle_transimpedance_ohm"

* Take the photodiode's reverse bias with the sense at the mean and the anode at the peak
let pd_reverse_bias_mv = 1000*(v(pd_bias)[800] - v(pd_in)[800])
echo "pd_reverse_bias_mv = $&pd_reverse_bias_mv"

* Keep what the coarse codes need as variables, since each sweep opens a plot of its own
* The code sweeps take a coarser grid, because the coarse trim DAC more than doubles the cost of each point.
let vdd = v(vdda)[0]
let istop = 6*s
let hc = 5*h
set vddv = $&vdd
set hv = $&hc
set istopv = $&istop
set zero = ( $&t06 $&t10 $&t14 )
set lsbv = 0
set lsbuv = 0
set rangev = 1
set rangeuv = 1

* Sweep again with every level at coarse codes +1, -1, +63 and -64
foreach code 1 -1 63 -64
  let u = $code
  if u < 0
    let u = u + 128
  end
  let vdd = $vddv
  foreach bit 0 1 2 3 4 5 6
    let vb = vdd*(floor(u/2^$bit) - 2*floor(u/2^($bit + 1)))
    alter vtap0_$bit dc = $&vb
    alter vtap1_$bit dc = $&vb
    alter vtap2_$bit dc = $&vb
  end
  dc ilevel 0 $istopv $hv

  * Move each threshold, and the slicer input at the code-0 threshold, by the code
  set index = 1
  foreach tag 06 10 14
    let h = $hv
    let istop = $istopv
    let t0 = $zero[$index]
    let d = v(out$tag) - v(ref$tag)
    let n = length(d)
    let side = (d*d[0]) gt 0
    let k = mean(side)*length(side) - 1
    let t = -1
    if k >= 0 & k < n - 1
      if side[k] = 1 & side[k+1] = 0
        let t = h*(k + d[k]/(d[k] - d[k+1]))
      end
    end
    if k = n - 1
      * The threshold left the sweep, so its move is at least the distance to the sweep's end
      echo "note: at code $code the threshold of out$tag lies beyond the sweep"
      let t = (0 gt $code)*0 + ($code gt 0)*istop
    end
    if t < 0
      echo "error: the threshold of out$tag at coarse code $code was not found once in the sweep"
      quit 1
    end
    let j = floor(t0/h)
    let f = t0/h - j
    let dv = d[j] + f*(d[j+1] - d[j])
    let dt = t - t0
    if dt*$code <= 0 | dv*$code <= 0
      echo "error: coarse code $code moves the threshold of out$tag the wrong way ($&dt A, $&dv V)"
      quit 1
    end
    let mv = 1000*abs(dv)
    let ua = 1e6*abs(dt)
    if abs($code) = 1
      if mv > $lsbv
        set lsbv = $&mv
      end
      if ua > $lsbuv
        set lsbuv = $&ua
      end
    else
      if mv < $rangev | $rangev = 1
        set rangev = $&mv
      end
      if ua < $rangeuv | $rangeuv = 1
        set rangeuv = $&ua
      end
    end
    echo "coarse code $code at out$tag: threshold moved $&ua uA, slicer input $&mv mV"
    let index1 = $index + 1
    set index = $&index1
  end
end

* Print the coarse DAC's worst step and smallest range at the slicer inputs
echo "coarse_lsb_mv = $lsbv"
echo "coarse_lsb_ua = $lsbuv"
echo "coarse_range_mv = $rangev"
echo "coarse_range_ua = $rangeuv"

* Return every coarse code to 0 before the mirror sweeps
foreach bit 0 1 2 3 4 5 6
  alter vtap0_$bit dc = 0
  alter vtap1_$bit dc = 0
  alter vtap2_$bit dc = 0
end


* Sweep the main chain alone over the whole mean range as the reference curve
dc ilevel 0 360e-6 0.5e-6
set reference = $curplot
let mstep = 0.5e-6
let vm = v(xfe.main)
let nm = length(vm)
let im = mstep*vector(nm)
if nm < 700
  echo "error: the reference sweep stopped early"
  quit 1
end
if vm[nm-1] >= vm[0]
  echo "error: the main chain output does not fall with current"
  quit 1
end

* Sweep the sensed mean and read the dummy output it gives through the mirror
dc ibias 83.333e-6 333.333e-6 10e-6
let vd = v(xfe.dummy)
let nd = length(vd)
let isense = 83.333e-6 + 10e-6*vector(nd)
if nd < 26
  echo "error: the mirror sweep stopped early"
  quit 1
end

* Refer each dummy level to the main current that gives it, and keep the worst error
let vm = {$reference}.vm
let im = {$reference}.im
let nm = length(vm)
let mirror_error_pct = -1
let j = 0
while j < nd
  let y = vd[j]
  if y gt vm[0] | y lt vm[nm-1]
    echo "error: a dummy level lies outside the main chain's range"
    quit 1
  end
  let k = mean(vm gt y)*nm - 1
  let ieq = im[k] + (im[k+1] - im[k])*(vm[k] - y)/(vm[k] - vm[k+1])
  let error = 100*abs(ieq/isense[j] - 1)
  if error gt mirror_error_pct
    let mirror_error_pct = error
  end
  let j = j + 1
end
echo "mirror_error_pct = $&mirror_error_pct"
.endc
.end
