* slicer offset and trim search

* Decision common mode at the two ends of its travel, 1.4 kohm x (83 to 333 uA) below the stage-5 pivot
* The pivot, 0.614 V at the typical corner, is taken as the same fraction of the supply at every corner.
.param pivot={0.512*vdd}
.param cmhi={pivot - 1.4e3*83.3e-6}
.param cmlo={pivot - 1.4e3*333.3e-6}

* supplies and the module's 20 uA reference
vdd vdd 0 {vdd}
iref 0 iref 20u
rref iref 0 1meg
xbias iref nbias vdd 0 bias

* clock and inputs through 50 ohm with 35 ps edges
vclk clk0 0 pulse(0 {vdd} 50p 35p 35p 465p 1n)
rclk clk0 clk 50
vinp inp0 0 {cmhi}
vinn inn0 0 {cmhi}
rinp inp0 inp 50
rinn inn0 inn 50

* trim bits, set from the control loop
vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* both common-mode ends, read back by the control loop
vcmhi cmhi 0 {cmhi}
vcmlo cmlo 0 {cmlo}
.options noinit

xdut inp inn clk t6 t5 t4 t3 t2 t1 t0 nbias q vdd 0 slicer

.control
set noaskquit
let bad = 0
let steps = 0
let worst = 0
let worstraw = 0
let lsbmin = 1

* Read the supply and the two common-mode ends from the operating point (lists count from 1).
op
let vsupply = v(vdd)
let vhi = v(cmhi)
let vlo = v(cmlo)
set ends = ( $&vsupply $&vhi $&vlo )
destroy all
let supply = $ends[1]
let cmends = vector(2)
let cmends[0] = $ends[2]
let cmends[1] = $ends[3]

foreach side 0 1
  let cm = cmends[$side]
  echo searching at the common-mode end $side, $&cm V

  * Find the flip point at code 0 from 100 mV either side.
  let word = 0 + 128
  let k = 0
  while k < 7
    let level = (floor(word/2^k) - 2*floor(word/2^(k + 1)))*supply
    alter vt$&k dc = $&level
    let k = k + 1
  end
  let lo = -100m
  let hi = 100m
  let j = 0
  while j < 8
    let mid = (lo + hi)/2
    let vp = cm + mid/2
    let vn = cm - mid/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 10p 600p
    let qend = v(q)[length(v(q)) - 1]
    let qbend = v(xdut.qb)[length(v(q)) - 1]
    set r = ( $&qend $&qbend )
    destroy all
    let steps = steps + 1
    if $r[1] > $r[2]
      let hi = mid
    else
      let lo = mid
    end
    let j = j + 1
  end
  let flip0 = (lo + hi)/2
  if abs(lo) > 99.5m | abs(hi) > 99.5m
    let bad = bad + 1
  end

  * Search the trim code from the MSB with the inputs equal.
  let u = 0
  let b = 64
  let vp = cm
  let vn = cm
  while b > 0.5
    let trial = u + b - 64
    let word = trial + 128
    let k = 0
    while k < 7
      let level = (floor(word/2^k) - 2*floor(word/2^(k + 1)))*supply
      alter vt$&k dc = $&level
      let k = k + 1
    end
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 10p 600p
    let qend = v(q)[length(v(q)) - 1]
    let qbend = v(xdut.qb)[length(v(q)) - 1]
    set r = ( $&qend $&qbend )
    destroy all
    let steps = steps + 1
    if $r[1] > $r[2]
      let u = u + b
    end
    let b = b/2
  end
  let trimmed = u - 64

  * Find the flip point left at the trimmed code within 20 mV.
  let word = trimmed + 128
  let k = 0
  while k < 7
    let level = (floor(word/2^k) - 2*floor(word/2^(k + 1)))*supply
    alter vt$&k dc = $&level
    let k = k + 1
  end
  let lo = -20m
  let hi = 20m
  let j = 0
  while j < 8
    let mid = (lo + hi)/2
    let vp = cm + mid/2
    let vn = cm - mid/2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    tran 10p 600p
    let qend = v(q)[length(v(q)) - 1]
    let qbend = v(xdut.qb)[length(v(q)) - 1]
    set r = ( $&qend $&qbend )
    destroy all
    let steps = steps + 1
    if $r[1] > $r[2]
      let hi = mid
    else
      let lo = mid
    end
    let j = j + 1
  end
  let flipt = (lo + hi)/2
  if abs(lo) > 19.9m | abs(hi) > 19.9m
    let bad = bad + 1
  end

  * Take the LSB from both flip points, or from a code 16 away when the trim was small.
  if abs(trimmed) > 7.5
    let lsb = (flipt - flip0)/trimmed
  else
    let other = trimmed + 16
    let word = other + 128
    let k = 0
    while k < 7
      let level = (floor(word/2^k) - 2*floor(word/2^(k + 1)))*supply
      alter vt$&k dc = $&level
      let k = k + 1
    end
    let lo = flipt
    let hi = flipt + 150m
    let j = 0
    while j < 8
      let mid = (lo + hi)/2
      let vp = cm + mid/2
      let vn = cm - mid/2
      alter vinp dc = $&vp
      alter vinn dc = $&vn
      tran 10p 600p
      let qend = v(q)[length(v(q)) - 1]
      let qbend = v(xdut.qb)[length(v(q)) - 1]
      set r = ( $&qend $&qbend )
      destroy all
      let steps = steps + 1
      if $r[1] > $r[2]
        let hi = mid
      else
        let lo = mid
      end
      let j = j + 1
    end
    let lsb = ((lo + hi)/2 - flipt)/16
  end

  * Report this end and keep the worst.
  let osraw = -flip0*1000
  let ostrim = -flipt*1000
  let lsbmv = lsb*1000
  echo end $side: offset_raw $&osraw mV, code $&trimmed, offset left $&ostrim mV, lsb $&lsbmv mV
  if abs(ostrim) > worst
    let worst = abs(ostrim)
  end
  if abs(osraw) > worstraw
    let worstraw = abs(osraw)
  end
  if lsb < lsbmin
    let lsbmin = lsb
  end
end

* A search that ran into its limit voids the run.
echo decisions simulated: $&steps
if bad > 0
  echo searches at their limit: $&bad
  let offset_mv = undefined_on_purpose
else
  let lsb_mv = lsbmin*1000
  echo offset_mv = $&worst
  echo offset_raw_mv = $&worstraw
  echo lsb_mv = $&lsb_mv
end
.endc
.end
