# pewter-eye

pewter-eye is the receive slice of one lane of a four-lane parallel optical
module, on IHP SG13G2 CMOS at 1.2 V. It takes PAM4 photocurrent at 2 GBd
(4 Gb/s) from a photodiode, decides each symbol with six StrongARM slicers on
two 1 GHz clock phases, and delivers Gray-decoded symbols 16 bits at a time
at 250 MHz. The three decision levels are made feed-forward from the received
power itself: a matched dummy TIA is fed the photodiode's mean current through
a filtered mirror, and gain-scaled output stages place the thresholds at 0.6,
1.0 and 1.4 times the mean. Nothing in the data path has a peak detector, a
reset or a coupling capacitor.

## Block diagram

```
 photodiode ─1 nH─ pd_in ─► tia main (stages 1-3) ─► ctle ─► taps: stage 4 x1/k ─► stage 5 ─┐ out06 out10 out14
   cathode ─1 nH─ pd_bias                                                                   │
      sense PMOS ─ rppd/cmim ─ mirror ─► tia dummy (stages 1-3) ─► ctle ─► stage 4 ─► stage 5 ┴ ref (decoupled)
                                                                                             │
 clk0 ─50 Ω─► clock_buffer ─► slicers 0-2 (k = 0.6, 1.0, 1.4) ─► gray_decoder ─┐            │
 clk180 ─50 Ω─► clock_buffer ─► slicers 3-5 (k = 0.6, 1.0, 1.4) ─► gray_decoder ┴► demux ─► data[15:0], clk250
 iref ─► bias ─► trim DACs of the six slicers
```

The TIA, CTLE and taps are inverter stages whose gain is a ratio of
transconductances, so the main and dummy chains keep their absolute level and
the mean survives to the taps. Each slicer compares a main tap with the dummy
output `ref`, so the k = 1.4 slicer switches where the photocurrent divided by
1.4 equals the mean.

## Results

The figures below come from the transistor schematics (no layout is drawn
yet) in the runs named beside them. The lane figures are from one PRBS7 run
of 127 symbols (254 bits) per point, which shows the lane decoding but proves
no low error rate. `signoff run signoff/lane.toml` judges every row at every
corner it names, and rows not met yet are listed in `signoff/pending`.

| row | limit | result | run |
|---|---|---|---|
| `prbs_typical`, 100 uA, both aggressors at 400 uA | 0 errors | 0 errors in 254 bits at tt | `signoff sim signoff/lane.toml lane`, schematic |
| `bits_compared` | at least 254 | 254 at tt, ss and ff | same run |
| `prbs_400ua` | 0 errors | 0 errors in 254 bits at tt | same run |
| `prbs_corners` | 0 errors | 0 at tt and ff, 2 at ss (not met, and the TIA is not drawn yet) | same run |
| `eye_height`, worst of six slicers | at least 12 mV | 20.5 mV tt, 8.8 mV ss (not met), 25.2 mV ff | same run |
| `eye_width`, worst of six slicers | at least 0.30 UI | 0.56 UI tt, 0.40 UI ss, 0.68 UI ff | same run |
| `energy` | at most 10 pJ/bit | 4.68 pJ/bit at tt | same run |
| `prbs_2g5` (stretch) | 0 errors | 0 errors in 254 bits at tt | same run |
| `rlm` at 400 uA | at least 0.90 | 0.978 tt, 0.947 ss, 0.923 ff | `signoff sim signoff/lane.toml frontend`, schematic |
| `threshold_error` at 100, 200, 400 uA | at most 15 % | worst 4.7 % tt, 7.6 % ss, 14.8 % ff | same run |
| `slicer_offset` after trim, 12 mismatch samples | at most 10 mV | worst 2.6 mV tt, 6.0 mV ss, 2.3 mV ff | `signoff sim signoff/lane.toml slicer --corner CORNER`, schematic |
| `margin`, `training`, `scan_agreement`, `model_agreement` | | not built: the model and the logic come next | |
| logic and flow rows | | not built | |

The lane bench picks the CTLE code from the corner's own pulse response and
runs with every trim code at 0, because the logic that trains them does not
exist yet. It places each slicer's own sampling instant, the clock crossing
plus the aperture that its timing deck measures (76 ps at tt), at the phase
where the pulse response has its widest peak-distortion eye. At the slow
corner the last CTLE code is still the best one, and two slicers read
+7.5 mV as low. The design notes give the analysis, including the kickback
that each slicer puts on its own tap.

## Simulation cost

The figures come from one `.ci/run` on an 8-core machine, with other runs
sharing it. The lane decks' times are the CPU times that the lane bench
prints. The others are the elapsed times of one-thread runs, read from the
times of the files in their run folders.

| bench or deck | time |
|---|---|
| `lane` pulse deck (four front ends, one per CTLE code) | 136 to 155 s |
| `lane` timing deck (clock buffers, slicers, decoders and demux) | 193 to 197 s |
| `lane` whole-lane deck, 170 symbols | 1,036 to 1,102 s |
| `lane` bench, one point in all | about 1,400 s for 340 simulated bits, against 1 CPU s per bit (on the pending list) |
| `frontend` bench, one corner and OMA | 1 to 2 s |
| `slicer` bench, one mismatch sample (12 at each corner) | 18 to 33 s |
| demux bit-order test, one corner (two releases) | about 5 minutes |
| `.ci/run`, whole | 1,737 s on 8 cores, 8,300 CPU s (138 CPU minutes) |

At 138 CPU minutes the whole of CI needs at least 69 minutes on a 2-core
machine. It has not been run on one.

## Ports

| port | direction | function |
|---|---|---|
| `pd_in` | in | photodiode anode, TIA input |
| `pd_bias` | out | photodiode cathode bias and mean-current sense |
| `clk0`, `clk180` | in | 1 GHz sampling clocks, CMOS levels |
| `rst` | in | divider reset, active high, released through two clk0 flops |
| `trim0` to `trim5` [6:0] | in | slicer trim codes, two's complement |
| `ctle` [1:0] | in | CTLE zero select |
| `iref` | in | 20 uA bias reference |
| `data` [15:0] | out | Gray-decoded symbols, two phases of four symbols; `data[15:14]` is the earliest |
| `clk250` | out | demux clock to the logic; `data` changes near its falling edge |
| `vdda`, `vddd`, `vss` | supply | front end, slicers and clocks, common ground |

## Getting started

You need the tools of this machine: ngspice 45, xschem, Tcl 8.6 with tcllib,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. `signoff` judges every figure against the specification; only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything still failing is listed in `signoff/pending`.

Run the typical transistor lane alone, which prints `bits_compared` and
`bit_errors` among its figures:

    make lane

Run the project's own tests and `signoff run` on every configuration in
`signoff/`:

    make test

Both targets netlist the schematics first. `.ci/run` installs the Debian
packages the build uses and then runs `make test`.

## Repository

| path | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `spice/` | the levels above: `frontend.spice` and `lane.spice` |
| `benches/` | block decks, the lane bench script and its measurement package |
| `benches/bringup/` | behavioural bench models, used only by the bring-up run |
| `tests/` | tests of the measurement code and the demux bit-order test |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | the design review table and the design notes |
