import math
import subprocess
import sys

import numpy as np
import pytest

from suisigma.noise import NoiseError, band_power
from suisigma.post import PostError, int1_devices, int1_noise, int1_ota_groups

# dec 20 from 20 Hz towards 25 kHz, as ngspice steps it: the last point is 22.4 kHz
SWEEP = 20 * 10 ** (np.arange(62) / 20)
BAND_WIDTH = 22e3 - 20


def test_sweep_covers_the_band():
    assert SWEEP[-1] == pytest.approx(22.44e3, rel=1e-3)


def test_band_power():
    assert band_power(SWEEP, np.full_like(SWEEP, 2e-16)) == pytest.approx(2e-16 * BAND_WIDTH, rel=1e-12)
    assert band_power(SWEEP, 1e-12 / SWEEP) == pytest.approx(1e-12 * math.log(22e3 / 20), rel=1e-9)
    assert band_power(SWEEP, 1e-8 / SWEEP**2) == pytest.approx(1e-8 * (1 / 20 - 1 / 22e3), rel=1e-9)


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
])
def test_refused_spectra(frequency, psd, message):
    with pytest.raises(NoiseError, match=message):
        band_power(frequency, psd)


@pytest.mark.parametrize("kept", [SWEEP > 100, SWEEP < 20e3])
def test_band_must_be_covered(kept):
    with pytest.raises(NoiseError, match="is read from 20"):
        band_power(SWEEP[kept], WHITE[kept])


# int1_noise bench

BOLTZMANN = 4 * 1.380649e-23 * 300
OTA_FLICKER = 1e-12
INPUT_PSD = BOLTZMANN * 400e3
OTHER_PSD = 1e-20
GENERATORS = (".1overf", ".id", ".rg")


def gain(frequency):
    # a leaky integrator: 40 dB at dc, R1 C1 of 0.88 us
    return 1 / np.abs(0.02 + 2j * np.pi * frequency * 0.88e-6)


OTA_DEVICES = tuple(f"xminv{stage}{kind}" for stage in range(1, 7) for kind in "np")
INPUT_RESISTORS = tuple(f"xrin{side}{part}" for side in "pn" for part in range(1, 5))
DAC_RESISTORS = tuple(f"xrdac{side}{part}" for side in "pn" for part in range(1, 5))


GATES = {1: "sump", 2: "sumn", 3: "otap", 4: "otan", 5: "otap", 6: "otan"}


def chain(prefix, start, end, body="vss"):
    nodes = [start] + [f"{prefix}_{part}" for part in range(1, 4)] + [end]
    return [f"X{prefix}{part + 1} {nodes[part + 1]} {nodes[part]} {body} sky130_fd_pr__res_high_po W=0.35 L=99.54"
            for part in range(4)]


def int1_netlist(path, names=None):
    lines = [".subckt int1 inp inn dacp dacn outp outn otap otan vdd vss"]
    for device in OTA_DEVICES:
        model = "nfet_01v8_lvt" if device.endswith("n") else "pfet_01v8_lvt"
        gate = GATES[int(device[5])]
        lines.append(f"{device.upper()} otap {gate} vss vss sky130_fd_pr__{model}\n+ L=1 W=2")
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


def noise_run(folder, frequency=SWEEP, drop=(), scale=1.0, names=None):
    voltage = gain(frequency)
    int1_netlist(folder / "cells.spice", names)
    names = names or {}

    # input-referred flicker of OTA_FLICKER / f over the OTA's twelve transistors
    terms = {}
    for device in OTA_DEVICES:
        model = "nfet_01v8_lvt" if device.endswith("n") else "pfet_01v8_lvt"
        terms[f"onoise.m.xdut.{names.get(device, device)}.msky130_fd_pr__{model}"] = np.sqrt(OTA_FLICKER / len(OTA_DEVICES) / frequency) * voltage
    for device in INPUT_RESISTORS + DAC_RESISTORS:
        # an extracted resistor is the kit's fixed-width cell, which holds the plain one as x0
        inner = f"{names[device]}.x0" if device in names else device
        for part in ("rbody", "rhead"):
            terms[f"onoise_r.xdut.{inner}.{part}"] = np.sqrt(INPUT_PSD / 16) * voltage
    terms["onoise.m.xdut.xmspare.msky130_fd_pr__nfet_01v8"] = np.sqrt(OTHER_PSD) * voltage
    output = np.sqrt(sum(values**2 for values in terms.values()))

    # each generator's share is listed too, and must not be counted again
    for name in [name for name in terms if name.startswith("onoise.m.")]:
        for generator in GENERATORS:
            terms[name + generator] = terms[name] / math.sqrt(len(GENERATORS))
    terms = {name: values for name, values in terms.items() if not any(f".{device}." in name for device in drop)}

    names = ["frequency", "frequency", "inoise_spectrum", *terms, "onoise_spectrum"]
    write_columns(folder / "noise.txt", names, [frequency, frequency, output / voltage, *terms.values(), scale * output])


