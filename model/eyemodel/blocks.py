"""Block results reader"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .transfer import OUTER_TAPS, POINTS, correct_pulse, transfer_ratio

LEVELS = (0.6, 1.0, 1.4)
TAP_NODES = ("out06", "out10", "out14")
CODES = 4
MIN_ROWS = 8

SCALAR_NAMES = (
    "oma", "ui", "launch", "aggressor_launch", "aggressor_oma",
    "aggressor_code", "noise_code", "sampling_window",
    "slicer_noise_rms_mv", "slicer_noise_error_mv", "slicer_noise_decisions", "dead_zone_mv",
    "slicer_sigma_mv", "slicer_lsb_mv",
    "chain_sigma_mv_0", "chain_sigma_mv_1", "chain_sigma_mv_2",
    "coarse_lsb_mv_0", "coarse_lsb_mv_1", "coarse_lsb_mv_2",
    "decision_gain_mv_per_ua_0", "decision_gain_mv_per_ua_1", "decision_gain_mv_per_ua_2",
    "threshold_input_mv_0", "threshold_input_mv_1", "threshold_input_mv_2",
    "mean_tau", "jitter_rms", "pattern_seed", "lead_in_symbols", "compared_symbols",
    "aggressor_seed_0", "aggressor_seed_1", "aggressor_delay_ui",
)
POSITIVE_NAMES = (
    "oma", "ui", "aggressor_oma", "sampling_window", "slicer_noise_rms_mv", "slicer_lsb_mv",
    "coarse_lsb_mv_0", "coarse_lsb_mv_1", "coarse_lsb_mv_2", "mean_tau",
    "decision_gain_mv_per_ua_0", "decision_gain_mv_per_ua_1", "decision_gain_mv_per_ua_2",
)
CODE_NAMES = ("aggressor_code", "noise_code")
COUNT_NAMES = ("pattern_seed", "lead_in_symbols", "compared_symbols", "aggressor_seed_0", "aggressor_seed_1",
               "slicer_noise_decisions")
SEED_NAMES = ("pattern_seed", "aggressor_seed_0", "aggressor_seed_1")
TEXT_NAMES = ("corner", "slicer_figures_run")


class BlockError(Exception):
    """A block result is missing or cannot be read."""


@dataclass
class Table:
    path: Path
    names: list
    data: np.ndarray

    def column(self, name):
        return self.data[:, self.names.index(name.lower())]

    @property
    def scale(self):
        return self.data[:, 0]


@dataclass
class BlockResults:
    """Every figure the model takes from one corner and one OMA.

    Pulse and crosstalk responses are the slicer input in mV, with the value
    before the launch removed.  The slicer input is tap minus ref times each
    level's polarity, the sign that makes a raised symbol's pulse positive,
    because the chains invert and the slicers are wired to decide 1 above
    the threshold.  The outer levels' pulses and crosstalk are taken about
    their own decision points; the pulse deck's responses about the mean are
    kept beside them.
    """
    directory: Path
    scalars: dict
    corner: str
    pulse_time: np.ndarray
    pulse: np.ndarray          # [code, level, sample] mV, about the decision point
    pulse_at_mean: np.ndarray  # [code, level, sample] mV, as the pulse deck gives it
    baseline: np.ndarray       # [code, level] mV before the launch
    polarity: np.ndarray       # [level] +1 or -1
    aggressor_time: np.ndarray
    aggressor: np.ndarray      # [level, sample] mV, about the decision point
    aggressor_at_mean: np.ndarray
    transfer_frequency: np.ndarray
    transfer_ratio: np.ndarray  # [code, level, frequency] decision point over mean, 1 at DC
    noise_frequency: np.ndarray
    noise_main: np.ndarray     # [level, point] V/sqrt(Hz)
    noise_dummy: np.ndarray    # [point] V/sqrt(Hz)
    channel_frequency: np.ndarray
    channel_s21: np.ndarray
    channel_time: np.ndarray
    channel_pattern: np.ndarray
    channel_drive: np.ndarray

    def __getitem__(self, name):
        return self.scalars[name]


# Read one wrdata table
def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BlockError(f"{path}: empty")

    names = [name.lower() for name in lines[0]]
    for name in columns:
        if name.lower() not in names:
            raise BlockError(f"{path}: no column {name} (header {' '.join(lines[0])})")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise BlockError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise BlockError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise BlockError(f"{path}:{number}: value not finite in {' '.join(fields)}")
        rows.append(values)
    if len(rows) < MIN_ROWS:
        raise BlockError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BlockError(f"{path}: scale column {names[0]} does not rise strictly")
    return Table(path, names, data)


# Read blocks.txt
def read_scalars(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: missing")
    scalars = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        if "=" not in line:
            raise BlockError(f"{path}:{number}: not a name = value line: {line}")
        name, text = (part.strip() for part in line.split("=", 1))
        if name in TEXT_NAMES:
            scalars[name] = text
            continue
        try:
            value = float(text)
        except ValueError:
            raise BlockError(f"{path}:{number}: {name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise BlockError(f"{path}:{number}: {name} is not finite")
        scalars[name] = value

    for name in ("corner",) + SCALAR_NAMES + ("slicer_figures_run",):
        if name not in scalars:
            raise BlockError(f"{path}: no {name}")
    for name in POSITIVE_NAMES:
        if scalars[name] <= 0:
            raise BlockError(f"{path}: {name} must be positive, is {scalars[name]}")
    for name in CODE_NAMES:
        if scalars[name] not in range(CODES):
            raise BlockError(f"{path}: {name} must be a code 0..{CODES - 1}, is {scalars[name]}")
    for name in ("slicer_noise_error_mv", "dead_zone_mv", "slicer_sigma_mv", "jitter_rms",
                 "chain_sigma_mv_0", "chain_sigma_mv_1", "chain_sigma_mv_2"):
        if scalars[name] < 0:
            raise BlockError(f"{path}: {name} must not be negative, is {scalars[name]}")
    for name in CODE_NAMES:
        scalars[name] = int(scalars[name])
    for name in COUNT_NAMES:
        if scalars[name] != int(scalars[name]) or scalars[name] < (0 if name == "lead_in_symbols" else 1):
            raise BlockError(f"{path}: {name} must be a whole count, is {scalars[name]}")
        scalars[name] = int(scalars[name])
    for name in SEED_NAMES:
        if scalars[name] > 127:
            raise BlockError(f"{path}: {name} must be a PRBS7 seed of 1 to 127, is {scalars[name]}")
    if not scalars["slicer_figures_run"]:
        raise BlockError(f"{path}: slicer_figures_run names no run folder")
    if scalars["sampling_window"] >= scalars["ui"]:
        raise BlockError(f"{path}: sampling_window of {scalars['sampling_window']:g} s is not shorter than a UI")
    if not 0 <= scalars["aggressor_delay_ui"] < 1:
        raise BlockError(f"{path}: aggressor_delay_ui must lie in 0 to 1, is {scalars['aggressor_delay_ui']}")
    return scalars


# Read the transfer deck's tables
def read_transfer(directory):
    """Each level's transfer at its decision point over that at the mean.

    The middle level's decision point is the mean, so its ratio is 1.
    """
    directory = Path(directory)
    columns = {
        "mean": [f"{part}{tap}_{code}" for code in range(CODES) for tap in ("06", "10", "14")
                 for part in ("re", "im")],
        "point06": [f"{part}06_{code}" for code in range(CODES) for part in ("re", "im")],
        "point14": [f"{part}14_{code}" for code in range(CODES) for part in ("re", "im")],
    }
    tables = {point: read_table(directory / f"transfer_{point}.txt", columns[point]) for point in POINTS}
    frequency = tables["mean"].scale
    if frequency[0] <= 0:
        raise BlockError(f"{tables['mean'].path}: frequencies must be positive")
    for point in POINTS[1:]:
        table = tables[point]
        if len(table.scale) != len(frequency) or not np.allclose(table.scale, frequency, rtol=1e-9, atol=0):
            raise BlockError(f"{table.path}: frequencies differ from {tables['mean'].path}")

    def transfer(point, tap, code):
        table = tables[point]
        return table.column(f"re{tap}_{code}") + 1j * table.column(f"im{tap}_{code}")

    ratio = np.ones((CODES, len(LEVELS), len(frequency)), dtype=complex)
    for code in range(CODES):
        for level, tap in OUTER_TAPS.items():
            try:
                ratio[code, level] = transfer_ratio(frequency, transfer(f"point{tap}", tap, code),
                                                    transfer("mean", tap, code))
            except ValueError as error:
                raise BlockError(f"{directory}: CTLE code {code}, out{tap}: {error}") from None
    return frequency, ratio


# Take a slicer input less its value before the launch
def slicer_input(table, tap, ref, launch, sign=1.0):
    difference = sign * 1e3 * (table.column(tap) - table.column(ref))
    before = table.scale < launch
    if np.count_nonzero(before) < 2:
        raise BlockError(f"{table.path}: fewer than two samples before the launch at {launch:g} s")
    baseline = float(difference[before][-1])
    return difference - baseline, baseline


def polarity(response):
    """+1 if a raised symbol moves the tap above ref, -1 if below."""
    return 1.0 if response[np.argmax(np.abs(response))] > 0 else -1.0


# Read a whole block results directory
def read_blocks(directory):
    directory = Path(directory)
    if not directory.is_dir():
        raise BlockError(f"{directory}: no such directory")
    scalars = read_scalars(directory / "blocks.txt")

    pulse_columns = [f"v({node}_{code})" for code in range(CODES)
                     for node in TAP_NODES + ("ref",)]
    pulse_table = read_table(directory / "pulse.txt", pulse_columns)
    pulse = np.zeros((CODES, len(LEVELS), len(pulse_table.scale)))
    baseline = np.zeros((CODES, len(LEVELS)))
    signs = np.zeros(len(LEVELS))
    for level, node in enumerate(TAP_NODES):
        found = {polarity(slicer_input(pulse_table, f"v({node}_{code})", f"v(ref_{code})",
                                       scalars["launch"])[0])
                 for code in range(CODES)}
        if len(found) != 1:
            raise BlockError(f"{pulse_table.path}: {node} changes sign with the CTLE code")
        signs[level] = found.pop()
        for code in range(CODES):
            pulse[code, level], baseline[code, level] = slicer_input(
                pulse_table, f"v({node}_{code})", f"v(ref_{code})", scalars["launch"], signs[level])
    if pulse_table.scale[-1] < scalars["launch"] + 4 * scalars["ui"]:
        raise BlockError(f"{pulse_table.path}: ends before four symbols after the launch")

    aggressor_table = read_table(directory / "aggressor.txt",
                                 [f"v({node})" for node in TAP_NODES + ("ref",)])
    aggressor_at_mean = np.array([
        slicer_input(aggressor_table, f"v({node})", "v(ref)", scalars["aggressor_launch"], sign)[0]
        for node, sign in zip(TAP_NODES, signs)])

    # Move the outer levels' pulses and crosstalk to their decision points
    frequency, ratio = read_transfer(directory)
    pulse_time = pulse_table.scale - scalars["launch"]
    aggressor_time = aggressor_table.scale - scalars["aggressor_launch"]
    corrected = pulse.copy()
    aggressor = aggressor_at_mean.copy()
    for level in OUTER_TAPS:
        for code in range(CODES):
            corrected[code, level] = correct_pulse(pulse_time, pulse[code, level], frequency, ratio[code, level])
        aggressor[level] = correct_pulse(aggressor_time, aggressor_at_mean[level], frequency,
                                         ratio[scalars["aggressor_code"], level])

    noise_table = read_table(directory / "noise.txt", ["main06", "main10", "main14", "dummy"])
    noise_main = np.array([noise_table.column(name) for name in ("main06", "main10", "main14")])
    noise_dummy = noise_table.column("dummy")
    if np.any(noise_main < 0) or np.any(noise_dummy < 0):
        raise BlockError(f"{noise_table.path}: negative noise density")

    channel_ac = read_table(directory / "channel_ac.txt", ["vr(drive)", "vi(drive)"])
    channel_pulse = read_table(directory / "channel_pulse.txt", ["v(pattern)", "v(drive)"])
    if np.any(channel_ac.scale <= 0):
        raise BlockError(f"{channel_ac.path}: frequencies must be positive")

    return BlockResults(
        directory=directory,
        scalars=scalars,
        corner=scalars["corner"],
        pulse_time=pulse_time,
        pulse=corrected,
        pulse_at_mean=pulse,
        baseline=baseline,
        polarity=signs,
        aggressor_time=aggressor_time,
        aggressor=aggressor,
        aggressor_at_mean=aggressor_at_mean,
        transfer_frequency=frequency,
        transfer_ratio=ratio,
        noise_frequency=noise_table.scale,
        noise_main=noise_main,
        noise_dummy=noise_dummy,
        channel_frequency=channel_ac.scale,
        channel_s21=channel_ac.column("vr(drive)") + 1j * channel_ac.column("vi(drive)"),
        channel_time=channel_pulse.scale - scalars["launch"],
        channel_pattern=channel_pulse.column("v(pattern)"),
        channel_drive=channel_pulse.column("v(drive)"),
    )
