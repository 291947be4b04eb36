"""Statistical eye model of the lane"""

import argparse
import sys
import time

from .analysis import SLICERS, analyse, crosstalk_closure_pct, slicer_level
from .blocks import BlockError, read_blocks
from .channel import ChannelError
from .noise import aperture_window
from .params import frontend_params, write_params
from .powerstep import margin_after_power_step
from .trained import TrainingError, front_end, read_training, scan_ratio, trained_margins


def progress(message):
    print(f"eyemodel: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def report(analysis):
    blocks = analysis.blocks
    chosen = analysis.chosen
    figure("channel_pulse_error_pct", analysis.channel_error_pct)
    for result in analysis.codes:
        figure(f"sample_phase_ps_code{result.code}", 1e12 * result.cursor_time)
        figure(f"pulse_eye_mv_code{result.code}", result.pulse_eye)
        figure(f"model_inner_eye_mv_code{result.code}", result.inner_eye)
        figure(f"margin_mv_code{result.code}", result.margin)
        for level in range(len(result.post_cursor)):
            figure(f"first_post_cursor_at_mean_code{result.code}_level{level}", result.post_cursor_at_mean[level])
            figure(f"first_post_cursor_code{result.code}_level{level}", result.post_cursor[level])
        for slicer in range(len(result.centres)):
            figure(f"model_centre_mv_code{result.code}_slicer{slicer}", result.centres[slicer])
            figure(f"model_pattern_eye_mv_code{result.code}_slicer{slicer}", result.pattern_eyes[slicer])
        figure(f"model_pattern_eye_mv_code{result.code}", result.pattern_eye)
    figure("ctle_code_model", chosen.code)
    figure("sample_phase_ps", 1e12 * chosen.cursor_time)
    figure("aggressor_phase_ps", 1e12 * chosen.aggressor_phase)
    figure("jitter_rms_ps", 1e12 * blocks["jitter_rms"])
    figure("slicer_window_ps", 1e12 * blocks["sampling_window"])
    figure("aperture_window_ps", 1e12 * aperture_window(blocks["sampling_window"]))
    figure("slicer_noise_mv", blocks["slicer_noise_rms_mv"])
    figure("slicer_noise_error_mv", blocks["slicer_noise_error_mv"])
    figure("slicer_noise_decisions", blocks["slicer_noise_decisions"])
    figure("dead_zone_mv", blocks["dead_zone_mv"])

    rates = chosen.error_rates()
    for slicer in range(SLICERS):
        level = slicer_level(slicer)
        noise = chosen.noise[level]
        eye = chosen.eye(slicer)
        figure(f"spacing_mv_slicer{slicer}", eye.cursor)
        figure(f"crosstalk_pct_slicer{slicer}", crosstalk_closure_pct(chosen, level))
        figure(f"inner_eye_mv_slicer{slicer}", eye.inner_eye)
        figure(f"noise_main_mv_slicer{slicer}", noise.main)
        figure(f"noise_dummy_mv_slicer{slicer}", noise.dummy)
        figure(f"noise_slicer_mv_slicer{slicer}", noise.slicer)
        figure(f"noise_jitter_mv_slicer{slicer}", noise.jitter)
        figure(f"noise_mv_slicer{slicer}", noise.total)
        figure(f"margin_mv_slicer{slicer}", eye.margin)
        figure(f"ber_slicer{slicer}", rates[slicer])
    figure("worst_slicer", chosen.worst_slicer)
    figure("model_inner_eye_mv", chosen.inner_eye)
    figure("margin_mv", chosen.margin)


def report_trained(trained, training):
    figure("trained_ctle_code", trained.code)
    figure("trained_failed", int(training.failed))
    for slicer in range(SLICERS):
        figure(f"trained_threshold_mv_slicer{slicer}", trained.thresholds[slicer])
        figure(f"residual_offset_mv_slicer{slicer}", trained.residuals[slicer])
        figure(f"margin_trained_mv_slicer{slicer}", trained.margins[slicer])
    figure("margin_trained_mv", trained.margin)
    if training.scan is None:
        return
    figure("scan_window_words", training.scan.window)
    figure("scan_error_ratio", scan_ratio(training.scan.window))
    for slicer in range(SLICERS):
        figure(f"scan_below_mv_slicer{slicer}", trained.scan_below[slicer])
        figure(f"scan_above_mv_slicer{slicer}", trained.scan_above[slicer])
        figure(f"scan_end_below_slicer{slicer}", int(training.scan.end_below[slicer]))
        figure(f"scan_end_above_slicer{slicer}", int(training.scan.end_above[slicer]))
        figure(f"model_below_mv_slicer{slicer}", trained.model_below[slicer])
        figure(f"model_above_mv_slicer{slicer}", trained.model_above[slicer])
    figure("scan_error_mv", trained.scan_error)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m eyemodel",
                                     description="statistical eye and margin from block results")
    parser.add_argument("blockdir")
    parser.add_argument("--trained-at", metavar="OTHER_BLOCKDIR",
                        help="block results at the power where the thresholds were trained")
    parser.add_argument("--trained", metavar="CODES",
                        help="codes, drawn offsets and scan that the logic bench wrote; prints the margin at "
                             "those codes and the scan map against the model's, and writes no parameters")
    arguments = parser.parse_args(argv)
    start = time.process_time()

    try:
        progress(f"reading {arguments.blockdir}")
        blocks = read_blocks(arguments.blockdir)
        progress(f"slicer figures from run folder {blocks['slicer_figures_run']}: "
                 f"window {1e12 * blocks['sampling_window']:.1f} ps from 90 to 10 %, "
                 f"noise {blocks['slicer_noise_rms_mv']:.3f} mV rms with a standard error of "
                 f"{blocks['slicer_noise_error_mv']:.3f} mV over {blocks['slicer_noise_decisions']} decisions, "
                 f"dead zone {blocks['dead_zone_mv']:.4f} mV")
        trained_blocks = None
        if arguments.trained_at:
            progress(f"reading {arguments.trained_at} for the training power")
            trained_blocks = read_blocks(arguments.trained_at)

        training = None
        if arguments.trained:
            progress(f"reading {arguments.trained} and {blocks.directory / 'frontend.params'}")
            training = read_training(arguments.trained)
            params = front_end(blocks.directory / "frontend.params")

        progress("checking the channel against its S21")
        analysis = analyse(blocks, progress)
        if training is not None:
            progress(f"placing each slicer's threshold at the trained codes, CTLE code {training.ctle}")
            report_trained(trained_margins(analysis, params, training), training)
            progress(f"done in {time.process_time() - start:.1f} CPU seconds")
            return 0

        for result in analysis.codes:
            progress(f"code {result.code}: first post-cursor over cursor at the mean "
                     + ", ".join(f"{value:.3f}" for value in result.post_cursor_at_mean)
                     + ", at the decision points "
                     + ", ".join(f"{value:.3f}" for value in result.post_cursor)
                     + " (bottom, middle, top)")
        trained = None
        if trained_blocks is not None:
            progress("analysing the training power")
            trained = analyse(trained_blocks, progress)
            step = margin_after_power_step(trained, analysis)

        report(analysis)
        if trained is not None:
            for slicer in range(SLICERS):
                figure(f"margin_after_power_step_mv_slicer{slicer}", step.margins[slicer])
            figure("margin_after_power_step_mv", step.margin)

        params_path = blocks.directory / "frontend.params"
        write_params(params_path, frontend_params(analysis), comments=(
            f"sampled front end, corner {blocks.corner}, from {blocks.directory}",
            f"CTLE code {analysis.chosen.code} sets gain_ref, offset_mv, noise_mv and the aggressor taps",
            "noise_mv holds the chains, the slicer and the sampling jitter",
            "slicer_offset_mv is written as zero, and the lane bench puts its kick deck's offsets in its place",
        ))
        progress(f"wrote {params_path}")
    except (BlockError, ChannelError, TrainingError, ValueError, OSError) as error:
        print(f"eyemodel: error: {error}", file=sys.stderr)
        return 1

    progress(f"done in {time.process_time() - start:.1f} CPU seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
