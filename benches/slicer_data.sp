* slicer flip point under data

* Common mode at the top of its travel, as in the slicer bench
.param cm={0.512*vdd - 1.4e3*83.3e-6}
.param window=10m

* supplies and the module's 20 uA reference
vdd vdd 0 {vdd}
iref 0 iref 20u
rref iref 0 1meg
xbias iref nbias vdd 0 bias
xwell nbias vnw vdd 0 well_bias

* buffered clock, crossing at 200 ps + n ns
vclk clk 0 pulse(0 {vdd} 180p 40p 40p 460p 1n)

* symbols in 500 ps slots, the slicer's own slot starting 150 ps before its crossing
* Every other decision is a test symbol within the window, the rest are +-10 to +-60 mV.
* A hash of the slot number draws them, so every code and every run sees the same order.
.param seed=11
.func fraction(x) {x - floor(x)}
.func draw(k, salt) {2*fraction(sin(k*12.9898 + salt*78.233 + {seed})*43758.5453) - 1}
bu u 0 v = draw(floor((time - 50p)/500p), 1)
bw w 0 v = draw(floor((time - 1.05n)/2n), 2)
vsel sel 0 pulse(0 1 1.05n 1p 1p 499p 2n)
vcentre centre 0 0
vgain gain 0 1
vstep step 0 0
ru u 0 1meg
rw w 0 1meg
bsymbol symbol 0 v = v(centre) + v(step) + v(gain)*(v(sel)*{window}*v(w)
+ + (1 - v(sel))*sgn(v(u))*(10m + 50m*abs(v(u))))
rsymbol symbol d 1k
csymbol d 0 30f

* ref on the positive input, the tap on the negative
vinp inp0 0 {cm}
binn inn0 0 v = {cm} - v(d)
rinp inp0 inp 50
rinn inn0 inn 50

vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
.options noinit

xdut inp inn clk t6 t5 t4 t3 t2 t1 t0 nbias q vnw vdd 0 slicer

.control
set noaskquit
op
let supply = v(vdd)
set keep = ( $&supply )
destroy all
let supply = $keep[1]
let cycles = 80
let codes = vector(5)
let codes[1] = 8
let codes[2] = -8
let codes[3] = 16
let codes[4] = -16
let flipdc = vector(5)
let flipdata = vector(5)
let worst = 0
let window = 10m
let unseparated = 0

let ci = 0
while ci < 5
  let code = codes[ci]
  let word = code + 128
  let k = 0
  while k < 7
    let level = (floor(word/2^k) - 2*floor(word/2^(k + 1)))*supply
    alter vt$&k dc = $&level
    let k = k + 1
  end

  * Find the flip point of the first decision from a DC start.
  alter vgain dc = 0
  alter vcentre dc = 0
  let lo = -60m
  let hi = 60m
  let j = 0
  while j < 10
    let mid = (lo + hi)/2
    alter vstep dc = $&mid
    tran 10p 1.15n
    let qend = v(q)[length(v(q)) - 1]
    set r = ( $&qend )
    destroy all
    if $r[1] gt supply/2
      let hi = mid
    else
      let lo = mid
    end
    let j = j + 1
  end
  let origin = (lo + hi)/2
  let flipdc[ci] = origin

  * Run the data around it with the same symbols at every code.
  alter vgain dc = 1
  alter vstep dc = 0
  alter vcentre dc = $&origin
  let tstop = cycles*1n + 0.2n
  tran 5p $&tstop

  * Read each decision's input at its crossing + 50 ps and its q before the next crossing.
  let level = vector(cycles)
  let decided = vector(cycles)
  let n = 0
  while n < cycles - 1
    let ts = 250p + n*1n
    let tq = 1.15n + n*1n
    meas tran vs find v(d) at=$&ts
    meas tran vq find v(q) at=$&tq
    let level[n] = vs - origin
    let decided[n] = vq gt supply/2
    let n = n + 1
  end

  * Fit one threshold to the test decisions, and one after a 0 and one after a 1.
  let best = 0
  let fewest = cycles
  let below = vector(2)
  let below[0] = -1
  let below[1] = -1
  let above = vector(2)
  let above[0] = 1
  let above[1] = 1
  let n = 3
  while n < cycles - 1
    let errors = 0
    let m = 3
    while m < cycles - 1
      if (level[m] gt level[n]) ne decided[m]
        let errors = errors + 1
      end
      let m = m + 2
    end
    if errors lt fewest
      let fewest = errors
      let best = level[n]
    end
    let p = decided[n - 1]
    if decided[n] eq 0 & level[n] gt below[p]
      let below[p] = level[n]
    end
    if decided[n] eq 1 & level[n] lt above[p]
      let above[p] = level[n]
    end
    let n = n + 2
  end
  let upper = 1
  let n = 3
  while n < cycles - 1
    if level[n] gt best & level[n] lt upper
      let upper = level[n]
    end
    let n = n + 2
  end
  let best = (best + upper)/2
  let after0 = (below[0] + above[0])*500
  let after1 = (below[1] + above[1])*500
  let gap0 = (below[0] - above[0])*1000
  let gap1 = (below[1] - above[1])*1000
  set fit = ( $&best $&fewest $&after0 $&gap0 $&after1 $&gap1 )
  destroy all
  let best = $fit[1]
  let fewest = $fit[2]
  let flipdata[ci] = origin + best
  let fdc = origin*1000
  let fdata = (origin + best)*1000
  echo code $&code: flip $&fdc mV from DC, $&fdata mV under data, $&fewest test decisions off one threshold
  echo code $&code: from the DC flip under data, after a 0 $fit[3] mV with gap $fit[4], after a 1 $fit[5] mV with gap $fit[6]
  if abs(best) gt worst
    let worst = abs(best)
  end
  let unseparated = unseparated + fewest
  if abs(best) gt 0.9*window
    echo code $&code: threshold at the edge of the test window
    let unseparated = unseparated + 1000
  end
  let ci = ci + 1
end

* Report the largest shift and both steps.
let stepdc = (flipdc[3] - flipdc[4])*1000/32
let stepdata = (flipdata[3] - flipdata[4])*1000/32
let shift = worst*1000
let ratio = stepdata/stepdc
echo flip_shift_mv = $&shift
echo step_dc_mv = $&stepdc
echo step_data_mv = $&stepdata
echo step_ratio = $&ratio
echo decisions_off_threshold = $&unseparated
.endc
.end
