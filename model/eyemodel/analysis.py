"""Eye and margin of every slicer"""

from dataclasses import dataclass, field

import numpy as np

from .blocks import CODES, LEVELS
from .channel import check_channel
from .crosstalk import AGGRESSORS, aggressor_taps, eyes_with_crosstalk, phases, worst_phase
from .eye import crosstalk_distribution, error_rate, isi_distribution, statistical_eye
from .noise import SlicerNoise, aperture_window, integrated_noise, jitter_noise
from .pattern import compared_symbols, lane_symbols, pattern_eye_edges
from .sampling import SYMBOL_SPAN, pick_phase, pulse_slope, sample_taps
from .transfer import first_post_cursor

SLICERS = 6
GRID_BINS_PER_CURSOR = 1000


def slicer_level(slicer):
    return slicer % len(LEVELS)


@dataclass
class CodeResult:
    code: int
    cursor_time: float          # s after the launch
    pulse_eye: float            # mV, worst level, no crosstalk or noise
    aggressor_phase: float      # s, aggressor launch after the victim's
    taps: list                  # per level, mV per symbol step
    cursor: int
    crosstalk: list             # per level, at the worst aggressor phase
    dc_gain: np.ndarray         # per level, mV per uA
    decision_scale: list        # per level, decision-point slope over the pulse's DC gain
    noise: list                 # per level
    eyes: list                  # per level
    isi: list                   # per level, crosstalk included
    post_cursor_at_mean: list = field(default_factory=list)   # per level, h1 over the cursor
    post_cursor: list = field(default_factory=list)           # the same about the decision point
    centres: list = field(default_factory=list)               # per slicer, mV of ref minus tap
    pattern_eyes: list = field(default_factory=list)          # per slicer, mV, the lane's own symbols

    def eye(self, slicer):
        return self.eyes[slicer_level(slicer)]

    @property
    def margins(self):
        return [self.eye(slicer).margin for slicer in range(SLICERS)]

    @property
    def margin(self):
        return min(self.margins)

    @property
    def worst_slicer(self):
        return int(np.argmin(self.margins))

    @property
    def inner_eyes(self):
        return [self.eye(slicer).inner_eye for slicer in range(SLICERS)]

    @property
    def inner_eye(self):
        return min(self.inner_eyes)

    @property
    def pattern_eye(self):
        return min(self.pattern_eyes)

    def error_rates(self):
        return [error_rate(self.eye(slicer), self.isi[slicer_level(slicer)], self.eye(slicer).centre)
                for slicer in range(SLICERS)]


@dataclass
class Analysis:
    blocks: object
    channel_error_pct: float
    codes: list

    @property
    def chosen(self):
        """Code with the widest eye, the first of equals."""
        return self.codes[int(np.argmax([result.margin for result in self.codes]))]


# Noise of one level at one code
def level_noise(blocks, code, level, instants, scale=1.0):
    window = aperture_window(blocks["sampling_window"])
    slopes = scale * np.interp(instants, blocks.pulse_time,
                               pulse_slope(blocks.pulse_time, blocks.pulse[code, level]))
    return SlicerNoise(
        main=integrated_noise(blocks.noise_frequency, blocks.noise_main[level], window),
        dummy=integrated_noise(blocks.noise_frequency, blocks.noise_dummy, window),
        slicer=blocks["slicer_noise_rms_mv"],
        jitter=jitter_noise(slopes, blocks["jitter_rms"]),
    )


def decision_scale(blocks, level, level_taps, step_ua):
    """Ratio of the decision-point slope to the pulse's own DC gain."""
    pulse_gain = np.sum(level_taps) / step_ua
    if not pulse_gain > 0:
        raise ValueError(f"level {LEVELS[level]}: the pulse has no positive DC gain")
    return blocks[f"decision_gain_mv_per_ua_{level}"] / pulse_gain


def lane_pattern(blocks):
    """The lane's victim symbols and the first and count of those compared."""
    first, count = blocks["lead_in_symbols"], blocks["compared_symbols"]
    precursors = int(np.ceil((blocks.pulse_time[-1] - blocks.pulse_time[0]) / blocks["ui"])) + 1
    return lane_symbols(blocks["pattern_seed"], first, count + precursors), first, count


def lane_aggressors(blocks, first, count):
    """Both aggressors' symbols as the lane sends them."""
    return [lane_symbols(blocks[f"aggressor_seed_{index}"], first, count) for index in range(AGGRESSORS)]


def lane_crosstalk(blocks, level, cursor_time, scale, aggressor_symbols):
    """Each aggressor's (taps, cursor, symbols) at a level, launched the lane's delay after the victim."""
    ui = blocks["ui"]
    taps, cursor = sample_taps(blocks.aggressor_time, blocks.aggressor[level],
                               cursor_time - blocks["aggressor_delay_ui"] * ui, ui)
    return [(scale * taps, cursor, sequence) for sequence in aggressor_symbols]


