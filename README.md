# pewter-eye

pewter-eye is the receive slice of one lane of a four-lane parallel optical
module, on IHP SG13G2 CMOS at 1.2 V. It takes PAM4 photocurrent at 2 GBd (4
Gb/s) from a photodiode, decides each symbol with six StrongARM slicers on two
1 GHz clock phases, and delivers Gray-decoded symbols 16 bits at a time at 250
MHz to its logic, which makes 32-bit words at 125 MHz, checks PRBS7 and trains
the thresholds and the CTLE code. The three decision levels are made
feed-forward from the received power itself: a matched dummy TIA is fed the
photodiode's mean current through a filtered mirror, and gain-scaled output
stages place the thresholds at 0.6, 1.0 and 1.4 times the mean. Nothing in the
data path has a peak detector, a reset or a coupling capacitor. A coarse DAC
of each level at stage 4 and a DAC in each slicer trim what the ratios leave,
and the logic finds their codes: first with the photodiode dark, then against
symbol statistics.

## Block diagram

```
 photodiode ─1 nH─ pd_in ─► tia main (stages 1-3) ─► ctle ─► taps: stage 4 x1/k ─► stage 5 ─┐ out06 out10 out14
   cathode ─1 nH─ pd_bias                                                                   │
      sense PMOS ─ rppd/cmim ─ mirror ─► tia dummy (stages 1-3) ─► ctle ─► stage 4 ─► stage 5 ┴ ref (decoupled)
                                                                                             │
 clk0 ─50 Ω─► clock_buffer ─► slicers 0-2 (k = 0.6, 1.0, 1.4) ─► gray_decoder ─┐            │
 clk180 ─50 Ω─► clock_buffer ─► slicers 3-5 (k = 0.6, 1.0, 1.4) ─► gray_decoder ┴► demux ─► data[15:0], clk250
 iref ─► bias ─► trim DACs of the six slicers                                                    │
 rx_logic (SystemVerilog): last 2:1, PRBS7 check, training, registers ◄──────────────────────────┘
   ─► word[31:0] at 125 MHz; trim0-5, tap0-2, ctle, dark_req back to the lane
```

The TIA, CTLE and taps are inverter stages whose gain is a ratio of
transconductances, so the main and dummy chains keep their absolute level and
the mean survives to the taps. Each slicer compares a main tap with the dummy
output `ref`, so the k = 1.4 slicer switches where the photocurrent divided by
1.4 equals the mean.

## Results

The figures below come from the transistor schematics (no layout is drawn
yet), the statistical model and the logic on the sampled front-end model, in
the runs named beside them. The lane figures are from one PRBS7 run of 127
symbols (254 bits) per point, which shows the lane decoding but proves no low
error rate. `signoff run signoff/lane.toml` judges every row at every corner
it names, and rows not met yet are listed in `signoff/pending`.

