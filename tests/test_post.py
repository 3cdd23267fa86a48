import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import PERIOD, bit_level, second_order_modulator, sine, time_grid, write_bit_record, write_params, write_wrdata
from suisigma.bitstream import read_bitstream
from suisigma.post import PostError, main, modulator, modulator_tone, read_params, read_wrdata, startup
from suisigma.spectrum import TONE, sndr

T_FIRST = 37e-9
SETTLE, COUNT = 50, 400


AVERAGES = {"vhalf": 0.9, "cm1_pos": 0.93, "cm1_neg": 0.88, "cm2_pos": 0.895, "cm2_neg": 0.95, "idd_pos": 9.1e-4, "idd_neg": 9.3e-4}


def modulator_run(folder, positive, negative, t_first=T_FIRST, settle=SETTLE, count=COUNT, averages=AVERAGES, **options):
    write_params(folder / "params.txt", t_first=t_first, settle=settle, count=count, **averages)
    write_bit_record(folder / "pos.txt", positive, T_FIRST, **options)
    write_bit_record(folder / "neg.txt", negative, T_FIRST, **options)


def repeat(pattern, length=SETTLE + COUNT):
    return np.resize(np.array(pattern, np.uint8), length)


# modulator bench

def test_known_patterns(tmp_path):
    modulator_run(tmp_path, repeat([1, 1, 0]), repeat([0, 0, 0, 1]), settle=48, count=396)
    figures, notes = modulator(tmp_path)
    assert figures == {"mean_pos": "0.333333", "mean_neg": "-0.500000", "mean_err_pos": "0.033333", "mean_err_neg": "0.200000",
                       "cm1_dev_mv": "30.00", "cm2_dev_mv": "50.00", "idd_ma": "0.9200"}
    assert notes == []


@pytest.mark.parametrize("cm_pos, cm_neg", [(0.93, 0.86), (0.86, 0.93), (0.95, 0.94), (0.86, 0.89)])
def test_common_mode_worst_of_both_runs(tmp_path, cm_pos, cm_neg):
    bits = repeat([1, 1, 0])
    modulator_run(tmp_path, bits, bits, averages=AVERAGES | {"cm1_pos": cm_pos, "cm1_neg": cm_neg, "cm2_pos": cm_neg, "cm2_neg": cm_pos})
    figures, _ = modulator(tmp_path)
    expected = 1e3 * max(abs(cm_pos - 0.9), abs(cm_neg - 0.9))
    assert float(figures["cm1_dev_mv"]) == pytest.approx(expected, abs=0.01)
    assert float(figures["cm2_dev_mv"]) == pytest.approx(expected, abs=0.01)


def test_missing_deck_average(tmp_path):
    bits = repeat([1, 1, 0])
    modulator_run(tmp_path, bits, bits, averages={name: value for name, value in AVERAGES.items() if name != "idd_neg"})
    with pytest.raises(PostError, match="no value for idd_neg"):
        modulator(tmp_path)


def test_settling_is_dropped(tmp_path):
    # the settling bits are zeros, so reading any of them would lower the mean
    positive = np.concatenate([np.zeros(SETTLE, np.uint8), repeat([0, 1, 1], COUNT)])
    modulator_run(tmp_path, positive, 1 - positive)
    figures, _ = modulator(tmp_path)
    assert float(figures["mean_pos"]) == pytest.approx(2 * 266 / 400 - 1, abs=1e-6)
    assert float(figures["mean_neg"]) == pytest.approx(-0.33, abs=1e-6)


def test_bits_are_read_at_the_next_rising_edge(tmp_path):
    bits = np.random.default_rng(5).integers(0, 2, SETTLE + COUNT + 1).astype(np.uint8)
    modulator_run(tmp_path, bits, 1 - bits)
    modulator(tmp_path)

    written = read_bitstream(tmp_path / "bitstream_pos.txt").bits
    np.testing.assert_array_equal(written, bits[SETTLE:SETTLE + COUNT])
    np.testing.assert_array_equal(read_bitstream(tmp_path / "bitstream_neg.txt").bits, 1 - bits[SETTLE:SETTLE + COUNT])

    # reading one edge early or one edge late would give other bits
    assert not np.array_equal(written, bits[SETTLE - 1:SETTLE + COUNT - 1])
    assert not np.array_equal(written, bits[SETTLE + 1:SETTLE + COUNT + 1])


