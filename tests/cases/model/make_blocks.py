"""Synthetic block results

Generates a block results directory in the format that the lane bench
writes, from a linear front end with known poles and zeros instead of
transistors.  Nothing in it comes from a simulation of the kit.  The
model's tests call it into a temporary directory, and it can be run by hand:

    .venv/bin/python tests/cases/model/make_blocks.py OUTDIR [--oma 1e-4] [--compression 1.0]
"""

import argparse
from pathlib import Path

import numpy as np
from scipy import signal

UI = 500e-12
LAUNCH = 3e-9
STOP = 10e-9
TIME_STEP = 2e-12
EDGE = 20e-12
CHANNEL_POLE = 680e6
LEVELS = (0.6, 1.0, 1.4)
TAP_GAIN = {0.6: 2333.0, 1.0: 1400.0, 1.4: 1000.0}   # ohm, photocurrent to slicer input
REF_GAIN = 1400.0
TIA_POLE = 1.6e9
TIA_Q = 0.6
CTLE_ZEROS = (0.5e9, 0.63e9, 0.77e9, 0.9e9)
CTLE_POLE = 2.2e9
INPUT_IMPEDANCE = 40.0
INPUT_POLE = 3e9
COUPLING = 15e-15
AGGRESSOR_OMA = 400e-6
NOISE_CURRENT = 8e-12          # A/sqrt(Hz) at the TIA input
STAGE_NOISE = 12e-9            # V/sqrt(Hz) at each tap, from stages 4 and 5
STAGE_POLE = 2.5e9
DUMMY_NOISE = 3e-9
DUMMY_POLE = 20e6
SYSTEMATIC_OFFSET_MV = (0.6, -0.4, 1.1)

# Outer taps at their own decision points: one more pole-zero pair and a DC gain
# that the model must scale out
DECISION_POLE = {0.6: (2.5e9, 2.0e9), 1.4: (2.5e9, 3.0e9)}
DECISION_DC_GAIN = {0.6: 1.07, 1.4: 0.98}
TRANSFER_FREQUENCY = np.logspace(7, np.log10(20e9), 67)
PATTERN_SEED = 0x7F
AGGRESSOR_SEEDS = (0x55, 0x1C)
LEAD_IN = 10
COMPARED = 127


def pole(frequency):
    return signal.TransferFunction([1.0], [1 / (2 * np.pi * frequency), 1.0])


def series(*systems):
    numerator, denominator = np.array([1.0]), np.array([1.0])
    for system in systems:
        numerator = np.polymul(numerator, system.num)
        denominator = np.polymul(denominator, system.den)
    return signal.TransferFunction(numerator, denominator)


def tia():
    omega = 2 * np.pi * TIA_POLE
    return signal.TransferFunction([omega ** 2], [1.0, omega / TIA_Q, omega ** 2])


def ctle(code):
    zero, top = 2 * np.pi * CTLE_ZEROS[code], 2 * np.pi * CTLE_POLE
    return signal.TransferFunction([1 / zero, 1.0], [1 / top, 1.0])


def frontend(code):
    return series(tia(), ctle(code))


def decision_ratio(k, frequency):
    """Transfer at a level's decision point over that at the mean."""
    if k not in DECISION_POLE:
        return np.ones(len(frequency), dtype=complex)
    at_mean, at_point = DECISION_POLE[k]
    s = 2j * np.pi * frequency
    return DECISION_DC_GAIN[k] * (1 + s / (2 * np.pi * at_mean)) / (1 + s / (2 * np.pi * at_point))


def respond(system, time, stimulus):
    _, output, _ = signal.lsim(system, stimulus, time)
    return output


def symbol(time, start, height):
    """One symbol with linear edges."""
    rise = np.clip((time - start) / EDGE, 0, 1)
    fall = np.clip((time - start - UI) / EDGE, 0, 1)
    return height * (rise - fall)


def rc_pulse(time, start, height):
    """Exact response of the channel pole to symbol()."""
    tau = 1 / (2 * np.pi * CHANNEL_POLE)

    def ramp(x):
        x = np.maximum(x, 0)
        return (x - tau * (1 - np.exp(-x / tau))) / EDGE

    return height * (ramp(time - start) - ramp(time - start - EDGE)
                     - ramp(time - start - UI) + ramp(time - start - UI - EDGE))


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + "".join(f"{value: .8e} " for value in row) + "\n")