| row | limit | result | run |
|---|---|---|---|
| `prbs_typical`, 100 uA, both aggressors at 400 uA | 0 errors | 0 errors in 254 bits at tt | `lane` bench, schematic, codes trained by the logic |
| `prbs_corners` | 0 errors, extracted TIA | 0 at tt and ff, 6 at ss in 254 bits each (schematic; not met, and the lane does not yet use the drawn TIA) | same |
| `bits_compared` | at least 254 | 254 at every corner | same |
| `prbs_400ua` | 0 errors | 0 errors at tt, 62.8 mV inner eye | same |
| `eye_height`, worst of six slicers | at least 12 mV | 25.6 mV tt, 9.8 mV ss (not met), 31.3 mV ff | same |
| `eye_width`, worst of six slicers | at least 0.30 UI | 0.56 UI tt, 0.42 UI ss, 0.60 UI ff | same |
| `energy` | at most 10 pJ/bit | 6.6 pJ/bit at tt | same |
| `model_agreement` | at most 20 % | 1.5 % tt, 14.8 % ss, 1.0 % ff, 11.9 % at tt and 400 uA | same, model against schematic |
| `margin` at 1e-12, at the trained CTLE code | at least 5 mV | 3.3 mV tt, -3.0 mV ss, 3.8 mV ff (not met) | `model` bench, model estimate on the schematic's blocks |
| `training` | at most 65,536 word clocks | 11,633 to 19,886 word clocks at tt, ss and ff at 100, 200 and 400 uA | `model` bench, logic on the sampled front-end model |
| `logic_bench`, `logic_reset` | 0 failures, 0 unknowns | 0 failures and 2 listed misses in 78 cases, 0 unknown output bits | `logic` bench, Verilator and Icarus |
| `rlm` at 400 uA | at least 0.90 | 0.978 tt, 0.947 ss, 0.923 ff | `frontend` bench, schematic |
| `threshold_error` at 100, 200, 400 uA | at most 15 % | worst 3.9 % tt, 5.1 % ss, 14.9 % ff | same |
| `slicer_offset` after trim, 12 mismatch samples | at most 10 mV | at most 1.2 mV tt, 2.1 mV ss, 3.4 mV ff | `slicer` bench, schematic |
| `chain_mismatch`, 30 samples (project row) | sigma at most 4 uA | 30 to 40 uA (not met) | `chain` bench, schematic |
| `pd_reverse_bias` (project row) | at least 0 mV | 74 mV ss, 135 mV tt, 213 mV ff at the 533 uA peak | `frontend` bench, schematic |
| `mirror_error` (project row) | at most 0.5 % | at most 0.21 % | same |
| `coarse_range` (project row) | at least 40 uA | 42.9 uA ss, 48.7 uA tt, 51.7 uA ff | same |
| `systematic_offset` (project row) | at most 2 mV | 0.75 mV at 100 uA at every corner; 6.25 mV tt, 4.4 mV ss, 6.0 mV ff at 400 uA (not met) | `model` bench's kick deck, schematic, nominal devices |
| `slicer_resolve`, `trim_range` (project rows) | 250 ps, 109 mV | 324 to 488 ps at tt and ss, 27 to 59 mV (not met), see `signoff/pending` | `slicer` bench, schematic |
| `margin_after_power_step` (project row) | at least 5 mV | -6.0 mV tt, -40.5 mV ss, -7.2 mV ff (not met) | `model` bench, model estimate |
| `margin_200ua` (project row, tt) | at least 5 mV | 9.77 mV at the trained CTLE code 1; 1.29 mV with the fault `middle_bypass_on_dummy` | `model` bench, TIA and taps extracted, model estimate |
| `margin_50ua`, `prbs_2g5` (stretch) | | margin -5.7 mV tt, -11.9 mV ss, -5.0 mV ff (model); the 2.5 GBd point stopped in the model's channel check, whose pulse record had a repeated time point | `model` and `lane` benches |
| `flow_violations`, `flow_setup`, `flow_hold` | 0 violations, slack at least 0 ns | 0 violations, setup 0.054 ns, hold 0.121 ns, worst of slow and fast with a 5 % derate; 7,848 cells, 114,750 um2, 29.0 CPU minutes | `flow` bench, stock OpenROAD flow, `build/runs/flow` |
| `scan_agreement` | | not built | |

The TIA and the taps are drawn, each by one Magic script in `layout/`, and
signed off on their own in `signoff/tia.toml` and `signoff/taps.toml` (DRC,
LVS, capacitance extraction and LEF, with one row and one layout fault each).
The lane still simulates their schematics. Their pictures in `doc/plots/`
(`tia_layout.png`, `taps_layout.png`) are rendered from the GDS by
`doc/plots/layout_png.py` with the klayout module.

| drawn cell | area | wiring capacitance | own row | run |
|---|---|---|---|---|
| `tia` | 13,893 um2 (246.4 by 56.4 um) | 1,216 fF | `mirror_error` 0.074 % tt, 0.214 % ss, 0.143 % ff (at most 0.5 %) | `signoff run signoff/tia.toml`, extracted |
| `taps` | 26,775 um2 (99.5 by 269.1 um) | 1,104 fF | `ratio_error` 1.44 % tt, 1.87 % ss, 1.88 % ff (at most 2 %) | `signoff run signoff/taps.toml`, extracted |

The lane figures come from `.ci/run` on main (schematic, 254 bits a point),
the model and training figures from the same run's `model` bench, and the
other figures from the block benches' runs named in the design notes. The
plots in `doc/plots/` (channel loss, the error rate of the worst slicer
against its threshold, and the codes during training) come from a `lane`
run at tt on an earlier state of the same design and were written by
`doc/plots/make_plots.py`.

The `model` bench measures the blocks at the corner (pulse and aggressor
responses, .noise, the mean path, the slicer's sampling window, noise and
dead zone, chain and slicer mismatch, the DAC steps and the slopes at the
decision points), runs the statistical model on them, and trains the logic
around the sampled front-end model that the model writes. At 100 and 400 uA
it also finds each clocked slicer's flip point with nominal devices and the
anode at its level's threshold (`systematic_offset`). The `lane` bench does
the same, then runs the transistor lane with the codes that the logic found
and places each slicer's sampling instant (its clock crossing plus the
aperture that its timing deck measures) at the phase that the model picks.
The margin estimates assume 3 ps rms of sampling jitter, and take the
chains' .noise through the slicer's measured sampling window, the slicer's
own noise from a seeded transient with its standard error, and its dead zone
counted as errors (`doc/model.rst`, Slicer figures).

