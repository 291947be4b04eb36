"""Plots of the datasheet"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from eyemodel.analysis import analyse, slicer_level
from eyemodel.blocks import read_blocks
from eyemodel.eye import error_rate


def progress(message):
    print(f"plots: {message}", file=sys.stderr, flush=True)


# Plot the channel's loss from its AC analysis
def channel_loss(blocks, path):
    frequency = blocks.channel_frequency
    loss = -20 * np.log10(np.abs(blocks.channel_s21))
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.semilogx(frequency / 1e9, loss)
    axes.axvline(1.0, color="grey", linestyle=":")
    axes.set_xlim(0.01, 20)
    axes.set_ylim(0, 30)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("loss (dB)")
    axes.set_title("VCSEL and fibre channel, S21 of the bench model")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# Plot the worst slicer's error rate against its threshold
def bathtub(analysis, path):
    result = analysis.chosen
    slicer = result.worst_slicer
    level = slicer_level(slicer)
    eye = result.eye(slicer)
    neighbours = result.isi[level]
    thresholds = np.linspace(eye.lower - 3 * eye.sigma, eye.upper + 3 * eye.sigma, 241)
    rates = np.array([error_rate(eye, neighbours, threshold) for threshold in thresholds])
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.semilogy(thresholds, np.clip(rates, 1e-30, 1))
    axes.axhline(1e-12, color="grey", linestyle=":")
    axes.axvline(eye.lower, color="tab:red", linewidth=0.8)
    axes.axvline(eye.upper, color="tab:red", linewidth=0.8)
    axes.set_ylim(1e-24, 1)
    axes.set_xlabel("threshold against the ideal (mV)")
    axes.set_ylabel("error rate")
    axes.set_title(f"slicer {slicer}, CTLE code {result.code}: margin {eye.margin:.2f} mV at 1e-12")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# Plot the codes that the logic trains, against word clocks
def training(trace_path, path):
    table = np.loadtxt(trace_path, skiprows=1, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 13:
        raise ValueError(f"{trace_path}: not a training trace")
    clocks = table[:, 0]
    figure, (codes, stages) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1]})
    for column, name in zip(range(4, 7), ("tap0", "tap1", "tap2")):
        codes.plot(clocks, table[:, column], linestyle="--", label=name)
    for column, name in zip(range(7, 13), ("trim0", "trim1", "trim2", "trim3", "trim4", "trim5")):
        codes.plot(clocks, table[:, column], label=name)
    codes.set_ylabel("code")
    codes.legend(ncol=5, fontsize=7, loc="upper right")
    codes.grid(True, alpha=0.3)
    stages.step(clocks, table[:, 1], where="post", label="stage")
    stages.step(clocks, table[:, 3], where="post", label="CTLE code")
    stages.set_xlabel("word clocks from reset")
    stages.set_ylabel("stage, CTLE")
    stages.legend(fontsize=7, loc="upper left")
    stages.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


# Plot the scan's margin map beside the model's, from the model's figures
def margin_map(log_path, path):
    figures = {}
    for line in Path(log_path).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = value.strip()
    wanted = [f"{kind}_slicer{slicer}" for slicer in range(6)
              for kind in ("scan_below_mv", "scan_above_mv", "model_below_mv", "model_above_mv",
                           "scan_end_below", "scan_end_above")]
    missing = [name for name in wanted + ["scan_error_ratio"] if name not in figures]
    if missing:
        raise SystemExit(f"plots: {log_path} lacks {', '.join(missing)}")
    slicers = np.arange(6)
    value = lambda kind: np.array([float(figures[f"{kind}_slicer{slicer}"]) for slicer in slicers])
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.bar(slicers - 0.18, value("scan_above_mv"), 0.34, color="tab:blue", label="scan (logic)")
    axes.bar(slicers - 0.18, -value("scan_below_mv"), 0.34, color="tab:blue")
    axes.bar(slicers + 0.18, value("model_above_mv"), 0.34, color="tab:orange", label="model")
    axes.bar(slicers + 0.18, -value("model_below_mv"), 0.34, color="tab:orange")
    for slicer in slicers:
        if int(figures[f"scan_end_above_slicer{slicer}"]):
            axes.annotate("end", (slicer - 0.18, value("scan_above_mv")[slicer]), ha="center", va="bottom", fontsize=7)
        if int(figures[f"scan_end_below_slicer{slicer}"]):
            axes.annotate("end", (slicer - 0.18, -value("scan_below_mv")[slicer]), ha="center", va="top", fontsize=7)
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_xticks(slicers, ["0 bottom", "1 middle", "2 top", "3 bottom", "4 middle", "5 top"], fontsize=7)
    axes.set_xlabel("slicer (phase 0, then phase 1)")
    axes.set_ylabel("margin from the trained code (mV)")
    axes.set_title(f"vertical margin map at an error ratio of {float(figures['scan_error_ratio']):.2g}", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a model bench's block results")
    parser.add_argument("blockdir", help="block results of one model or lane bench run")
    parser.add_argument("trace", help="training trace written by the logic bench's +trace")
    parser.add_argument("outdir")
    parser.add_argument("--map", metavar="LOG", help="command.log of a model bench run whose mismatch training was scanned")
    arguments = parser.parse_args()
    outdir = Path(arguments.outdir)
    outdir.mkdir(parents=True, exist_ok=True)

    progress(f"reading {arguments.blockdir}")
    blocks = read_blocks(arguments.blockdir)
    analysis = analyse(blocks)
    channel_loss(blocks, outdir / "channel_loss.png")
    progress("wrote channel_loss.png")
    bathtub(analysis, outdir / "statistical_eye.png")
    progress("wrote statistical_eye.png")
    training(arguments.trace, outdir / "training_trace.png")
    progress("wrote training_trace.png")
    if arguments.map:
        margin_map(arguments.map, outdir / "margin_map.png")
        progress("wrote margin_map.png")


if __name__ == "__main__":
    main()
