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
 iref ─► bias ─► trim DACs of the six slicers, well_bias of the front end and of the slicers      │
 rx_logic (SystemVerilog): last 2:1, PRBS7 check, training, registers ◄──────────────────────────┘
   ─► word[31:0] at 125 MHz; trim0-5, tap0-2, ctle, dark_req back to the lane
```

The TIA, CTLE and taps are inverter stages whose gain is a ratio of
transconductances, so the main and dummy chains keep their absolute level and
the mean survives to the taps. Each slicer compares a main tap with the dummy
output `ref`, so the k = 1.4 slicer switches where the photocurrent divided by
1.4 equals the mean. Each level's slicers take `ref` through a switch of
their own (`ref06`, `ref10`, `ref14`), so that a clock edge kicks both
slicer inputs alike.

The self-biased inverters lose most of their current at slow transistors,
-10 C and 1.14 V, where their thresholds rise while the supply does not.
The PMOS of the front end and of the slicers therefore sit in n-wells that a
`well_bias` cell on each supply biases: a replica inverter in the well is
compared with a current made from `iref`, and where it falls short the well
is pulled below the supply by at most about 0.45 V, which forward-biases
every PMOS in it. At tt, ff and ss at 95 C the wells stay within 25 mV of
the supply.

## Results

The lane figures come from the transistor lane with the TIA and the taps
extracted from their layouts (devices merged, capacitance only) and every
other block from its schematic. Each point is one PRBS7 run of 127 symbols
(254 bits) with the victim at 100 uA and both aggressors at 400 uA, which
shows the lane decoding but proves no low error rate. The margins are
estimates of the statistical model at 1e-12 with 3 ps rms of sampling jitter,
the chains' .noise through the slicer's measured sampling window, and the
slicer's own measured noise and dead zone. All figures are from one `.ci/run`
on a clean clone of main, which ended `SIGNOFF OPEN` for the lane and
`SIGNOFF PASS` for `tia` and `taps`, and `signoff/pending` lists every row
still missed with its reason. The datasheet, `doc/datasheet.rst`, gives the
same figures with the lane's use.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| `prbs_typical`, `prbs_corners`: errors in 254 bits | 0 | 0 | 1 (missed) | 0 | `lane`, extracted TIA and taps |
| `eye_height`, worst of six slicers | at least 12 mV | 21.5 mV | 13.2 mV | 28.7 mV | `lane` |
| `eye_width`, worst of six slicers | at least 0.30 UI | 0.546 UI | 0.419 UI | 0.709 UI | `lane` |
| `prbs_slow_cold`, `eye_height_slow_cold`, `eye_width_slow_cold` (project rows) at ss, -10 C and 1.14 V | 0, 12 mV, 0.30 UI | | 0 errors, 12.7 mV, 0.398 UI | | `lane` |
| `energy` | at most 10 pJ/bit | 8.01 pJ/bit | | | `lane` |
| `prbs_400ua`: errors in 254 bits at 400 uA | 0 | 0 (inner eye 55.6 mV) | | | `lane` |
| `model_agreement`, inner eye | at most 20 % | 44.6 % (missed) | 68.4 % (missed) | 21.9 % (missed) | `lane`, model against transistors |
| `model_centre_error` (project row) | at most 3 mV | 5.07 mV (missed) | 4.19 mV (missed) | 5.39 mV (missed) | `lane`, model against transistors |
| `pulse_eye` at the trained CTLE code (project row) | at least 22 mV | 33.8 mV | 21.8 mV (missed) | 37.9 mV | `model`, pulse deck |
| `rlm` at 400 uA | at least 0.90 | 0.979 | 0.944 | 0.923 | `frontend`, extracted TIA and taps |
| `threshold_error`, 100 to 400 uA | at most 15 % | 3.5 % | 3.8 % | 14.6 % | `frontend` |
| `slicer_offset` after trim, 12 samples | at most 10 mV | 1.2 mV | 2.6 mV | 0.5 mV | `slicer`, schematic |
| `margin` at 1e-12, 100 uA | at least 5 mV | -5.59 mV (missed) | -4.97 mV (missed) | 3.37 mV (missed) | `model`, estimate |
| `training`, 100 to 400 uA | at most 65,536 word clocks | 16,085 to 21,419 | 11,969 to 18,920 | 21,125 to 21,713 | `model`, logic on the sampled front end |
| `training_yield`, 200 draws (project row) | at least 99 % | 97 % (missed), 99.5 % | 100 %, 100 % | 83 %, 84.5 % (missed) | `model`, at 100 and 400 uA |
| `scan_agreement` | at most 3 mV | 4.88 mV (missed) | 3.39 mV (missed) | 1.71 mV | `model`, scan against the model's map |
| `margin_200ua` (project row, with the fault `middle_bypass_on_dummy`) | at least 5 mV | 14.29 mV | | | `model`, estimate |
| `margin_after_power_step` (project row) | at least 5 mV | -0.28 mV | -27.7 mV | -4.38 mV | `model`, estimate (missed) |
| `systematic_offset` (project row) at 100 and 400 uA | at most 2 mV | 1.0, 1.5 mV | 1.5, 1.1 mV | 1.1, 1.0 mV | `model` kick deck |
| `chain_mismatch`, 30 samples (project row) | at most 4 uA sigma | 41.2 uA | 34.9 uA | 53.7 uA | `chain`, merged extraction (missed) |
| `pd_reverse_bias`, `mirror_error`, `coarse_range` (project rows) | 0 mV, 0.5 %, 40 uA | 135 mV, 0.06 %, 49.2 uA | 73 mV, 0.21 %, 45.7 uA | 213 mV, 0.14 %, 52.5 uA | `frontend` |
| `slicer_resolve`, `trim_range` (project rows) | 250 ps, 109 mV | 334 ps, 41 mV | 476 ps, 51 mV | 242 ps, 28 mV | `slicer`, schematic (missed) |
| `logic_bench`, `logic_reset` | 0 | 0 failures, 0 unknowns | | | `logic` |
| `flow_violations`, `flow_setup`, `flow_hold` | 0, at least 0 ns | 0 violations, setup +0.089 ns, hold +0.113 ns at the slow and fast corners with a 5 % derate; 8,975 cells, 136,401 um2 | | | `flow`, stock OpenROAD flow |
| `margin_50ua` (stretch) | at least 5 mV | -14.9 mV | -11.1 mV | -9.7 mV | `model`, estimate |
| `prbs_2g5` (stretch): errors in 254 bits at 2.5 GBd | 0 | 0 (inner eye 19.8 mV) | | | `lane` |

`margin_50ua` and `prbs_2g5` are stretch rows, printed and not gating. The
three slow and cold rows are the lane at slow transistors, wcs passives,
-10 C and 1.14 V, a crossing of the specification's supply and temperature
ranges that none of the three corners holds; the lane there draws 4.08
pJ/bit. The `logic` bench (0 failures, 1 listed
miss), the Icarus reset test (0 unknown outputs) and two of the three
`[[fault]]` entries of the lane are caught: `dummy_load_fingers` (the
dummy's stage 3 load drawn with one finger too many) by `threshold_error`,
and `outer_slicers_unparked` (the dark loop leaves the other outer slicer
unparked) by the logic bench. `middle_bypass_on_dummy` (the middle level's
stage 4 bypass capacitor drawn to the dummy slice) takes `margin_200ua` from
14.29 to 8.20 mV, above its limit, because the peaking in stage 3 and the
CTLE now carries the boost; it is listed on the pending list. Each drawn
cell has its own layout fault, caught by LVS.

### Drawn cells

The TIA and the taps are drawn, each by one Magic script in `layout/`, and
signed off on their own in `signoff/tia.toml` and `signoff/taps.toml` (DRC,
LVS, capacitance extraction and LEF, with one row and one layout fault
each). Their pictures in `doc/plots/` are rendered from the GDS by
`doc/plots/layout_png.py` with the klayout module.

| drawn cell | area | MOS devices: schematic, signoff's extraction, merged | extracted capacitance: signoff's, merged | own row | run |
|---|---|---|---|---|---|
| `tia` | 18,178 um2 (322.4 by 56.4 um) | 88, 872, 26 (and 14 resistors and MIM capacitors) | 1,538 fF, 1,526 fF | `mirror_error` 0.074 % tt, 0.214 % ss, 0.143 % ff (at most 0.5 %) | `signoff run signoff/tia.toml`, extracted |
| `taps` | 41,881 um2 (106.5 by 393.3 um) | 236, 864, 236 | 2,628 fF, 2,614 fF | `ratio_error` 1.44 % tt, 1.86 % ss, 1.95 % ff (at most 2 %) | `signoff run signoff/taps.toml`, extracted |

The lane simulates the merged extraction that the Makefile writes into
`build/merged/` with Magic's `ext2spice merge`, because signoff's own
extraction keeps one device a finger. A merged device draws one length and
width error for all its fingers, so the mismatch figures of the lane
configuration (`chain_mismatch`, the chain offsets in the `model` bench and
the trim yield) come from the merged netlist and read high: the chains'
offset sigma is 41.2, 34.9 and 53.7 uA at tt, ss and ff there (`chain`
bench, 30 samples). On the former cells the same bench gave 38.9, 32.8 and
51.3 uA merged against 25.9, 24.0 and 30.3 uA on signoff's unmerged
extraction, which was not run again on the redrawn cells. The drawn cells'
own configurations judge the unmerged extraction.

## Simulation cost

The figures come from the same `.ci/run`, on an 8-core machine with
nothing else simulating, with `signoff run` taking four jobs at a time
(`JOBS` in the Makefile). The `lane` and `model` benches print the CPU time
of their ngspice runs (`simulation_cpu_s`), and each deck's time is kept
beside it in the run folder. CPU seconds depend on the load: the typical
lane point took 455 s with five simulations running and 690 to 710 s with
nine (hand runs of the same point), and they differ between machines: the
run before, on another 8-core machine, with only the taps' metal1 spacing
different, took 7,953 CPU s (132.5 CPU minutes) in 38.3 minutes, its lane
points 381 to 441 s and its flow 1,058 s, 1.2 to 1.4 times less for the
same work. Elapsed times below are read from the run folders' file times.

| bench or deck | CPU time |
|---|---|
| `lane` bench, one point (254 compared bits), six points | 515 to 605 s, of which the lane deck 331 to 404 s, the timing deck 35 to 50 s and the pulse deck 28 to 38 s |
| `model` bench, one point | 126 to 158 s at 50 and 200 uA, 243 to 287 s at 400 uA with the kick deck and the yield sweep, 315 to 368 s at 100 uA with the power step's blocks as well |
| `flow` bench, stock OpenROAD flow on 2 cores | 1,488 s (24.8 CPU minutes) |
| `slicer` bench, 12 mismatch samples at each corner | 1,008 s, 24 to 35 s a sample (elapsed time of one-thread runs) |
| `chain` bench, 30 samples at each corner | 120 s (elapsed, summed over the samples) |
| `frontend` bench, 9 points | 186 s (elapsed, summed over the points) |
| the fault `middle_bypass_on_dummy`, one `model` point | 157 s |
| `signoff run signoff/tia.toml`, `signoff/taps.toml` | about 0.8 and 1.6 minutes of elapsed time |
| the rest: the other faults, the demux bit-order test, the build, the benches' own scripts and the project's tests | about 1,300 s, the whole less the rows above |
| `.ci/run`, whole | 10,421 CPU s (173.7 CPU minutes) in 50.6 minutes, so at least 87 minutes on a 2-core machine of the same speed, where it has not been run |

A transistor lane point costs 2.03 to 2.38 CPU s per compared bit (1.50 to
1.73 on the faster machine of the run before) against the plan's 1 (on the
pending list as `budget_lane_cost`): about two thirds of it is the lane deck
itself at a 0.03 UI step under the sparse solver, the rest the block decks that the model needs at the same point. The lane
bench no longer runs the kick deck, whose offsets only the `model` bench's
rows judge.


## Ports

| port | direction | function |
|---|---|---|
| `pd_in` | in | photodiode anode, TIA input |
| `pd_bias` | out | photodiode cathode bias and mean-current sense |
| `clk0`, `clk180` | in | 1 GHz sampling clocks, CMOS levels |
| `rst` | in | divider reset, active high, released through two clk0 flops |
| `trim0` to `trim5` [6:0] | in | slicer trim codes, two's complement; a positive code raises the threshold |
| `tap0` to `tap2` [6:0] | in | coarse trim codes of the levels 0.6, 1.0 and 1.4, two's complement; a positive code raises the threshold |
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

Run the typical transistor lane alone, victim at 100 uA and 2 GBd:

    make lane

On a fresh clone this first builds what the lane needs: it netlists the
schematics, draws and extracts the TIA and the taps, builds the logic bench,
and makes the virtual environment `.venv` with NumPy, SciPy, scikit-rf and
pytest from the Python package registry. The bench then runs for 8 to 12
CPU minutes (a fresh clone took 15 minutes in all, with the build). Its
progress is shown as it is written to
`build/signoff/lane.sim.lane/spec/lane/tt_baud_2000000000.0_oma_0.0001_temp_27.0_vdd_1.2/command.log`,
and `signoff sim` prints every figure at the end, `bits_compared` and
`bit_errors` among them. The command exits 0 when the lane decodes, that is
0 errors in at least 254 bits by the bench's own figures, even where
`signoff sim` reports other rows missed at this point (today
`model_agreement` and `model_centre_error`, both on the pending list), and
non-zero when it does not decode or the bench fails.

`make lane` runs one point, so every row of the `lane` bench is printed at
100 uA and 2 GBd, including `prbs_400ua` and `prbs_2g5`, whose own points
are 400 uA and 2.5 GBd. Only `signoff run` (as in `make test`) judges each
row at its own point. When HOME is empty or not writable, the Makefile gives
the tools a home in `build/home`, so nothing is written outside the clone.

Run the project's own tests and `signoff run` on every configuration in
`signoff/`:

    make test

Both targets netlist the schematics and draw and extract the layouts first
(`make layout`, into `build/`). `make test` also runs the measurement tests,
the model's tests (`make model`), the demux bit-order test at three corners
and the logic build (`make logic`). `.ci/run` installs the Debian packages
the build uses, makes the virtual environment `.venv` with the model's
packages, and then runs `make test`.

Other targets run what CI does not:

| target | what it runs |
|---|---|
| `make flow` | the receive logic through the stock OpenROAD flow, as the `flow` bench does (about 25 CPU minutes on 2 cores) |
| `make lane_scan` | a walk of the bottom slicer of phase 1 on the transistor lane at tt, one trim code at a time each way from the trained code, beside the model's map (about 61 CPU minutes, two decks at once; result in the design notes) |
| `make plots RUN=folder` | the datasheet's plots from one `model` bench point, for example `build/signoff/lane/spec/model/tt_oma_0.0001`; it installs matplotlib into `.venv` |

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
| `flow/` | the flow script and the logic's timing constraints |
| `doc/` | the datasheet, the design review table, the design notes, the logic and model guides, and the plots with their generators |