def test_waveform_timing():
    # bit 0 appears just after the first falling edge and is still there at the next rising edge
    bits = np.array([1, 0, 1, 1, 0], np.uint8)
    time = np.array([T_FIRST + 0.5 * PERIOD - 1e-12, T_FIRST + 0.5 * PERIOD + 2e-9, T_FIRST + PERIOD, T_FIRST + 2 * PERIOD])
    np.testing.assert_allclose(bit_level(time, bits, T_FIRST), [0.0, 1.0, 1.0, 0.0])


def test_late_change_still_read_correctly(tmp_path):
    # an output that changes 40 ns after the falling edge is still settled at the rising edge
    bits = np.random.default_rng(6).integers(0, 2, SETTLE + COUNT).astype(np.uint8)
    modulator_run(tmp_path, bits, bits, delay=40e-9, edge=2e-9)
    modulator(tmp_path)
    np.testing.assert_array_equal(read_bitstream(tmp_path / "bitstream_pos.txt").bits, bits[SETTLE:])


def test_swapped_polarity(tmp_path):
    positive = repeat([1, 1, 1, 0])
    modulator_run(tmp_path, positive, 1 - positive)
    plain, _ = modulator(tmp_path)
    modulator_run(tmp_path, positive, 1 - positive, swap=True)
    swapped, _ = modulator(tmp_path)
    assert float(plain["mean_pos"]) == pytest.approx(0.5, abs=1e-6)
    assert float(swapped["mean_pos"]) == pytest.approx(-0.5, abs=1e-6)
    assert float(swapped["mean_neg"]) == pytest.approx(0.5, abs=1e-6)


def test_columns_found_by_name(tmp_path):
    positive = repeat([1, 1, 1, 0])
    modulator_run(tmp_path, positive, 1 - positive, names=("time", "v(bitn)", "v(bitp)"), swap=True)
    figures, _ = modulator(tmp_path)
    assert float(figures["mean_pos"]) == pytest.approx(0.5, abs=1e-6)
    assert float(figures["mean_neg"]) == pytest.approx(-0.5, abs=1e-6)


def test_time_column_for_each_vector(tmp_path):
    # the layout that wrdata writes without wr_singlescale
    bits = repeat([1, 1, 0])
    modulator_run(tmp_path, bits, bits)
    table = np.loadtxt(tmp_path / "pos.txt", skiprows=1)
    write_wrdata(tmp_path / "pos.txt", ["time", "v(bitp)", "time", "v(bitn)"], [table[:, 0], table[:, 1], table[:, 0], table[:, 2]])
    figures, _ = modulator(tmp_path)
    assert figures["mean_pos"] == figures["mean_neg"]


def test_extra_and_hierarchical_columns(tmp_path):
    bits = repeat([1, 1, 0])
    modulator_run(tmp_path, bits, bits)
    table = np.loadtxt(tmp_path / "pos.txt", skiprows=1)
    write_wrdata(tmp_path / "pos.txt", ["time", "i(vdd)", "v(xtb.bitn)", "v(xtb.bitp)"], [table[:, 0], table[:, 0] * 0, table[:, 2], table[:, 1]])
    figures, _ = modulator(tmp_path)
    assert figures["mean_pos"] == figures["mean_neg"]


def test_undecided_read_is_refused(tmp_path):
    # a clock that does not match the deck puts the reads on the output edges
    bits = repeat([1, 0, 0])
    modulator_run(tmp_path, bits, bits, t_first=T_FIRST - 0.5 * PERIOD + 2.25e-9, edge=2.5e-9)
    with pytest.raises(PostError, match="undecided"):
        modulator(tmp_path)


def test_short_record(tmp_path):
    bits = repeat([1, 1, 0], SETTLE + COUNT - 1)
    modulator_run(tmp_path, bits, bits)
    with pytest.raises(PostError, match="record runs"):
        modulator(tmp_path)


