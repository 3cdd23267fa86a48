import math
import subprocess
import sys

import numpy as np
import pytest
from scipy.special import zeta

from suisigma.noise import CHOP, NoiseError, band_power, chopped, folded_band_power, harmonics
from suisigma.post import PostError, int1_devices, int1_noise

# dec 20 from 20 Hz towards 1 GHz, as ngspice steps it: the last point is 893 MHz
SWEEP = 20 * 10 ** (np.arange(154) / 20)
BAND_WIDTH = 22e3 - 20
IN_BAND = np.array([20.0, 1e3, 22e3])

# the sweep holds the upper images of the band up to the 157th harmonic
LAST = 157
KEPT = sum(8 / (math.pi**2 * order**2) for order in range(1, LAST + 1, 2))


# folding

def test_harmonics_of_the_sweep():
    np.testing.assert_array_equal(harmonics(SWEEP[-1]), np.arange(1, LAST + 1, 2))


def test_white_folds_to_itself():
    level = 3e-16
    folded = chopped(SWEEP, np.full_like(SWEEP, level), IN_BAND)

    # every kept harmonic counts: dropping the 157th alone moves the result by 3e-5
    np.testing.assert_allclose(folded, level * KEPT, rtol=1e-12)

    # the harmonics beyond the sweep carry 0.26 % of a white density
    assert 1 - KEPT == pytest.approx(0.00257, abs=1e-5)
    np.testing.assert_allclose(folded, level, rtol=0.003)


def test_flicker_folds_to_zeta():
    coefficient = 2e-12
    folded = chopped(SWEEP, coefficient / SWEEP, IN_BAND)

    # sum over odd k of 8 A / (pi^2 k^3 f_chop), within (22 kHz / f_chop)^2
    expected = 7 * zeta(3) * coefficient / (math.pi**2 * CHOP)
    np.testing.assert_allclose(folded, expected, rtol=1e-4)
    assert abs(folded[0] / expected - 1) < 0.01 * 8 / (27 * 7 * zeta(3))


@pytest.mark.parametrize("order", [1, 3, 5, 11, 157])
def test_weight_of_each_odd_harmonic(order):
    # a density only within 0.6 % of one multiple of the chopping frequency, on a finer grid there
    level = 1e-15
    offsets = np.linspace(-0.008, 0.008, 33)
    frequency = np.union1d(SWEEP, order * CHOP * (1 + offsets))
    near = np.abs(frequency / (order * CHOP) - 1) < 0.006 + 1e-9
    folded = chopped(frequency, np.where(near, level, 0.0), IN_BAND)
    np.testing.assert_allclose(folded, level * 8 / (math.pi**2 * order**2), rtol=1e-9)


@pytest.mark.parametrize("order", [2, 4, 10])
def test_even_harmonics_fold_nothing(order):
    near = np.abs(np.log(SWEEP / (order * CHOP))) < 0.05
    folded = chopped(SWEEP, np.where(near, 1e-15, 0.0), IN_BAND)
    assert np.all(folded < 1e-30)


def test_band_power():
    assert band_power(SWEEP, np.full_like(SWEEP, 2e-16)) == pytest.approx(2e-16 * BAND_WIDTH, rel=1e-12)
    assert band_power(SWEEP, 1e-12 / SWEEP) == pytest.approx(1e-12 * math.log(22e3 / 20), rel=1e-9)
    assert band_power(SWEEP, 1e-8 / SWEEP**2) == pytest.approx(1e-8 * (1 / 20 - 1 / 22e3), rel=1e-9)


def test_folded_band_power_with_gain():
    folded = folded_band_power(SWEEP, np.full_like(SWEEP, 1e-16), np.full_like(SWEEP, 4.0))
    assert folded == pytest.approx(4e-16 * KEPT * BAND_WIDTH, rel=1e-12)


def bad(values, place, value):
    values = values.copy()
    values[place] = value
    return values


WHITE = np.full_like(SWEEP, 1e-16)


@pytest.mark.parametrize("frequency, psd, message", [
    (SWEEP, bad(WHITE, 40, np.nan), "not a number"),
    (SWEEP, bad(WHITE, 40, -1e-16), "negative density"),
    (SWEEP, WHITE[:-1], "one density for each frequency"),
    (SWEEP[:5], WHITE[:5], "too short"),
    (SWEEP[::-1], WHITE, "rise"),
    (bad(SWEEP, 0, -20.0), WHITE, "positive"),
    (SWEEP[SWEEP < 2e8], WHITE[SWEEP < 2e8], "harmonics up to 31"),
])
def test_refused_spectra(frequency, psd, message):
    with pytest.raises(NoiseError, match=message):
        folded_band_power(frequency, psd)


def test_band_must_be_covered():
    with pytest.raises(NoiseError, match="is read from 20"):
        band_power(SWEEP[SWEEP > 100], WHITE[SWEEP > 100])
    with pytest.raises(NoiseError, match="is read from 20"):
        folded_band_power(SWEEP[SWEEP > 100], WHITE[SWEEP > 100], WHITE[SWEEP > 100])


