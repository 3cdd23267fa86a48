import subprocess
import sys

import numpy as np
import pytest

from conftest import second_order_modulator, sine
from suisigma.bitstream import write_bitstream
from suisigma.measure import analysis_for, main, worst_deviation
from suisigma.spectrum import MODEL, TONE, sndr


@pytest.mark.parametrize("values, targets", [
    ([0.31, -0.285], [0.3, -0.3]),
    ([-0.285, 0.31], [-0.3, 0.3]),
])
def test_worst_mean_error_either_order(values, targets):
    assert worst_deviation(values, targets) == pytest.approx(0.015)


@pytest.mark.parametrize("values", [[0.93, 0.86], [0.86, 0.93], [0.90, 0.86, 0.93], [0.93, 0.90, 0.86]])
def test_worst_common_mode_either_order(values):
    assert worst_deviation(values, 0.9) == pytest.approx(0.04)


def test_worst_keeps_sign_apart():
    assert worst_deviation([-0.02, 0.01]) == pytest.approx(0.02)
    assert worst_deviation([0.01, -0.02]) == pytest.approx(0.02)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [float("inf")]])
def test_worst_refuses_bad_values(values):
    with pytest.raises(ValueError):
        worst_deviation(values)


def test_preset_choice():
    assert analysis_for(MODEL.settle + MODEL.length) == MODEL
    assert analysis_for(2**15).window == TONE.window
    assert analysis_for(2**15).settle == 0
    assert analysis_for(2**15, settle=512).settle == 512
    assert analysis_for(MODEL.settle + MODEL.length, "tone").window == "hann"


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().splitlines())}


def test_command_line_model_file(tmp_path, root):
    length = MODEL.settle + MODEL.length
    bits = second_order_modulator(sine(length, 7, 0.5, MODEL.length) + 0.1)
    path = tmp_path / "model.txt"
    write_bitstream(path, bits)

    done = subprocess.run([sys.executable, "-m", "suisigma.measure", str(path)], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    direct = sndr(2.0 * bits - 1.0, MODEL)
    assert printed["sndr_db"] == pytest.approx(direct.sndr_db, abs=0.005)
    assert printed["tone_bin"] == 7
    assert printed["mean"] == pytest.approx(np.mean(2.0 * bits[MODEL.settle:] - 1.0), abs=1e-6)
    assert printed["mean"] == pytest.approx(0.1, abs=0.002)
    assert printed["bins_in_band"] == 128


def test_command_line_tone_file(tmp_path, capsys):
    bits = second_order_modulator(sine(2**13, 5, 0.5))
    path = tmp_path / "tone.txt"
    write_bitstream(path, bits)
    assert main([str(path)]) == 0
    printed = figures(capsys.readouterr().out)
    direct = sndr(2.0 * bits - 1.0, analysis_for(2**13))
    assert printed["sndr_db"] == pytest.approx(direct.sndr_db, abs=0.005)
    assert printed["clocks"] == 2**13
    assert printed["bins_in_band"] == 16


@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "headerless.txt", "absent.txt"])
def test_command_line_refuses(cases, capsys, name):
    assert main([str(cases / name)]) != 0
    captured = capsys.readouterr()
    assert "sndr_db" not in captured.out
    assert "suisigma.measure:" in captured.err


def test_command_line_exit_code(cases, root):
    done = subprocess.run([sys.executable, "-m", "suisigma.measure", str(cases / "truncated.txt")], cwd=root, capture_output=True, text=True)
    assert done.returncode != 0
    assert "n=12 but the file holds 11" in done.stderr


def test_command_line_short_record(cases, capsys):
    # twelve bits hold no band, so the SNDR cannot be measured
    assert main([str(cases / "pattern_110.txt")]) != 0
    captured = capsys.readouterr()
    assert "sndr_db" not in captured.out
    assert "too few" in captured.err