## Simulation cost

The figures come from one `.ci/run` on a clean clone of main, on an 8-core
machine. At 176 CPU minutes the whole of CI needs at least 88 minutes on a
2-core machine; it has not been run on one. The `lane` and `model` benches
print the CPU time of their ngspice runs (`simulation_cpu_s`); the deck
benches' figures are elapsed times of one-thread runs.

| bench or deck | CPU time |
|---|---|
| `lane` bench, one point: pulse deck | 41 to 52 s |
| `lane` bench, one point: timing deck (aperture scan) | 60 to 76 s |
| `lane` bench, one point: whole-lane deck, 160 symbols | 726 to 743 s |
| `lane` bench, one point in all | 935 to 959 s for 254 compared bits, 3.7 to 3.8 CPU s per bit (against 1, on the pending list) |
| `model` bench, one point | 134 to 160 s; 325 to 368 s at 400 uA with the kick deck; 457 to 491 s at 100 uA with the kick deck and the power step |
| `frontend` bench, one corner and OMA | about 9 s |
| fault `middle_bypass_on_dummy`: taps rebuilt, one `model` point at 200 uA | about 145 s |
| `slicer` bench, one mismatch sample (12 at each corner) | about 50 s |
| `chain` bench, 30 samples at each corner | about 70 s in all |
| `logic` bench and reset test | about 25 s, plus about 60 s for the Verilator build |
| demux bit-order test, one corner (two releases) | about 2 minutes |
| `signoff run signoff/tia.toml`, `signoff/taps.toml` (DRC, LVS, extraction, LEF, own row at three corners, one fault) | about 2 and 4 CPU minutes |
| `.ci/run`, whole | 1,921 s on 8 cores, 10,540 CPU s (176 CPU minutes), ending in `SIGNOFF OPEN` for the lane and `SIGNOFF PASS` for `tia` and `taps` |

## Ports

| port | direction | function |
|---|---|---|
| `pd_in` | in | photodiode anode, TIA input |
| `pd_bias` | out | photodiode cathode bias and mean-current sense |
| `clk0`, `clk180` | in | 1 GHz sampling clocks, CMOS levels |
| `rst` | in | divider reset, active high, released through two clk0 flops |
| `trim0` to `trim5` [6:0] | in | slicer trim codes, two's complement; a positive code raises the threshold |
| `tap0` to `tap2` [5:0] | in | coarse trim codes of the levels 0.6, 1.0 and 1.4, two's complement; a positive code raises the threshold |
| `ctle` [1:0] | in | CTLE zero select |
| `iref` | in | 20 uA bias reference |
| `data` [15:0] | out | Gray-decoded symbols, two phases of four symbols; `data[15:14]` is the earliest |
| `clk250` | out | demux clock to the logic; `data` changes near its falling edge |
| `vdda`, `vddd`, `vss` | supply | front end, slicers and clocks, common ground |

## Getting started

You need the tools of this machine: ngspice 45, xschem, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), Tcl 8.6 with tcllib,
Verilator 5, Icarus Verilog 13, yosys, Python 3 with a virtual environment
holding NumPy, SciPy, scikit-rf and pytest, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every figure against the specification; only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything still failing is listed in `signoff/pending`.

Run the typical transistor lane alone, which prints `bits_compared` and
`bit_errors` among its figures:

    make lane

Run the project's own tests and `signoff run` on every configuration in
`signoff/`:

    make test

Both targets netlist the schematics first, and `make test` draws the layouts (`make layout`, into `build/gds/`). `make test` also runs the
measurement tests, the model's tests (`make model`), the demux bit-order test
at three corners and the logic build (`make logic`). `.ci/run` installs the
Debian packages the build uses, makes the virtual environment `.venv` with
the model's packages, and then runs `make test`.

The plots in `doc/plots/` are written by `doc/plots/make_plots.py` from the
block results of one `model` or `lane` run and a training trace from the
logic bench (`build/logic/logic_bench +params=FILE +out=FILE +trace=FILE`);
it needs matplotlib in `.venv`.

## Repository

| path | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `layout/` | Magic Tcl scripts of the drawn cells (`tia`, `taps`) |
| `logic/` | the receive logic in SystemVerilog, its testbench and reset test (see `doc/logic.rst`) |
| `model/` | the statistical eye model, a Python package (see `doc/model.rst`) |
| `spice/` | the levels above: `frontend.spice` and `lane.spice` |
| `benches/` | block decks, the lane bench script and its measurement package |
| `benches/bringup/` | behavioural bench models, used only by the bring-up run |
| `tests/` | tests of the measurement code, the model's tests, the front-end deck tests and the demux bit-order test |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | the design review table, the design notes, the logic and model guides, and the plots with their generator |
