"""Block results reader"""

import numpy as np
import pytest

from eyemodel.__main__ import main
from eyemodel.blocks import BlockError, read_blocks, read_table

FILES = ["blocks.txt", "pulse.txt", "aggressor.txt", "noise.txt", "channel_ac.txt", "channel_pulse.txt",
         "transfer_mean.txt", "transfer_point06.txt", "transfer_point14.txt"]
TABLES = FILES[1:]


def rewrite(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def replace_field(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    lines[row] = " ".join(fields)
    return lines


def test_reads_synthetic_results(synthetic_dir):
    blocks = read_blocks(synthetic_dir)
    assert blocks.corner == "tt"
    assert blocks["oma"] == pytest.approx(100e-6)
    assert blocks.pulse.shape[:2] == (4, 3)
    # Pulses are positive whatever the chain's sign, and zero before the launch
    assert np.all(blocks.pulse.max(axis=2) > 10)
    assert np.all(np.abs(blocks.pulse_at_mean[:, :, blocks.pulse_time < 0]) < 1e-9)
    # The decision-point correction leaks nothing measurable ahead of the launch
    assert np.all(np.abs(blocks.pulse[:, :, blocks.pulse_time < 0]) < 1e-3)
    assert np.all(blocks.polarity == 1)


def test_text_names_are_kept(synthetic_dir):
    assert read_blocks(synthetic_dir)["slicer_figures_run"] == "synthetic slicer run"


def test_reads_the_slicer_figures(synthetic_dir):
    blocks = read_blocks(synthetic_dir)
    assert blocks["sampling_window"] == pytest.approx(20e-12)
    assert blocks["slicer_noise_rms_mv"] == pytest.approx(0.45)
    assert blocks["slicer_noise_error_mv"] == pytest.approx(0.09)
    assert blocks["slicer_noise_decisions"] == 49
    assert blocks["dead_zone_mv"] == 0


def test_inverting_chain_gives_the_same_pulse(synthetic_dir, blocks_copy):
    # Mirror every tap about its ref, as an odd number of inverters does
    for name in ("pulse.txt", "aggressor.txt"):
        table = read_table(blocks_copy / name, [])
        data = table.data.copy()
        for index, column in enumerate(table.names):
            if column.startswith("v(out"):
                ref = table.names.index("v(ref_" + column.split("_")[1] if "_" in column else "v(ref)")
                data[:, index] = 2 * data[:, ref] - data[:, index]
        lines = [" ".join(table.names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
        (blocks_copy / name).write_text("\n".join(lines) + "\n")
    straight = read_blocks(synthetic_dir)
    inverted = read_blocks(blocks_copy)
    assert np.all(inverted.polarity == -1)
    assert np.allclose(inverted.pulse, straight.pulse, atol=1e-5)
    assert np.allclose(inverted.baseline, straight.baseline, atol=1e-5)
    assert np.allclose(inverted.aggressor, straight.aggressor, atol=1e-5)


@pytest.mark.parametrize("name", FILES)
def test_missing_file_fails(blocks_copy, name):
    (blocks_copy / name).unlink()
    with pytest.raises(BlockError, match="missing"):
        read_blocks(blocks_copy)


@pytest.mark.parametrize("name,column", [
    ("pulse.txt", "v(out14_2)"), ("pulse.txt", "v(ref_3)"), ("aggressor.txt", "v(out06)"),
    ("noise.txt", "dummy"), ("channel_ac.txt", "vi(drive)"), ("channel_pulse.txt", "v(pattern)")])
def test_missing_column_fails(blocks_copy, name, column):
    path = blocks_copy / name
    table = read_table(path, [])
    keep = [index for index, found in enumerate(table.names) if found != column]
    lines = [" ".join(table.names[index] for index in keep)]
    lines += [" ".join(f"{row[index]:.9e}" for index in keep) for row in table.data]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BlockError, match="no column"):
        read_blocks(blocks_copy)


@pytest.mark.parametrize("name", TABLES)
@pytest.mark.parametrize("text,message", [("1.2e-3x", "not a number"), ("nan", "not finite"),
                                          ("inf", "not finite")])
def test_garbled_value_fails(blocks_copy, name, text, message):
    rewrite(blocks_copy / name, lambda lines: replace_field(lines, 5, 1, text))
    with pytest.raises(BlockError, match=message):
        read_blocks(blocks_copy)


@pytest.mark.parametrize("name", TABLES)
def test_short_table_fails(blocks_copy, name):
    rewrite(blocks_copy / name, lambda lines: lines[:5])
    with pytest.raises(BlockError, match="rows"):
        read_blocks(blocks_copy)


@pytest.mark.parametrize("name", TABLES)
def test_short_row_fails(blocks_copy, name):
    rewrite(blocks_copy / name, lambda lines: lines[:7] + [" ".join(lines[7].split()[:-1])] + lines[8:])
    with pytest.raises(BlockError, match="fields"):
        read_blocks(blocks_copy)


def test_pulse_ending_early_fails(blocks_copy):
    # Keep up to 1 ns after the 3 ns launch
    rewrite(blocks_copy / "pulse.txt", lambda lines: lines[:2002])
    with pytest.raises(BlockError, match="four symbols"):
        read_blocks(blocks_copy)


@pytest.mark.parametrize("name", ["oma", "sampling_window", "slicer_noise_rms_mv", "slicer_noise_error_mv",
                                  "slicer_noise_decisions", "dead_zone_mv", "slicer_figures_run",
                                  "jitter_rms", "coarse_lsb_mv_2", "corner",
                                  "pattern_seed", "compared_symbols", "aggressor_seed_1", "aggressor_delay_ui"])
def test_missing_scalar_fails(blocks_copy, name):
    rewrite(blocks_copy / "blocks.txt",
            lambda lines: [line for line in lines if line.split("=")[0].strip() != name])
    with pytest.raises(BlockError, match=f"no {name}"):
        read_blocks(blocks_copy)


@pytest.mark.parametrize("line,message", [
    ("oma = abc", "not a number"), ("ui = nan", "not finite"), ("oma = -1e-4", "positive"),
    ("noise_code = 4", "code"), ("aggressor_code = 1.5", "code"), ("mean_tau 4e-7", "name = value"),
    ("compared_symbols = 12.5", "whole count"), ("lead_in_symbols = -1", "whole count"),
    ("pattern_seed = 128", "PRBS7 seed"), ("aggressor_seed_0 = 200", "PRBS7 seed"),
    ("aggressor_delay_ui = 1.0", "0 to 1"), ("dead_zone_mv = -0.1", "not be negative"),
    ("slicer_noise_rms_mv = 0", "positive"), ("slicer_noise_error_mv = -0.01", "not be negative"),
    ("slicer_noise_decisions = 48.5", "whole count"), ("sampling_window = 5e-10", "shorter than a UI"),
    ("sampling_window = abc", "not a number"), ("slicer_figures_run = ", "names no run folder")])
def test_garbled_scalar_fails(blocks_copy, line, message):
    name = line.split("=")[0].split()[0]
    rewrite(blocks_copy / "blocks.txt",
            lambda lines: [line if entry.split("=")[0].strip() == name else entry for entry in lines])
    with pytest.raises(BlockError, match=message):
        read_blocks(blocks_copy)


def test_cli_fails_on_garbled_results(blocks_copy, capsys):
    rewrite(blocks_copy / "noise.txt", lambda lines: replace_field(lines, 3, 2, "nan"))
    assert main([str(blocks_copy)]) != 0
    assert "not finite" in capsys.readouterr().err
    assert not (blocks_copy / "frontend.params").exists()


def test_cli_fails_on_missing_directory(tmp_path):
    assert main([str(tmp_path / "none")]) != 0