@pytest.mark.parametrize("missing", ["pos.txt", "neg.txt", "params.txt"])
def test_missing_file(tmp_path, missing):
    bits = repeat([1, 1, 0])
    modulator_run(tmp_path, bits, bits)
    (tmp_path / missing).unlink()
    with pytest.raises(PostError, match="cannot read"):
        modulator(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("t_first 3.7e-08\nsettle 50\n", "no value for count"),
    ("t_first 3.7e-08\nsettle 50\ncount four\n", "not a number"),
    ("t_first 3.7e-08\nsettle 50\ncount 400 clocks\n", "expected 'name value'"),
    ("t_first nan\nsettle 50\ncount 400\n", "t_first is nan"),
    ("t_first 3.7e-08\nsettle 50\ncount 400\ncount 400\n", "twice"),
    ("t_first 3.7e-08\nsettle 50.5\ncount 400\n", "whole number"),
])
def test_garbled_params(tmp_path, text, message):
    bits = repeat([1, 1, 0])
    modulator_run(tmp_path, bits, bits)
    (tmp_path / "params.txt").write_text(text + "".join(f"{name} {value}\n" for name, value in AVERAGES.items()))
    with pytest.raises(PostError, match=message):
        modulator(tmp_path)


def test_params_forms(tmp_path):
    (tmp_path / "params.txt").write_text("t_first = 3.7e-08\n\nsettle 5.000000e+01\nCOUNT 400\n")
    assert read_params(tmp_path / "params.txt", ("t_first", "settle", "count")) == {"t_first": 3.7e-08, "settle": 50.0, "count": 400.0}


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "name the columns"),
    (lambda lines: [" time v(bit) v(bitb)"] + lines[1:], "no column named bitp"),
    (lambda lines: [" time v(bitp) v(bitp) v(bitn)"] + [line + " 0" for line in lines[1:]], "more than one column named bitp"),
    (lambda lines: lines[:300] + [lines[300].replace("e", "x", 1)] + lines[301:], "unreadable"),
    (lambda lines: lines[:300] + [" ".join(lines[300].split()[:2])] + lines[301:], "unreadable"),
    (lambda lines: lines[:300] + [lines[300].split()[0] + " nan 0.0"] + lines[301:], "line 301: v\\(bitp\\) is nan"),
    (lambda lines: lines + lines[1:], "time runs backwards"),
    (lambda lines: lines[:1], "holds 0 data lines"),
    (lambda lines: [" v(bitp) time v(bitn)"] + lines[1:], "name the columns"),
])
def test_garbled_record(tmp_path, change, message):
    bits = repeat([1, 1, 0])
    modulator_run(tmp_path, bits, bits)
    lines = (tmp_path / "pos.txt").read_text().splitlines()
    (tmp_path / "pos.txt").write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(PostError, match=message):
        modulator(tmp_path)


def test_second_time_column_must_agree(tmp_path):
    bits = repeat([1, 1, 0])
    modulator_run(tmp_path, bits, bits)
    table = np.loadtxt(tmp_path / "pos.txt", skiprows=1)
    write_wrdata(tmp_path / "pos.txt", ["time", "v(bitp)", "time", "v(bitn)"], [table[:, 0], table[:, 1], table[:, 0] * 1.01, table[:, 2]])
    with pytest.raises(PostError, match="time column"):
        read_wrdata(tmp_path / "pos.txt", ("bitp", "bitn"))