# int1_noise bench

BOLTZMANN = 4 * 1.380649e-23 * 300
TRANSCONDUCTANCE = 2e-4
CURRENT_PSD = 4e-24
INPUT_PSD = BOLTZMANN * 400e3
OTHER_PSD = 1e-20
GENERATORS = (".1overf", ".id", ".rg")


def gain(frequency):
    # a leaky integrator: 40 dB at dc, R1 C1 of 0.88 us
    return 1 / np.abs(0.02 + 2j * np.pi * frequency * 0.88e-6)


OTA_DEVICES = tuple(f"xminv{stage}{kind}" for stage in range(1, 7) for kind in "np")
INPUT_RESISTORS = tuple(f"xrin{side}{part}" for side in "pn" for part in range(1, 5))
DAC_RESISTORS = tuple(f"xrdac{side}{part}" for side in "pn" for part in range(1, 5))


def chain(prefix, start, end, body="vss"):
    nodes = [start] + [f"{prefix}_{part}" for part in range(1, 4)] + [end]
    return [f"X{prefix}{part + 1} {nodes[part + 1]} {nodes[part]} {body} sky130_fd_pr__res_high_po W=0.35 L=99.54"
            for part in range(4)]


def int1_netlist(path, names=None):
    lines = [".subckt int1 inp inn dacp dacn outp outn otap otan vdd vss"]
    for device in OTA_DEVICES:
        model = "nfet_01v8_lvt" if device.endswith("n") else "pfet_01v8_lvt"
        lines.append(f"{device.upper()} otap sump vss vss sky130_fd_pr__{model}\n+ L=1 W=2")
    lines += chain("RINP", "inp", "sump") + chain("RINN", "inn", "sumn")
    lines += chain("RDACP", "dacp", "sump") + chain("RDACN", "dacn", "sumn")
    lines += ["XCINTP sump outp sky130_fd_pr__cap_mim_m3_1 W=33 L=33", ".ends"]
    text = "\n".join(lines) + "\n"
    for old, new in (names or {}).items():
        text = text.replace(old.upper() + " ", new.upper() + " ")
    path.write_text(".subckt int2 inp inn\nXMINV1N a b c c sky130_fd_pr__nfet_01v8_lvt\n.ends\n" + text)


def write_columns(path, names, columns):
    with open(path, "w") as stream:
        stream.write(" " + " ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(columns), fmt="% .10e")


def noise_run(folder, frequency=SWEEP, drop=(), scale=1.0, current_frequency=None, names=None):
    voltage = gain(frequency)
    int1_netlist(folder / "cells.spice", names)
    names = names or {}

    # output-node current of PSD CURRENT_PSD, referred to the input by 2/gm in band
    impedance = 2 / TRANSCONDUCTANCE * voltage
    terms = {}
    for device in OTA_DEVICES:
        model = "nfet_01v8_lvt" if device.endswith("n") else "pfet_01v8_lvt"
        terms[f"onoise.m.xdut.{names.get(device, device)}.msky130_fd_pr__{model}"] = np.sqrt(CURRENT_PSD / len(OTA_DEVICES)) * impedance
    for device in INPUT_RESISTORS + DAC_RESISTORS:
        # an extracted resistor is the kit's fixed-width cell, which holds the plain one as x0
        inner = f"{names[device]}.x0" if device in names else device
        for part in ("rbody", "rhead"):
            terms[f"onoise_r.xdut.{inner}.{part}"] = np.sqrt(INPUT_PSD / 16) * voltage
    terms["onoise.m.xdut.xmcho1n.msky130_fd_pr__nfet_01v8"] = np.sqrt(OTHER_PSD) * voltage
    output = np.sqrt(sum(values**2 for values in terms.values()))

    # each generator's share is listed too, and must not be counted again
    for name in [name for name in terms if name.startswith("onoise.m.")]:
        for generator in GENERATORS:
            terms[name + generator] = terms[name] / math.sqrt(len(GENERATORS))
    terms = {name: values for name, values in terms.items() if not any(f".{device}." in name for device in drop)}

    names = ["frequency", "frequency", "inoise_spectrum", *terms, "onoise_spectrum"]
    write_columns(folder / "noise.txt", names, [frequency, frequency, output / voltage, *terms.values(), scale * output])
    injected = frequency if current_frequency is None else current_frequency
    write_columns(folder / "current.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"],
                  [injected, 1e-9 * 2 / TRANSCONDUCTANCE * gain(injected), np.full_like(injected, 1e-9)])


