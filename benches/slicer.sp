* slicer offset, trim range and resolve time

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
xwell nbias vnw vdd 0 well_bias

* clock and inputs through 50 ohm with 35 ps edges
* vlead holds inp away from its test level for the first cycle of a resolve run, and is 0 V
* for the whole of a one-cycle run.
vclk clk0 0 pulse(0 {vdd} 50p 35p 35p 465p 1n)
rclk clk0 clk 50
vinp inp1 0 {cmhi}
vlead inp0 inp1 pulse(0 0 900p 20p 20p 10n 20n)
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

xdut inp inn clk t6 t5 t4 t3 t2 t1 t0 nbias q vnw vdd 0 slicer

.control
set noaskquit
let bad = 0
let steps = 0
let worst = 0
let worstraw = 0
let slowest = 0
let rangemin = 1
let trained = vector(2)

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

* Each flip point is a bisection on vinp - vinn at one code: task 0 at code 0, task 1 at the
* positive end of the DAC, task 2 at its negative end, task 3 at the trained code and task 4 at
* the code trained at the other end.
let taskcode = vector(5)
let tasklo = vector(5)
let taskhi = vector(5)
let taskn = vector(5)
let flips = vector(5)

foreach pass 0 1
  foreach side 0 1
    let cm = cmends[$side]
    let other = 1 - $side
    if $pass = 0
      echo searching at the common-mode end $side, $&cm V
      let first = 0
      let last = 3
    else
      let first = 4
      let last = 4
      let taskcode[4] = trained[other]
      let tasklo[4] = -80m
      let taskhi[4] = 80m
      let taskn[4] = 9
    end
    let task = first
    while task <= last

      * Set up the task, then search its code from the MSB first when it is task 3.
      if task = 0
        let taskcode[0] = 0
        let tasklo[0] = -100m
        let taskhi[0] = 100m
        let taskn[0] = 8
      end
      if task = 1
        let taskcode[1] = 63
        let tasklo[1] = flips[0] - 150m
        let taskhi[1] = flips[0] + 150m
        let taskn[1] = 11
      end
      if task = 2
        let taskcode[2] = -64
        let guess = flips[0] - (flips[1] - flips[0])*64/63
        let tasklo[2] = guess - 20m
        let taskhi[2] = guess + 20m
        let taskn[2] = 8
      end
      if task = 3
        let u = 0
        let b = 64
        while b > 0.5
          let word = u + b - 64 + 128
          let k = 0
          while k < 7
            let level = (floor(word/2^k) - 2*floor(word/2^(k + 1)))*supply
            alter vt$&k dc = $&level
            let k = k + 1
          end
          alter vinp dc = $&cm
          alter vinn dc = $&cm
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
        let trained[$side] = u - 64
        let taskcode[3] = u - 64
        let tasklo[3] = -20m
        let taskhi[3] = 20m
        let taskn[3] = 8
      end

      * Find the flip point of the task.
      let word = taskcode[task] + 128
      let k = 0
      while k < 7
        let level = (floor(word/2^k) - 2*floor(word/2^(k + 1)))*supply
        alter vt$&k dc = $&level
        let k = k + 1
      end
      let lo = tasklo[task]
      let hi = taskhi[task]
      let edge = (hi - lo)/2^taskn[task]
      let j = 0
      while j < taskn[task]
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
      let flips[$&task] = (lo + hi)/2
      if lo < tasklo[task] + 1.5*edge | hi > taskhi[task] - 1.5*edge
        echo end $side task $&task: flip point at the edge of its window
        let bad = bad + 1
      end
      let task = task + 1
    end

    if $pass = 0

      * Resolve 1 mV at each end of the DAC, from a first cycle decided the other way.
      let full = 1
      while full <= 2
        let word = taskcode[full] + 128
        let k = 0
        while k < 7
          let level = (floor(word/2^k) - 2*floor(word/2^(k + 1)))*supply
          alter vt$&k dc = $&level
          let k = k + 1
        end
        let fullcode = taskcode[full]
        let sense = 3 - 2*full
        let mid = flips[full] + sense*1m
        let vp = cm + mid/2
        let vn = cm - mid/2
        let lead = -sense*40m
        alter vinp dc = $&vp
        alter vinn dc = $&vn
        alter @vlead[pulse] = [ $&lead 0 900p 20p 20p 10n 20n ]
        tran 5p 1.6n
        let tq = -1
        let tc = -1
        let half = supply/2
        meas tran tc when v(clk)=$&half rise=2
        if sense > 0
          meas tran tq when v(q)=$&half rise=1 from=1.05n
        else
          meas tran tq when v(q)=$&half fall=1 from=1.05n
        end
        let qend = v(q)[length(v(q)) - 1]
        set r = ( $&tq $&tc $&qend )
        destroy all
        alter @vlead[pulse] = [ 0 0 900p 20p 20p 10n 20n ]
        let steps = steps + 2
        let tqv = $r[1]
        let tcv = $r[2]
        let qv = $r[3]
        let resolve = (tqv - tcv)*1e12
        if tqv < 0 | tcv < 0 | (sense > 0 & qv < supply/2) | (sense < 0 & qv > supply/2)
          echo end $side code $&fullcode: 1 mV not resolved within the clock phase
          let resolve = 1000
        end
        echo end $side code $&fullcode: 1 mV resolves in $&resolve ps
        if resolve > slowest
          let slowest = resolve
        end
        let full = full + 1
      end

      * Report this end and keep the worst.
      let lsb = (flips[2] - flips[1])/127
      let up = abs(flips[1] - flips[0])*1000
      let down = abs(flips[2] - flips[0])*1000
      let osraw = -flips[0]*1000
      let ostrim = -flips[3]*1000
      let lsbmv = abs(lsb)*1000
      let code = trained[$side]
      echo end $side: offset_raw $&osraw mV, code $&code, offset left $&ostrim mV
      let fz = flips[0]*1000
      let fp = flips[1]*1000
      let fm = flips[2]*1000
      echo end $side: flip points $&fz mV at code 0, $&fp mV at code 63, $&fm mV at code -64
      echo end $side: lsb $&lsbmv mV, range $&up mV at code 63 and $&down mV at code -64
      echo lsb_mv = $&lsbmv
      if abs(ostrim) > worst
        let worst = abs(ostrim)
      end
      if abs(osraw) > worstraw
        let worstraw = abs(osraw)
      end
      if up < rangemin*1000
        let rangemin = up/1000
      end
      if down < rangemin*1000
        let rangemin = down/1000
      end
    else
      let osother = abs(flips[4])*1000
      let code = taskcode[4]
      echo end $side: offset $&osother mV at code $&code trained at the other end
      echo offset_other_end_mv = $&osother
    end
  end
end

* A search that ran into its window voids the run.
echo decisions simulated: $&steps
if bad > 0
  echo searches at their limit: $&bad
  let offset_mv = undefined_on_purpose
else
  let range_mv = rangemin*1000
  echo offset_mv = $&worst
  echo offset_raw_mv = $&worstraw
  echo resolve_ps = $&slowest
  echo trim_range_mv = $&range_mv
end
.endc
.end