def make(directory, oma=100e-6, compression=1.0):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, STOP + TIME_STEP / 2, TIME_STEP)
    step = oma / 3
    mean = 5 * oma / 6
    gains = {k: TAP_GAIN[k] * compression ** (k / 1.4) for k in LEVELS}

    # Write the victim pulse at each code
    photocurrent = rc_pulse(time, LAUNCH, step)
    names, columns = ["time"], [time]
    ref = 0.45 + REF_GAIN * mean * 0.2
    for code in range(4):
        shaped = respond(frontend(code), time, photocurrent)
        for level, k in enumerate(LEVELS):
            dc_step = gains[k] * step * 1e3
            baseline = dc_step * (1 - level) - SYSTEMATIC_OFFSET_MV[level] * oma / 100e-6
            names.append(f"v(out{int(round(10 * k)):02d}_{code})")
            columns.append(ref + 1e-3 * baseline + gains[k] * shaped)
        names.append(f"v(ref_{code})")
        columns.append(np.full_like(time, ref))
    write_table(directory / "pulse.txt", names, columns)

    # Couple the aggressor through its input impedance and 15 fF
    aggressor_code = 1
    aggressor_current = rc_pulse(time, LAUNCH, AGGRESSOR_OMA / 3)
    input_voltage = respond(pole(INPUT_POLE), time, INPUT_IMPEDANCE * aggressor_current)
    coupled = COUPLING * np.gradient(input_voltage, time)
    shaped = respond(frontend(aggressor_code), time, coupled)
    names, columns = ["time"], [time]
    for level, k in enumerate(LEVELS):
        baseline = gains[k] * step * 1e3 * (1 - level)
        names.append(f"v(out{int(round(10 * k)):02d})")
        columns.append(ref + 1e-3 * baseline + gains[k] * shaped)
    names.append("v(ref)")
    columns.append(np.full_like(time, ref))
    write_table(directory / "aggressor.txt", names, columns)

    # Shape the noise of both chains
    frequency = np.logspace(6, 11, 101)
    s = 2j * np.pi * frequency
    _, tia_response = signal.freqs(frontend(1).num, frontend(1).den, 2 * np.pi * frequency)
    stage = STAGE_NOISE / np.abs(1 + s / (2 * np.pi * STAGE_POLE))
    main = [np.hypot(NOISE_CURRENT * gains[k] * np.abs(tia_response), stage) for k in LEVELS]
    dummy = DUMMY_NOISE / np.abs(1 + s / (2 * np.pi * DUMMY_POLE))
    write_table(directory / "noise.txt", ["frequency", "main06", "main10", "main14", "dummy"],
                [frequency] + main + [dummy])

    # Write ref minus each tap at the mean and the outer taps at their decision points
    channel = 1 / (1 + 1j * TRANSFER_FREQUENCY / CHANNEL_POLE)
    at_mean = {}
    for code in range(4):
        _, shape = signal.freqs(frontend(code).num, frontend(code).den, 2 * np.pi * TRANSFER_FREQUENCY)
        for k in LEVELS:
            at_mean[code, k] = -1e-3 * gains[k] * shape * channel
    for point, taps in (("mean", LEVELS), ("point06", (0.6,)), ("point14", (1.4,))):
        names, columns = ["frequency"], [TRANSFER_FREQUENCY]
        for code in range(4):
            for k in taps:
                response = at_mean[code, k] * (1 if point == "mean" else decision_ratio(k, TRANSFER_FREQUENCY))
                tap = f"{int(round(10 * k)):02d}"
                names += [f"re{tap}_{code}", f"im{tap}_{code}"]
                columns += [response.real, response.imag]
        write_table(directory / f"transfer_{point}.txt", names, columns)

    # Write the channel alone
    s21 = 1 / (1 + s / (2 * np.pi * CHANNEL_POLE))
    write_table(directory / "channel_ac.txt", ["frequency", "vr(drive)", "vi(drive)"],
                [frequency, s21.real, s21.imag])
    write_table(directory / "channel_pulse.txt", ["time", "v(pattern)", "v(drive)"],
                [time, symbol(time, LAUNCH, 1.0), rc_pulse(time, LAUNCH, 1.0)])

    scalars = {
        "corner": "tt",
        "oma": oma,
        "ui": UI,
        "launch": LAUNCH,
        "aggressor_launch": LAUNCH,
        "aggressor_oma": AGGRESSOR_OMA,
        "aggressor_code": aggressor_code,
        "noise_code": 1,
        "aperture": 50e-12,
        "sampling_window": 20e-12,
        "slicer_noise_rms_mv": 0.45,
        "slicer_noise_error_mv": 0.09,
        "slicer_noise_decisions": 49,
        "dead_zone_mv": 0.0,
        "slicer_figures_run": "synthetic slicer run",
        "slicer_sigma_mv": 5.0,
        "slicer_lsb_mv": 1.2,
        "chain_sigma_mv_0": 6.0,
        "chain_sigma_mv_1": 4.0,
        "chain_sigma_mv_2": 3.0,
        "coarse_lsb_mv_0": 4.0,
        "coarse_lsb_mv_1": 3.0,
        "coarse_lsb_mv_2": 2.5,
        "mean_tau": 400e-9,
        "jitter_rms": 3e-12,
        "pattern_seed": PATTERN_SEED,
        "lead_in_symbols": LEAD_IN,
        "compared_symbols": COMPARED,
        "aggressor_seed_0": AGGRESSOR_SEEDS[0],
        "aggressor_seed_1": AGGRESSOR_SEEDS[1],
        "aggressor_delay_ui": 0.5,
    }
    for level, k in enumerate(LEVELS):
        scalars[f"decision_gain_mv_per_ua_{level}"] = gains[k] / 1000
        scalars[f"threshold_input_mv_{level}"] = -SYSTEMATIC_OFFSET_MV[level] * oma / 100e-6
    with open(directory / "blocks.txt", "w") as handle:
        for name, value in scalars.items():
            handle.write(f"{name} = {value}\n")
    return directory


def main():
    parser = argparse.ArgumentParser(description="write synthetic block results")
    parser.add_argument("directory")
    parser.add_argument("--oma", type=float, default=100e-6)
    parser.add_argument("--compression", type=float, default=1.0,
                        help="gain of the top level against its small-signal gain")
    arguments = parser.parse_args()
    make(arguments.directory, arguments.oma, arguments.compression)


if __name__ == "__main__":
    main()
