pewter-eye stage 4 ratio of the threshold taps

* Supply the taps with every coarse code at 0 and the well at vdda, where the
* well bias holds it at tt, ss at 95 C and ff at -10 C
vdd vdda 0 {vdd}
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

* Drive both inputs as the CTLE outputs would, and load each slicer input
vmain main 0 dc 0.6
vdummy dummy 0 dc 0.6
xdut main dummy
+ tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ out06 out10 out14 ref ref06 ref10 ref14 vdda vdda 0 taps
cl06 out06 0 40f
cl10 out10 0 40f
cl14 out14 0 40f
clref06 ref06 0 40f
clref10 ref10 0 40f
clref14 ref14 0 40f

.control
* Find stage 4's input pivot, where the bottom and top levels give the same output
dc vmain 0.2 1.0 1m
let d = v(out06) - v(out14)
let x = v(main)
let n = length(d)
let side = (d*d[0]) gt 0
let k = mean(side)*n - 1
let vpiv = -1
if k >= 0 & k < n - 1
  if side[k] = 1 & side[k+1] = 0
    let vpiv = x[k] + (x[k+1] - x[k])*d[k]/(d[k] - d[k+1])
  end
end
if vpiv < 0
  echo "error: the outputs of the bottom and top levels do not cross once"
  quit 1
end
echo "pivot_v = $&vpiv"
set pivot = $&vpiv

* Hold main at each level's ideal decision point and find the dummy input where the slicer inputs cross
* The CTLE gives 0.4 kohm from photocurrent at DC, so a mean of iavg moves the dummy input by 400 iavg.
set worst = 0
foreach iavg 83.333e-6 166.667e-6 333.333e-6
  foreach tag 06 10 14
    let level = $tag/10
    let span = 400*$iavg
    let vm = $pivot + level*span
    alter vmain dc = $&vm
    let start = $pivot + 0.7*span
    let stop = $pivot + 1.3*span
    let step = 0.6*span/300
    dc vdummy $&start $&stop $&step
    let d = v(out$tag) - v(ref$tag)
    let x = v(dummy)
    let n = length(d)
    let side = (d*d[0]) gt 0
    let k = mean(side)*n - 1
    let vd = -1
    if k >= 0 & k < n - 1
      if side[k] = 1 & side[k+1] = 0
        let vd = x[k] + (x[k+1] - x[k])*d[k]/(d[k] - d[k+1])
      end
    end
    if vd < 0
      echo "error: out$tag and ref do not cross once within 30 % of the decision point at $iavg A"
      quit 1
    end

    * Compare the dummy's move from the pivot with the ideal one, in the sweep's own plot
    let span = 400*$iavg
    let deviation = 100*(span/(vd - $pivot) - 1)
    echo "ratio error at out$tag, mean $iavg A: $&deviation %"
    let magnitude = abs(deviation)
    if magnitude > $worst
      set worst = $&magnitude
    end
  end
end

* Print the worst error over levels and means
echo "ratio_error_pct = $worst"
.endc

.end