def test_noise_known_answer(tmp_path):
    noise_run(tmp_path)
    figures, notes = int1_noise(tmp_path)

    ota = OTA_FLICKER * math.log(22e3 / 20)
    resistors = 2 * INPUT_PSD * BAND_WIDTH
    other = OTHER_PSD * BAND_WIDTH
    assert float(figures["noise_ota_uv"]) == pytest.approx(1e6 * math.sqrt(ota), abs=1e-3)
    assert float(figures["noise_resistors_uv"]) == pytest.approx(1e6 * math.sqrt(resistors), abs=1e-3)
    assert float(figures["noise_other_uv"]) == pytest.approx(1e6 * math.sqrt(other), abs=1e-4)
    # two input transistors of each type and four loads, each a twelfth of the OTA's flicker
    for group, count in (("input_nmos", 2), ("input_pmos", 2), ("load_nmos", 4), ("load_pmos", 4)):
        assert float(figures[f"noise_{group}_uv"]) == pytest.approx(1e6 * math.sqrt(ota * count / 12), abs=1e-3), group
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
        "noise_ota_uv", "noise_resistors_uv", "noise_other_uv",
        "noise_input_nmos_uv", "noise_input_pmos_uv", "noise_load_nmos_uv", "noise_load_pmos_uv"]


def test_devices_by_connection(tmp_path):
    # an extraction names its devices by number, so the chains are told apart by their nets
    numbered = {device: f"x{index}" for index, device in enumerate(OTA_DEVICES + INPUT_RESISTORS + DAC_RESISTORS)}
    int1_netlist(tmp_path / "cells.spice", numbered)
    ota, inputs, dacs = int1_devices(tmp_path / "cells.spice")
    assert sorted(ota) == sorted(numbered[device] for device in OTA_DEVICES)
    assert sorted(inputs) == sorted(numbered[device] for device in INPUT_RESISTORS)
    assert sorted(dacs) == sorted(numbered[device] for device in DAC_RESISTORS)


def test_ota_groups_by_gate(tmp_path):
    int1_netlist(tmp_path / "cells.spice")
    groups = int1_ota_groups(tmp_path / "cells.spice")
    assert groups == {"input_nmos": ["xminv1n", "xminv2n"], "input_pmos": ["xminv1p", "xminv2p"],
                      "load_nmos": ["xminv3n", "xminv4n", "xminv5n", "xminv6n"],
                      "load_pmos": ["xminv3p", "xminv4p", "xminv5p", "xminv6p"]}


def test_ota_without_input_gates_is_refused(tmp_path):
    int1_netlist(tmp_path / "cells.spice")
    path = tmp_path / "cells.spice"
    path.write_text(path.read_text().replace(" sump ", " nsump ").replace(" sumn ", " nsumn "))
    with pytest.raises(PostError, match="no input_nmos, input_pmos"):
        int1_ota_groups(path)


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
    noise_run(tmp_path, frequency=SWEEP[SWEEP < 20e3])
    with pytest.raises(NoiseError, match="is read from"):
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


@pytest.mark.parametrize("missing", ["noise.txt", "cells.spice"])
def test_noise_missing_file(tmp_path, missing):
    noise_run(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(PostError, match="cannot read"):
        int1_noise(tmp_path)
