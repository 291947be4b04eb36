pewter-eye small-signal bandwidth of the threshold taps

* Supply the taps with every coarse code at 0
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
* The well sits at vdda, where the well bias holds it at tt, ss and ff.
vmain main 0 dc 0.6 ac 1
vdummy dummy 0 dc 0.6 ac 0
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

* Hold the dummy at a 333 uA mean, 0.4 kohm from photocurrent, and main at each level's decision point
set pivot = $&vpiv
let vd = vpiv + 400*333.333e-6
alter vdummy dc = $&vd

* Read each output's gain and -3 dB frequency from its own input
foreach tag 06 10 14 ref
  let level = 1
  if $tag = ref
    alter vmain ac = 0
    alter vdummy ac = 1
    set out = ref
  else
    let level = $tag/10
    set out = out$tag
  end
  let vm = $pivot + level*400*333.333e-6
  alter vmain dc = $&vm
  ac dec 40 1e6 100e9
  let gain = mag(v($out))
  let f = real(frequency)
  let n = length(gain)
  let low = gain lt gain[0]/sqrt(2)
  let k = n - mean(low)*n
  if k < 1 | k > n - 1
    echo "error: $out has no -3 dB point below 100 GHz"
    quit 1
  end
  let g1 = gain[k-1]
  let g2 = gain[k]
  let target = gain[0]/sqrt(2)
  let fc = f[k-1]*(f[k]/f[k-1])^((g1 - target)/(g1 - g2))
  let ghz = fc/1e9
  let gain_db = db(gain[0])
  echo "bw_$out = $&ghz"
  echo "gain_$out = $&gain_db"
end
.endc

.end
