import shutil
import statistics

import numpy as np
import pytest

from conftest import write_wrdata
from suisigma import loop_gain, offset_histogram

TITLE = "* run at tt, 1.8 V, 27 C\n"
CELLS = "* The cells of bench {bench}\n* int1, extracted by Magic\n.subckt int1 inp inn\n.ends int1\n"
OFFSETS = [(-1) ** number * (0.7 * number + 0.3) for number in range(30)]


# a band-pass loop like int1's: a zero at DC, poles at 100 kHz and 1 MHz, unity near 3.3 kHz and 30 MHz
def write_loop_run(folder, ugf_mhz=None, pm_deg=None):
    folder.mkdir(parents=True)
    frequency = np.logspace(3, 10, 141)
    s = 1j * frequency
    loop = 30 * (s / 1e5) / ((1 + s / 1e5) * (1 + s / 1e6))
    diff_db = 20 * np.log10(np.abs(loop))
    diff_deg = np.degrees(np.unwrap(np.angle(loop)))
    write_wrdata(folder / "loop.txt", ["frequency", "diff_db", "diff_deg", "cm_db", "cm_deg"],
                 [frequency, diff_db, diff_deg, diff_db - 40, diff_deg])

    gain = np.abs(loop)
    last = np.flatnonzero((gain[:-1] >= 1) & (gain[1:] < 1))[-1]
    ugf = frequency[last] + (1 - gain[last]) / (gain[last + 1] - gain[last]) * (frequency[last + 1] - frequency[last])
    margin = 180 + np.interp(ugf, frequency, diff_deg)
    ugf_mhz = ugf / 1e6 if ugf_mhz is None else ugf_mhz
    pm_deg = margin if pm_deg is None else pm_deg
    (folder / "run.log").write_text(f"No. of Data Rows : 141\npm_deg              =  {pm_deg:.6e}\nugf_mhz = {ugf_mhz:.10e}\npm_deg = {pm_deg:.10e}\n")
    (folder / "run.sp").write_text(TITLE)
    (folder / "cells.spice").write_text(CELLS.format(bench="int1_loop"))
    return ugf, margin


def write_offset_run(spec, values=OFFSETS, count=None):
    for number, value in enumerate(values, start=1):
        folder = spec / "int1_offset" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"No. of Data Rows : 1\nvos_mv = {value:.10e}\nsupply_ua = 5.29e+02\n")
        (folder / "run.sp").write_text(TITLE)
        (folder / "cells.spice").write_text(CELLS.format(bench="int1_offset"))

    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    count = len(values) if count is None else count
    rows = "".join(f'{row},"tt, 3sigma of {count} samples",{bound!r},mV,configured\n'
                   for row in ("int1_offset", "int1_offset_stretch") for bound in (mean - 3 * sigma, mean + 3 * sigma))
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + rows)


# loop gain

def test_loop_gain_plot(tmp_path, capsys):
    run = tmp_path / "int1_loop" / "tt"
    ugf, margin = write_loop_run(run)
    target = tmp_path / "loop.png"
    assert loop_gain.main([str(run), str(target)]) == 0
    assert target.stat().st_size > 0
    assert f"unity gain {ugf / 1e6:.2f} MHz, phase margin {margin:.2f} deg" in capsys.readouterr().out


@pytest.mark.parametrize("damage, message", [
    ("no folder", "no such run folder"),
    ("no data", "loop.txt: cannot read"),
    ("garbled", "unreadable data"),
    ("no cm column", "no column named cm_deg"),
    ("other run", "but run.log printed"),
    ("no figure", "no ugf_mhz printed"),
    ("ngspice error", "the run failed"),
])
def test_loop_gain_refuses(tmp_path, capsys, damage, message):
    run = tmp_path / "int1_loop" / "tt"
    write_loop_run(run, pm_deg=70.0 if damage == "other run" else None)
    data, log = run / "loop.txt", run / "run.log"
    if damage == "no folder":
        shutil.rmtree(run)
    elif damage == "no data":
        data.unlink()
    elif damage == "garbled":
        lines = data.read_text().splitlines()
        lines[60] = lines[60].replace("e", "x", 1)
        data.write_text("\n".join(lines) + "\n")
    elif damage == "no cm column":
        data.write_text(data.read_text().replace("cm_deg", "cm_phase", 1))
    elif damage == "no figure":
        log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("ugf_mhz")))
    elif damage == "ngspice error":
        log.write_text(log.read_text() + "Error: no such vector t\n")

    target = tmp_path / "loop.png"
    assert loop_gain.main([str(run), str(target)]) == 1
    assert message in capsys.readouterr().err
    assert not target.exists()


def test_loop_gain_needs_the_last_crossing(tmp_path, capsys):
    run = tmp_path / "int1_loop" / "tt"
    write_loop_run(run)
    data = run / "loop.txt"
    data.write_text("".join(data.read_text().splitlines(keepends=True)[:40]))
    assert loop_gain.main([str(run), str(tmp_path / "loop.png")]) == 1
    assert "rises through 0 dB last" in capsys.readouterr().err


# offset histogram

def test_offset_histogram_plot(tmp_path, capsys):
    spec = tmp_path / "spec"
    write_offset_run(spec)
    target = tmp_path / "offset.png"
    assert offset_histogram.main([str(spec), str(target)]) == 0
    assert target.stat().st_size > 0
    mean, sigma = statistics.fmean(OFFSETS), statistics.stdev(OFFSETS)
    assert f"30 samples at tt, mean {mean:.3f} mV, sigma {sigma:.3f} mV" in capsys.readouterr().out


@pytest.mark.parametrize("damage, message", [
    ("no folder", "no such folder"),
    ("no values", "no values.csv"),
    ("no row", "no int1_offset row"),
    ("fewer samples", "28 sample folders for the 30 samples"),
    ("no samples", "no tt_sample_N folders"),
    ("no figure", "no vos_mv printed"),
    ("edited sample", "but values.csv holds"),
])
def test_offset_histogram_refuses(tmp_path, capsys, damage, message):
    spec = tmp_path / "spec"
    write_offset_run(spec)
    samples = spec / "int1_offset"
    if damage == "no folder":
        shutil.rmtree(spec)
    elif damage == "no values":
        (spec / "values.csv").unlink()
    elif damage == "no row":
        (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    elif damage == "fewer samples":
        shutil.rmtree(samples / "tt_sample_4")
        shutil.rmtree(samples / "tt_sample_30")
    elif damage == "no samples":
        shutil.rmtree(samples)
    elif damage == "no figure":
        (samples / "tt_sample_9" / "run.log").write_text("No. of Data Rows : 1\n")
    elif damage == "edited sample":
        (samples / "tt_sample_9" / "run.log").write_text("vos_mv = 5.0\n")

    target = tmp_path / "offset.png"
    assert offset_histogram.main([str(spec), str(target)]) == 1
    assert message in capsys.readouterr().err
    assert not target.exists()
