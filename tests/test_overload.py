import subprocess
import sys

import numpy as np
import pytest

from conftest import write_bit_record, write_params
from suisigma.bitstream import read_bitstream
from suisigma.post import PostError, overload

T_FIRST = 20e-9
STEP, SEARCH, WINDOW = 100, 200, 400

# 13 ones then 7 zeros: mean 0.3 over every 400 bits
PATTERN = np.array([1] * 13 + [0] * 7, np.uint8)


def recovering(unwinding):
    # ones while the integrators unwind, then the pattern from its start
    return np.concatenate([np.ones(unwinding, np.uint8), np.resize(PATTERN, SEARCH + WINDOW)])


def overload_run(folder, after, before=None, level=0.3, length=STEP + SEARCH + WINDOW, **options):
    before = np.ones(STEP, np.uint8) if before is None else before
    bits = np.concatenate([before, after])[:length]
    write_params(folder / "params.txt", t_first=T_FIRST, step=STEP, search=SEARCH, window=WINDOW, level=level)
    write_bit_record(folder / "overload.txt", bits, T_FIRST, **options)
    return bits


# A window that starts m clocks before the unwinding ends holds m extra ones in place of the
# pattern's last zeros, so its mean is 0.3 + m/200: m = 4 gives 0.32, just inside 0.02 FS.
@pytest.mark.parametrize("unwinding, clocks", [(0, 0), (4, 0), (5, 1), (37, 33), (120, 116), (204, 200)])
def test_recovery_known(tmp_path, unwinding, clocks):
    overload_run(tmp_path, recovering(unwinding))
    figures, notes = overload(tmp_path)
    assert figures["recovery_clocks"] == str(clocks)
    assert figures["overload_mean"] == "1.000000"
    assert notes == []


def test_bits_before_the_step_do_not_count(tmp_path):
    bits = overload_run(tmp_path, recovering(37), before=np.resize(np.array([1, 1, 1, 0], np.uint8), STEP))
    figures, _ = overload(tmp_path)
    assert figures == {"recovery_clocks": "33", "overload_mean": "0.500000"}
    np.testing.assert_array_equal(read_bitstream(tmp_path / "bitstream.txt").bits, bits)


def test_late_output_change(tmp_path):
    overload_run(tmp_path, recovering(37), delay=40e-9, edge=2e-9)
    assert overload(tmp_path)[0]["recovery_clocks"] == "33"


def test_swapped_polarity_never_recovers(tmp_path):
    overload_run(tmp_path, recovering(37), swap=True)
    figures, notes = overload(tmp_path)
    assert figures == {"recovery_clocks": "201", "overload_mean": "-1.000000"}
    assert len(notes) == 1


def test_never_recovers(tmp_path):
    overload_run(tmp_path, np.resize(np.array([1, 1, 1, 0], np.uint8), SEARCH + WINDOW))
    figures, notes = overload(tmp_path)
    assert figures["recovery_clocks"] == "201"
    assert notes == ["no 400-bit mean starting up to 200 clocks after the step came within 0.02 FS of 0.3; the last was 0.5000"]


def test_recovers_after_the_record(tmp_path):
    overload_run(tmp_path, recovering(205))
    assert overload(tmp_path)[0]["recovery_clocks"] == "201"


def test_never_recovers_on_the_command_line(tmp_path, root):
    overload_run(tmp_path, recovering(260))
    done = subprocess.run([sys.executable, "-m", "suisigma.post", "overload"], cwd=root, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0
    assert done.stdout == "recovery_clocks = 201\noverload_mean = 1.000000\n"
    assert done.stderr.startswith("note: no 400-bit mean")


def test_short_record(tmp_path):
    overload_run(tmp_path, recovering(37), length=STEP + SEARCH + WINDOW - 1)
    with pytest.raises(PostError, match="record runs"):
        overload(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:300] + [lines[300].replace("e", "x", 1)] + lines[301:], "unreadable"),
    (lambda lines: lines[:300] + [lines[300].split()[0] + " nan 0.0"] + lines[301:], "line 301: v\\(bitp\\) is nan"),
    (lambda lines: [" time v(bitp)"] + [" ".join(line.split()[:2]) for line in lines[1:]], "no column named bitn"),
    (lambda lines: lines[:1], "holds 0 data lines"),
])
def test_garbled_record(tmp_path, change, message):
    overload_run(tmp_path, recovering(37))
    lines = (tmp_path / "overload.txt").read_text().splitlines()
    (tmp_path / "overload.txt").write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(PostError, match=message):
        overload(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("t_first 2e-08\nstep 100\nwindow 400\nlevel 0.3\n", "no value for search"),
    ("t_first 2e-08\nstep 100.5\nsearch 200\nwindow 400\nlevel 0.3\n", "whole number"),
    ("t_first 2e-08\nstep 100\nsearch 200\nwindow 0\nlevel 0.3\n", "whole number of at least 1"),
])
def test_garbled_params(tmp_path, text, message):
    overload_run(tmp_path, recovering(37))
    (tmp_path / "params.txt").write_text(text)
    with pytest.raises(PostError, match=message):
        overload(tmp_path)


def test_missing_record(tmp_path):
    overload_run(tmp_path, recovering(37))
    (tmp_path / "overload.txt").unlink()
    with pytest.raises(PostError, match="cannot read"):
        overload(tmp_path)