def test_noise_known_answer(tmp_path):
    noise_run(tmp_path)
    figures, notes = int1_noise(tmp_path)

    folded = CURRENT_PSD * KEPT * BAND_WIDTH * (2 / TRANSCONDUCTANCE) ** 2
    resistors = 2 * INPUT_PSD * BAND_WIDTH
    other = OTHER_PSD * BAND_WIDTH
    assert float(figures["noise_ota_folded_uv"]) == pytest.approx(1e6 * math.sqrt(folded), abs=1e-3)
    assert float(figures["noise_resistors_uv"]) == pytest.approx(1e6 * math.sqrt(resistors), abs=1e-3)
    assert float(figures["noise_other_uv"]) == pytest.approx(1e6 * math.sqrt(other), abs=1e-4)
    assert float(figures["noise_chopped_uv"]) == pytest.approx(1e6 * math.sqrt(folded + resistors + other), abs=1e-3)
    assert float(figures["ota_density_nv"]) == pytest.approx(1e9 * math.sqrt(CURRENT_PSD) / TRANSCONDUCTANCE, abs=0.01)
    assert float(figures["ota_gm_us"]) == pytest.approx(1e6 * TRANSCONDUCTANCE, abs=0.01)
    assert notes == []


def test_noise_extracted_names(tmp_path):
    numbered = {device: f"x{index}" for index, device in enumerate(OTA_DEVICES + INPUT_RESISTORS + DAC_RESISTORS)}
    extracted, schematic = tmp_path / "extracted", tmp_path / "schematic"
    extracted.mkdir()
    schematic.mkdir()
    noise_run(extracted, names=numbered)
    noise_run(schematic)
    assert int1_noise(extracted) == int1_noise(schematic)


def test_noise_command_line(tmp_path, root):
    noise_run(tmp_path)
    done = subprocess.run([sys.executable, "-m", "suisigma.post", "int1_noise"], cwd=root, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == [
        "noise_chopped_uv", "noise_ota_folded_uv", "noise_resistors_uv", "noise_other_uv", "ota_density_nv", "ota_gm_us"]


def test_devices_by_connection(tmp_path):
    # an extraction names its devices by number, so the chains are told apart by their nets
    numbered = {device: f"x{index}" for index, device in enumerate(OTA_DEVICES + INPUT_RESISTORS + DAC_RESISTORS)}
    int1_netlist(tmp_path / "cells.spice", numbered)
    ota, inputs, dacs = int1_devices(tmp_path / "cells.spice")
    assert sorted(ota) == sorted(numbered[device] for device in OTA_DEVICES)
    assert sorted(inputs) == sorted(numbered[device] for device in INPUT_RESISTORS)
    assert sorted(dacs) == sorted(numbered[device] for device in DAC_RESISTORS)


def test_shorted_dummy_is_no_chain_member(tmp_path):
    int1_netlist(tmp_path / "cells.spice")
    text = (tmp_path / "cells.spice").read_text().replace("XCINTP", "XRDUMMY vss vss vss sky130_fd_pr__res_high_po W=0.35 L=99.54\nXCINTP")
    (tmp_path / "cells.spice").write_text(text)
    _, inputs, dacs = int1_devices(tmp_path / "cells.spice")
    assert "xrdummy" not in inputs + dacs


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt int1", ".subckt int9"), "no subcircuit int1"),
    (lambda text: text.replace("XRINP1 RINP_1 inp", "XRINP1 RDACP_1 inp"), "no separate input and dac"),
])
def test_netlist_without_chains(tmp_path, change, message):
    int1_netlist(tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text(change((tmp_path / "cells.spice").read_text()))
    with pytest.raises(PostError, match=message):
        int1_devices(tmp_path / "cells.spice")


@pytest.mark.parametrize("device", ["xminv3p", "xminv5n", "xrdacn4"])
def test_noise_missing_device(tmp_path, device):
    noise_run(tmp_path, drop=(device,))
    with pytest.raises(PostError, match=f"no noise term for {device}"):
        int1_noise(tmp_path)


def test_noise_terms_must_add_up(tmp_path):
    noise_run(tmp_path, scale=1.05)
    with pytest.raises(PostError, match="add up to"):
        int1_noise(tmp_path)


def test_noise_short_sweep(tmp_path):
    noise_run(tmp_path, frequency=SWEEP[SWEEP < 1e8])
    with pytest.raises(NoiseError, match="harmonics up to"):
        int1_noise(tmp_path)


def test_noise_sweeps_must_agree(tmp_path):
    noise_run(tmp_path, current_frequency=SWEEP * 1.01)
    with pytest.raises(PostError, match="sweep differs"):
        int1_noise(tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:60] + [lines[60].replace("e", "x", 1)] + lines[61:], "unreadable"),
    (lambda lines: lines[:60] + [" ".join(lines[60].split()[:-1])] + lines[61:], "unreadable"),
    (lambda lines: lines[:60] + [" ".join(lines[60].split()[:3] + ["nan"] + lines[60].split()[4:])] + lines[61:], "line 61: .* is nan"),
    (lambda lines: lines[:2], "holds 1 data lines"),
    (lambda lines: lines[1:], "name the columns"),
])
def test_noise_garbled_file(tmp_path, change, message):
    noise_run(tmp_path)
    lines = (tmp_path / "noise.txt").read_text().splitlines()
    (tmp_path / "noise.txt").write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(PostError, match=message):
        int1_noise(tmp_path)


@pytest.mark.parametrize("missing", ["noise.txt", "current.txt", "cells.spice"])
def test_noise_missing_file(tmp_path, missing):
    noise_run(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(PostError, match="cannot read"):
        int1_noise(tmp_path)
