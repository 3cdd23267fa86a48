import math

import pytest

from suisigma.drift import (MADE_BY, Corner, DriftError, Inverter, centred_ratios, crossing, deck, drift, read_corners,
                            read_trips, table_inverters, write_table)

LOG = """Circuit: suisigma drift: search, self-biased inverters at tt

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
v(t1) = 8.831761e-01
v(t2) = 9.199784e-01
v(t3) = 9.000000e-01
Note: Simulation executed from .control section
"""

CORNERS = [Corner("tt", "tt", 1.8, 27), Corner("ss_cold", "ss", 1.71, 0), Corner("ss_hot", "ss", 1.71, 85),
           Corner("ff_cold", "ff", 1.89, 0), Corner("ff_hot", "ff", 1.89, 85)]


def test_trips_known_answer():
    assert read_trips(LOG, 3) == [0.8831761, 0.9199784, 0.9]


@pytest.mark.parametrize("text, count, message", [
    (LOG.replace("v(t2) = 9.199784e-01\n", ""), 3, "no trip point for 1 of 3 inverters, the first t2"),
    (LOG, 4, "no trip point for 1 of 4 inverters, the first t4"),
    (LOG.replace("v(t2) = 9.199784e-01", "v(t2) = 9.19978x-01"), 3, "line 7: '9.19978x-01' is not a number"),
    (LOG.replace("v(t2) = 9.199784e-01", "v(t2) 9.199784e-01"), 3, "line 7: cannot read"),
    (LOG.replace("v(t2) = 9.199784e-01", "v(t2) = nan"), 3, "line 7: .* holds no value"),
    (LOG.replace("v(t3) = 9.000000e-01", "v(t1) = 9.000000e-01"), 3, "line 8: t1 is given twice"),
])
def test_trips_refused(text, count, message):
    with pytest.raises(DriftError, match=message):
        read_trips(text, count)


def test_crossing_in_log_ratio():
    # -20 mV at ratio 2 and +20 mV at ratio 8 cross at their geometric mean
    assert crossing([2, 8, 16], [-20, 20, 45]) == pytest.approx(4.0, rel=1e-12)
    assert crossing([1, 2, 4], [-30, 0, 10]) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(DriftError, match="does not cross VDD/2 between ratios 1 and 4"):
        crossing([1, 2, 4], [-30, -10, -5])


def test_drift_known_answer():
    half, largest = drift({"tt": 0.0, "ss_cold": -50.0, "ss_hot": 10.0, "ff_cold": -10.0, "ff_hot": 60.0})
    assert half == pytest.approx(55.0)
    assert largest == pytest.approx(58.0)


def test_centred_ratios_and_marks():
    # trip point 40 mV per octave of ratio, ss_cold 60 mV below it and ff_hot 40 mV above
    offsets = {"tt": 0.0, "ss_cold": -60.0, "ss_hot": 0.0, "ff_cold": 0.0, "ff_hot": 40.0}
    inverters = [Inverter("nfet_01v8", "pfet_01v8_lvt", 3, 1, ratio) for ratio in (1, 2, 4, 8)]
    deviations = [{name: 40 * math.log2(ratio / 2.5) + offset for name, offset in offsets.items()} for ratio in (1, 2, 4, 8)]
    (mean, ends), = centred_ratios(inverters, deviations).values()
    assert mean == pytest.approx(2.5 * 2 ** 0.1, rel=1e-9)
    assert ends == pytest.approx(2.5 * 2 ** 0.25, rel=1e-9)

    rows, marks = table_inverters({inverters[0].pair: (mean, ends)})
    assert [row.ratio for row in rows] == [2.14, 2.41, 2.68, 2.95, 2.97, 3.35]
    assert [marks[row] for row in rows] == ["", "", "mean", "", "ss_cold+ff_hot", ""]


def test_table_names_its_run(tmp_path):
    inverter = Inverter("nfet_01v8_lvt", "pfet_01v8_lvt", 1, 1, 3.62)
    values = {"tt": 1.04, "ss_cold": -58.0, "ss_hot": 4.0, "ff_cold": -3.0, "ff_hot": 58.2}
    write_table(tmp_path / "drift.csv", [inverter], [values], {inverter: "ss_cold+ff_hot"}, CORNERS)
    lines = (tmp_path / "drift.csv").read_text().splitlines()
    assert lines[0] == MADE_BY
    assert lines[1].startswith("nmos,pmos,ln_um,lp_um,ratio,tt_mv,ss_cold_mv")
    assert lines[2] == "nfet_01v8_lvt,pfet_01v8_lvt,1,1,3.62,1.0,-58.0,4.0,-3.0,58.2,58.1,58.4,ss_cold+ff_hot"


def test_wide_pmos_is_split():
    text = deck([Inverter("nfet_01v8_lvt", "pfet_01v8_lvt", 8, 3, 3.0)], CORNERS[0], "models.spice", "search")
    pmos = [line for line in text.splitlines() if line.startswith("xp1 ")][0]
    assert " W=60 " in pmos and pmos.endswith(" m=2")
    assert text.splitlines()[-2] == ".endc" and "print v(t1)" in text


def test_corners_of_the_limits():
    assert [corner.name for corner in read_corners()] == [corner.name for corner in CORNERS]


def test_corners_must_be_five(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(DriftError, match="expected five corners"):
        read_corners(tmp_path / "limits.toml")