def test_ngspice_wrdata(tmp_path):
    # pulse sources hold 1,1,0 and change 1 ns after each falling edge
    period, t_first = 1 / 11.264e6, 20e-9
    deck = f"""wrdata contract
vbitp bitp 0 pulse(0 1.8 {t_first + period / 2 + 1e-9} 0.2n 0.2n {2 * period - 0.2e-9} {3 * period})
vbitn bitn 0 pulse(1.8 0 {t_first + period / 2 + 1e-9} 0.2n 0.2n {2 * period - 0.2e-9} {3 * period})
rp bitp 0 1k
rn bitn 0 1k
.control
set wr_singlescale
set wr_vecnames
tran {period / 20} {t_first + 445 * period}
wrdata pos.txt v(bitp) v(bitn)
wrdata neg.txt v(bitn) v(bitp)
.endc
.end
"""
    (tmp_path / "contract.sp").write_text(deck)
    assert shutil.which("ngspice"), "ngspice is needed to check the wrdata contract"
    subprocess.run(["ngspice", "-b", "contract.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    write_params(tmp_path / "params.txt", t_first=t_first, settle=48, count=396, **AVERAGES)

    assert (tmp_path / "pos.txt").read_text().split()[:3] == ["time", "v(bitp)", "v(bitn)"]
    figures, _ = modulator(tmp_path)
    assert figures["mean_pos"] == "0.333333"
    assert figures["mean_neg"] == "0.333333"
    np.testing.assert_array_equal(read_bitstream(tmp_path / "bitstream_pos.txt").bits, repeat([1, 1, 0], 396))


# command line

def test_command_line(tmp_path, root):
    modulator_run(tmp_path, repeat([1, 1, 0]), repeat([0, 0, 0, 1]), settle=48, count=396)
    done = subprocess.run([sys.executable, "-m", "suisigma.post", "modulator"], cwd=root, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["mean_pos = 0.333333", "mean_neg = -0.500000", "mean_err_pos = 0.033333", "mean_err_neg = 0.200000",
                                    "cm1_dev_mv = 30.00", "cm2_dev_mv = 50.00", "idd_ma = 0.9200"]
    assert (tmp_path / "bitstream_pos.txt").exists() and (tmp_path / "bitstream_neg.txt").exists()


def test_command_line_failures(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["modulator"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert main(["modulator"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["modulator"]) == 1
    assert main(["nokit"]) == 2
    assert main([]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "params.txt: cannot read" in captured.err


# tone bench

def tone_run(folder, bits, settle=512, tone_bin=5):
    count = bits.size - settle
    write_params(folder / "params.txt", t_first=T_FIRST, settle=settle, count=count, tone_bin=tone_bin, amplitude_fs=0.5)
    write_bit_record(folder / "tone.txt", bits, T_FIRST, points=4)


def test_tone(tmp_path):
    length = 512 + 2**13
    bits = second_order_modulator(sine(length, 5, 0.5, 2**13))
    tone_run(tmp_path, bits)
    figures, _ = modulator_tone(tmp_path)

    record = bits[512:]
    np.testing.assert_array_equal(read_bitstream(tmp_path / "bitstream.txt").bits, record)
    direct = sndr(2.0 * bits - 1.0, TONE, tone_bin=5)
    assert float(figures["sndr_db"]) == pytest.approx(direct.sndr_db, abs=0.005)
    assert float(figures["sndr_db"]) > 80
    assert float(figures["mean"]) == pytest.approx(np.mean(2.0 * record - 1.0), abs=1e-6)
    assert figures["bins_in_band"] == "16"


def test_tone_refuses_short_settling_and_bad_bin(tmp_path):
    bits = second_order_modulator(sine(256 + 2**13, 5, 0.5, 2**13))
    tone_run(tmp_path, bits, settle=256)
    with pytest.raises(PostError, match="settle"):
        modulator_tone(tmp_path)
    bits = second_order_modulator(sine(512 + 2**13, 5, 0.5, 2**13))
    tone_run(tmp_path, bits, tone_bin=2)
    with pytest.raises(ValueError, match="tone bin 2"):
        modulator_tone(tmp_path)


# startup bench

RAMP_END, CLOCKS, VDD = 1e-6, 100, 1.8
START_FIRST = 0.25 * PERIOD


def startup_run(folder, cm1_at, cm2_at, toggle_from, clocks=CLOCKS, end_level=None, working=None, record=None, supply="v(vdd)"):
    t_end = RAMP_END + (clocks + 1) * PERIOD if record is None else record
    edges = int((t_end - START_FIRST) / PERIOD)
    time = np.union1d(time_grid(t_end, START_FIRST, edges), [cm1_at, cm1_at + 1e-12, cm2_at, cm2_at + 1e-12])
    time = time[time <= t_end]
    vdd = np.interp(time, [0.0, RAMP_END], [0.0, VDD])

    def common_mode(at):
        cm = np.where(time <= at, vdd / 2 + 0.3, vdd / 2 + 0.01)
        if end_level is not None:
            cm[-5:] = end_level
        return cm

    # a bit read at edge k + 1 holds decision k
    bits = np.zeros(edges, np.uint8)
    bits[toggle_from::2] = 1
    level = bit_level(time, bits, START_FIRST)
    alive = np.ones_like(time) if working is None else working(time)
    bitp, bitn = vdd * level * alive, vdd * (1 - level) * alive
    write_wrdata(folder / "startup.txt", ["time", "v(bitp)", "v(bitn)", "cm1", "cm2", supply],
                 [time, bitp, bitn, common_mode(cm1_at), common_mode(cm2_at), vdd])
    write_params(folder / "params.txt", t_first=START_FIRST, ramp_end=RAMP_END, clocks=clocks, vdd=VDD)


def clocks_after_ramp(time):
    return int(np.ceil((time - RAMP_END) / PERIOD - 1e-6))


@pytest.mark.parametrize("supply", ["v(vdd)", "vdd_node"])
def test_startup_common_mode_last(tmp_path, supply):
    startup_run(tmp_path, RAMP_END + 10.5 * PERIOD, RAMP_END + 20.5 * PERIOD, toggle_from=12, supply=supply)
    figures, notes = startup(tmp_path)
    assert figures == {"clocks": "21"}
    assert notes == []


def test_startup_bits_last(tmp_path):
    # bits 40 and 41 are read at edges 41 and 42
    startup_run(tmp_path, RAMP_END + 20.5 * PERIOD, RAMP_END + 10.5 * PERIOD, toggle_from=41)
    figures, _ = startup(tmp_path)
    assert figures["clocks"] == str(clocks_after_ramp(START_FIRST + 42 * PERIOD)) == "31"


def test_startup_ignores_bits_before_ramp_end(tmp_path):
    # toggling that only happens during the ramp does not count
    startup_run(tmp_path, RAMP_END, RAMP_END, toggle_from=0, working=lambda time: (time < RAMP_END).astype(float))
    figures, notes = startup(tmp_path)
    assert figures["clocks"] == "101"
    assert any("holds no 1" in note for note in notes)


def test_startup_needs_decided_levels(tmp_path):
    # both outputs stuck near mid-supply are neither value
    startup_run(tmp_path, RAMP_END, RAMP_END, toggle_from=0, working=lambda time: np.where(time > RAMP_END + 40 * PERIOD, 1.0, 0.3))
    figures, _ = startup(tmp_path)
    # the first decided reads after 51.3 clocks are at edges 52 and 53
    assert figures["clocks"] == str(clocks_after_ramp(START_FIRST + 53 * PERIOD)) == "42"


def test_startup_common_mode_never_settles(tmp_path):
    startup_run(tmp_path, RAMP_END + 10.5 * PERIOD, RAMP_END + 20.5 * PERIOD, toggle_from=12, end_level=VDD / 2 - 0.1)
    figures, notes = startup(tmp_path)
    assert figures["clocks"] == "101"
    assert notes == ["cm1 ends 100 mV from VDD/2, outside the 80 mV window", "cm2 ends 100 mV from VDD/2, outside the 80 mV window"]


def test_startup_command_line_note(tmp_path, root):
    startup_run(tmp_path, RAMP_END + 10.5 * PERIOD, RAMP_END + 20.5 * PERIOD, toggle_from=12, end_level=VDD / 2 - 0.1)
    done = subprocess.run([sys.executable, "-m", "suisigma.post", "startup"], cwd=root, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0
    assert done.stdout == "clocks = 101\n"
    assert done.stderr.startswith("note: ")
    assert "=" not in done.stderr


def test_startup_short_record(tmp_path):
    startup_run(tmp_path, RAMP_END, RAMP_END, toggle_from=12, record=RAMP_END + 99.5 * PERIOD)
    with pytest.raises(PostError, match="short of 100 clocks"):
        startup(tmp_path)


def test_startup_missing_column(tmp_path):
    startup_run(tmp_path, RAMP_END, RAMP_END, toggle_from=12)
    table = np.loadtxt(tmp_path / "startup.txt", skiprows=1)
    write_wrdata(tmp_path / "startup.txt", ["time", "v(bitp)", "v(bitn)", "cm1", "v(vdd)"], [table[:, 0], table[:, 1], table[:, 2], table[:, 3], table[:, 5]])
    with pytest.raises(PostError, match="no column named cm2 among time v\\(bitp\\) v\\(bitn\\) cm1 v\\(vdd\\)"):
        startup(tmp_path)


def test_startup_supply_must_reach_its_value(tmp_path):
    startup_run(tmp_path, RAMP_END, RAMP_END, toggle_from=12)
    write_params(tmp_path / "params.txt", t_first=START_FIRST, ramp_end=RAMP_END, clocks=CLOCKS, vdd=1.5)
    with pytest.raises(PostError, match="supply node"):
        startup(tmp_path)
