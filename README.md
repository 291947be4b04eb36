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

RESULTS_TABLE

The `model` bench measures the blocks at the corner (pulse and aggressor
responses, .noise, the mean path, the clock's rise, chain and slicer
mismatch, the DAC steps and the slopes at the decision points), runs the
statistical model on them, and trains the logic around the sampled
front-end model that the model writes. The `lane` bench does the same, then
runs the transistor lane with the codes that the logic found and places each
slicer's sampling instant (its clock crossing plus the aperture that its
timing deck measures) at the phase that the model picks. The margin
estimates assume 3 ps rms of sampling jitter, the chains' .noise through a
sampling window taken from the buffered clock's rise, and 0.45 mV rms of
slicer noise, which is not simulated.

## Simulation cost

COST_TABLE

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

You need the tools of this machine: ngspice 45, xschem, Tcl 8.6 with tcllib,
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

Both targets netlist the schematics first. `make test` also runs the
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
| `logic/` | the receive logic in SystemVerilog, its testbench and reset test (see `doc/logic.rst`) |
| `model/` | the statistical eye model, a Python package (see `doc/model.rst`) |
| `spice/` | the levels above: `frontend.spice` and `lane.spice` |
| `benches/` | block decks, the lane bench script and its measurement package |
| `benches/bringup/` | behavioural bench models, used only by the bring-up run |
| `tests/` | tests of the measurement code, the model's tests, the front-end deck tests and the demux bit-order test |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | the design review table, the design notes, the logic and model guides, and the plots with their generator |