def analyse_code(blocks, code):
    ui = blocks["ui"]
    step_ua = 1e6 * blocks["oma"] / 3
    cursor_time, pulse_eye = pick_phase(blocks.pulse_time, blocks.pulse[code], ui)
    symbols, first, count = lane_pattern(blocks)

    # Sample each level at the chosen instant
    taps, noise, isi, scales = [], [], [], []
    post_cursor_at_mean, post_cursor = [], []
    for level in range(len(LEVELS)):
        level_taps, cursor = sample_taps(blocks.pulse_time, blocks.pulse[code, level], cursor_time, ui)
        mean_taps, _ = sample_taps(blocks.pulse_time, blocks.pulse_at_mean[code, level], cursor_time, ui)
        post_cursor_at_mean.append(first_post_cursor(mean_taps, cursor))
        post_cursor.append(first_post_cursor(level_taps, cursor))
        instants = cursor_time + ui * (np.arange(len(level_taps)) - cursor)

        # Scale to the slope at the decision point. The pulse deck steps the
        # current about the mean, where an outer level's stage 5 sits
        # compressed (bottom) or expanded (top) at high power, while at its
        # own decision point each level works like the middle one.
        scale = decision_scale(blocks, level, level_taps, step_ua)
        level_taps = scale * level_taps
        scales.append(scale)
        taps.append(level_taps)
        noise.append(level_noise(blocks, code, level, instants, scale))
        step = level_taps[cursor] / GRID_BINS_PER_CURSOR
        if not step > 0:
            raise ValueError(f"code {code}: level {LEVELS[level]} has no positive cursor")
        isi.append(isi_distribution(level_taps, cursor, level, step))
    cursors = [level_taps[cursor] for level_taps in taps]

    # Take each slicer's eye and centre over its phase's share of the lane's
    # symbols, with both aggressors' own symbols at the lane's delay
    aggressor_symbols = lane_aggressors(blocks, first, len(symbols) - first)
    centres, pattern_eyes = [], []
    for slicer in range(SLICERS):
        level = slicer_level(slicer)
        compared = compared_symbols(first, count, slicer // len(LEVELS))
        crosstalk = lane_crosstalk(blocks, level, cursor_time, scales[level], aggressor_symbols)
        lower, upper = pattern_eye_edges(taps[level], cursor, level, symbols, compared, crosstalk)
        centres.append(blocks[f"threshold_input_mv_{level}"] + (lower + upper) / 2)
        pattern_eyes.append(upper - lower)
    sigmas = [sources.total for sources in noise]

    # Place the aggressors where the victim is worst, each level at its decision-point slope
    def crosstalk_at(phase):
        return [scales[level] * aggressor_taps(blocks.aggressor_time, blocks.aggressor[level],
                                               cursor_time, phase, ui)
                for level in range(len(LEVELS))]

    dead_zone = blocks["dead_zone_mv"]

    def margin_at(phase):
        return min(eye.margin for eye in eyes_with_crosstalk(cursors, isi, sigmas, crosstalk_at(phase), dead_zone))

    aggressor_phase, _ = worst_phase(margin_at, phases(ui))
    crosstalk = crosstalk_at(aggressor_phase)
    isi_with_crosstalk = [crosstalk_distribution(neighbours, level_crosstalk, AGGRESSORS)
                          for neighbours, level_crosstalk in zip(isi, crosstalk)]
    eyes = [statistical_eye(cursor_value, neighbours, sigma, dead_zone=dead_zone)
            for cursor_value, neighbours, sigma in zip(cursors, isi_with_crosstalk, sigmas)]

    return CodeResult(
        code=code,
        cursor_time=cursor_time,
        pulse_eye=pulse_eye,
        aggressor_phase=aggressor_phase,
        taps=taps,
        cursor=cursor,
        crosstalk=crosstalk,
        dc_gain=np.array([np.sum(level_taps) / step_ua for level_taps in taps]),
        decision_scale=scales,
        noise=noise,
        eyes=eyes,
        isi=isi_with_crosstalk,
        post_cursor_at_mean=post_cursor_at_mean,
        post_cursor=post_cursor,
        centres=centres,
        pattern_eyes=pattern_eyes,
    )


def analyse(blocks, progress=None):
    channel_error = check_channel(blocks)
    results = []
    for code in range(CODES):
        if progress:
            progress(f"code {code}: sampling phase, aggressor phase and eyes")
        results.append(analyse_code(blocks, code))
    return Analysis(blocks=blocks, channel_error_pct=channel_error, codes=results)


def crosstalk_closure_pct(result, level):
    """Eye closure by both aggressors at their worst, in % of the spacing."""
    closure = AGGRESSORS * SYMBOL_SPAN * np.sum(np.abs(result.crosstalk[level]))
    return 100 * closure / result.taps[level][result.cursor]
