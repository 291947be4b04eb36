pewter-eye TIA mirror error

* Supply the TIA pair and load both outputs with a CTLE half's input
* Tie the chains' well to vdda, where the well bias holds it at this configuration's corners
vdd vdda 0 {vdd}
xtia pd_in pd_bias main dummy vdda vdda 0 tia
cmain main 0 20f
cdummy dummy 0 20f

* Draw the sensed mean from the cathode and feed the anode a fraction off it
vset nset 0 dc 83u
vfrac nfrac 0 dc 0
bsense pd_bias 0 i = v(nset)
banode vdda pd_in i = v(nset)*(1 + v(nfrac))

.control
* Sweep the anode current around each sensed level and find where the chains agree.
* A failed measure leaves frac undefined, so its level adds nothing to the count.
setplot const
let worst = 0
let judged = 0
foreach level 83u 150u 250u 333u
  alter vset dc = $level
  dc vfrac -0.03 0.03 0.0005
  meas dc frac when v(main)=v(dummy)
  let const.worst = max(const.worst, abs(frac))
  let const.judged = const.judged + 1 + 0*frac
  echo "mirror error at $level: $&frac"
end

* Stop without a figure unless every level was judged
if const.judged < 4
  echo "error: the chains do not cross within 3 % at every level"
  quit 1
end
let pct = 100*const.worst
echo "mirror_error_pct = $&pct"
quit 0
.endc
.end
