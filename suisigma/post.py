import math
import os
import re
import sys
import warnings
from dataclasses import replace
from pathlib import Path

import numpy as np

from .bitstream import FS, levels, mean, write_bitstream
from .measure import worst_deviation
from .noise import band_power
from .spectrum import TONE, sndr

CLOCK_PERIOD = 1.0 / FS
CM_WINDOW = 0.080
RECOVERY_TOLERANCE = 0.02

# the kit's fixed-width resistors wrap the plain one as x0
DEVICE_TERM = re.compile(r"onoise\.m\.xdut\.(x\w+)\.m\w+|onoise_r\.xdut\.(x\w+)(?:\.x0)?\.(?:rbody|rhead)")


class PostError(ValueError):
    pass


def read_params(path, names):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PostError(f"{path}: cannot read: {error.strerror}") from None

    params = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            words = [words[0], words[2]]
        if not words:
            continue
        if len(words) != 2:
            raise PostError(f"{path}: line {number}: expected 'name value', found {line.strip()!r}")
        name, word = words[0].lower(), words[1]
        try:
            value = float(word)
        except ValueError:
            raise PostError(f"{path}: line {number}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise PostError(f"{path}: line {number}: {name} is {word}")
        if name in params:
            raise PostError(f"{path}: line {number}: {name} is given twice")
        params[name] = value

    missing = [name for name in names if name not in params]
    if missing:
        raise PostError(f"{path}: no value for {', '.join(missing)}")
    return params


def whole(params, name, minimum=0):
    value = params[name]
    if value != round(value) or value < minimum:
        raise PostError(f"params.txt: {name} must be a whole number of at least {minimum}, not {value:g}")
    return int(round(value))


def column_name(word):
    word = word.lower()
    voltage = re.fullmatch(r"v\(([^(),]*)\)", word)
    return voltage[1] if voltage else word


def read_wrdata(path, names, scale="time", matching=None):
    path = Path(path)
    try:
        with open(path) as stream:
            header = stream.readline().split()
    except OSError as error:
        raise PostError(f"{path}: cannot read: {error.strerror}") from None

    # wr_vecnames header
    if not header or header[0].lower() != scale or any(re.fullmatch(r"[-+.\d][-+.\deE]*", word) for word in header):
        raise PostError(f"{path}: the first line must name the columns, starting with {scale} (set wr_vecnames), not {' '.join(header[:6])!r}")
    keys = [column_name(word) for word in header]

    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        try:
            table = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as error:
            raise PostError(f"{path}: unreadable data: {error}") from None
    if table.shape[0] < 2:
        raise PostError(f"{path}: holds {table.shape[0]} data lines")
    if table.shape[1] != len(keys):
        raise PostError(f"{path}: {table.shape[1]} columns of data under {len(keys)} names")
    bad = ~np.isfinite(table)
    if bad.any():
        row, place = np.argwhere(bad)[0]
        raise PostError(f"{path}: line {row + 2}: {header[place]} is {table[row, place]}")

    # without wr_singlescale every vector has its own time column
    time = table[:, 0]
    for place, key in enumerate(keys):
        if key == scale and not np.array_equal(table[:, place], time):
            raise PostError(f"{path}: column {place + 1} is a {scale} column that differs from the first")
    if np.any(np.diff(time) < 0):
        raise PostError(f"{path}: {scale} runs backwards at line {int(np.flatnonzero(np.diff(time) < 0)[0]) + 3}; the file may hold more than one run")

    # a tuple of names gives the accepted spellings, the first one naming the column
    columns = {scale: time}
    for entry in names:
        spellings = entry if isinstance(entry, tuple) else (entry,)
        found = [place for place, key in enumerate(keys) if key in spellings]
        if not found:
            found = [place for place, key in enumerate(keys) if key.rsplit(".", 1)[-1] in spellings]
        if len(found) != 1:
            state = "no column" if not found else "more than one column"
            raise PostError(f"{path}: {state} named {' or '.join(spellings)} among {' '.join(header)}")
        columns[spellings[0]] = table[:, found[0]]

    # and every column whose name matches, under that name
    if matching is not None:
        columns.update({key: table[:, place] for place, key in enumerate(keys) if matching.fullmatch(key)})
    return columns


def read_times(t_first, first, count):
    # the bit decided at rising edge k changes after the falling edge, so it is read at edge k + 1
    return t_first + (np.arange(first, first + count) + 1) * CLOCK_PERIOD


def sample(columns, times, path):
    time = columns["time"]
    if times[0] < time[0] or times[-1] > time[-1] + 1e-3 * CLOCK_PERIOD:
        raise PostError(f"{path}: the record runs from {time[0]:.6g} to {time[-1]:.6g} s, but the bits are read from {times[0]:.6g} to {times[-1]:.6g} s")
    return {name: np.interp(times, time, values) for name, values in columns.items() if name != "time"}


def sample_bits(columns, t_first, first, count, path):
    times = read_times(t_first, first, count)
    values = sample(columns, times, path)
    difference = values["bitp"] - values["bitn"]

    # a read during an edge means the sampling instants do not match the deck's clock
    swing = float(np.max(np.abs(difference)))
    undecided = np.abs(difference) < 0.5 * swing if swing > 0 else np.ones(count, bool)
    if undecided.any():
        place = int(np.flatnonzero(undecided)[0])
        raise PostError(f"{path}: bit {first + place} read at {times[place]:.6g} s is undecided: v(bitp) - v(bitn) is {difference[place]:.3g} V against a swing of {swing:.3g} V")
    return (difference > 0).astype(np.uint8)


def modulator(folder):
    averages = ("cm1_pos", "cm1_neg", "cm2_pos", "cm2_neg", "idd_pos", "idd_neg")
    params = read_params(folder / "params.txt", ("t_first", "settle", "count", "vhalf", *averages))
    settle, count = whole(params, "settle"), whole(params, "count", 1)

    means = {}
    for side in ("pos", "neg"):
        path = folder / f"{side}.txt"
        bits = sample_bits(read_wrdata(path, ("bitp", "bitn")), params["t_first"], settle, count, path)
        write_bitstream(folder / f"bitstream_{side}.txt", bits)
        means[side] = mean(bits)

    figures = {
        "mean_pos": f"{means['pos']:.6f}",
        "mean_neg": f"{means['neg']:.6f}",
        "mean_err_pos": f"{abs(means['pos'] - 0.3):.6f}",
        "mean_err_neg": f"{abs(means['neg'] + 0.3):.6f}",
    }

    # common mode and supply current, averaged by the deck over each counted window
    for name in ("cm1", "cm2"):
        deviation = worst_deviation([params[f"{name}_pos"], params[f"{name}_neg"]], params["vhalf"])
        figures[f"{name}_dev_mv"] = f"{1e3 * deviation:.2f}"
    figures["idd_ma"] = f"{1e3 * (params['idd_pos'] + params['idd_neg']) / 2:.4f}"
    return figures, []


def modulator_tone(folder):
    params = read_params(folder / "params.txt", ("t_first", "settle", "count", "tone_bin"))
    settle, count, tone_bin = whole(params, "settle"), whole(params, "count", 1), whole(params, "tone_bin", 1)
    if settle < TONE.settle:
        raise PostError(f"params.txt: settle of {settle} clocks is shorter than the tone analysis' {TONE.settle}")

    path = folder / "tone.txt"
    bits = sample_bits(read_wrdata(path, ("bitp", "bitn")), params["t_first"], settle, count, path)
    write_bitstream(folder / "bitstream.txt", bits)

    # the sampled record already starts after settling
    result = sndr(levels(bits), replace(TONE, settle=0), tone_bin)
    return {"sndr_db": f"{result.sndr_db:.2f}", "mean": f"{mean(bits):.6f}", "bins_in_band": str(result.band_bin)}, []


def startup(folder):
    params = read_params(folder / "params.txt", ("t_first", "ramp_end", "clocks", "vdd"))
    clocks, ramp_end, supply = whole(params, "clocks", 1), params["ramp_end"], params["vdd"]
    path = folder / "startup.txt"
    columns = read_wrdata(path, ("bitp", "bitn", "cm1", "cm2", ("vdd", "vdd_node")))
    time = columns["time"]

    if time[-1] < ramp_end + (clocks - 1e-3) * CLOCK_PERIOD:
        raise PostError(f"{path}: the record ends at {time[-1]:.6g} s, short of {clocks} clocks after the ramp ends at {ramp_end:.6g} s")
    if abs(columns["vdd"][-1] - supply) > 0.05 * supply:
        raise PostError(f"{path}: the supply node ends at {columns['vdd'][-1]:.4g} V, not near the {supply:.4g} V of params.txt")

    # common mode settled for the rest of the record
    after = time >= ramp_end
    notes = []
    settled_at = None
    deviation = np.maximum(np.abs(columns["cm1"] - columns["vdd"] / 2), np.abs(columns["cm2"] - columns["vdd"] / 2))
    outside = np.flatnonzero(after & (deviation > CM_WINDOW))
    if outside.size == 0:
        settled_at = ramp_end
    elif outside[-1] < time.size - 1:
        settled_at = time[outside[-1] + 1]
    else:
        for name in ("cm1", "cm2"):
            distance = abs(columns[name][-1] - columns["vdd"][-1] / 2)
            if distance > CM_WINDOW:
                notes.append(f"{name} ends {1e3 * distance:.0f} mV from VDD/2, outside the 80 mV window")

    # both bit values since the ramp
    # a level near mid-supply counts as neither, because a dead latch can sit there
    # every rising edge of the record is read, not only the counted clocks
    reads = int((time[-1] - params["t_first"]) / CLOCK_PERIOD + 1e-3)
    if reads < 1:
        raise PostError(f"{path}: no rising edge after t_first {params['t_first']:.6g} s falls within the record")
    times = read_times(params["t_first"], 0, reads)
    values = sample(columns, times, path)
    difference = values["bitp"] - values["bitn"]
    since = times >= ramp_end
    high = np.flatnonzero(since & (difference > 0.5 * values["vdd"]))
    low = np.flatnonzero(since & (difference < -0.5 * values["vdd"]))
    toggled_at = None
    if high.size and low.size:
        toggled_at = times[max(high[0], low[0])]
    else:
        missing = "1" if not high.size else "0"
        notes.append(f"the bitstream holds no {missing} in the {int(since.sum())} bits read after the ramp")

    if settled_at is None or toggled_at is None:
        count = clocks + 1
    else:
        count = max(0, math.ceil((max(settled_at, toggled_at) - ramp_end) / CLOCK_PERIOD - 1e-6))
    return {"clocks": str(count)}, notes


def subckt_devices(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PostError(f"{path}: cannot read: {error.strerror}") from None

    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside = [], False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return devices
        elif inside and words and words[0].startswith("x"):
            models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if models:
                devices.append((words[0], words[1:models[0]], words[models[0]]))
    raise PostError(f"{path}: no subcircuit {cell}")


def int1_devices(path):
    """The OTA's transistors and the two resistor chains, whatever the netlist names them."""
    devices = subckt_devices(path, "int1")
    ota = tuple(name for name, _, model in devices if "fet_" in model)
    resistors = {name: nodes[:2] for name, nodes, model in devices if "__res_" in model and nodes[0] != nodes[1]}
    chains = {}
    for chain, starts in (("input", ("inp", "inn")), ("dac", ("dacp", "dacn"))):
        nets, members = set(starts), set()
        while True:
            found = {name for name, ends in resistors.items() if name not in members and nets & set(ends)}
            if not found:
                break
            members |= found
            nets |= {net for name in found for net in resistors[name]} - {"sump", "sumn"}
        chains[chain] = tuple(sorted(members))
    if not ota or not chains["input"] or not chains["dac"] or set(chains["input"]) & set(chains["dac"]):
        raise PostError(f"{path}: int1 holds no OTA transistors or no separate input and dac resistor chains")
    return ota, chains["input"], chains["dac"]


def int1_ota_groups(path):
    """The OTA's transistors by role: INV1/2 have their gates on the summing nodes, the loads on the outputs."""
    groups = {"input_nmos": [], "input_pmos": [], "load_nmos": [], "load_pmos": []}
    for name, nodes, model in subckt_devices(path, "int1"):
        if "fet_" in model:
            role = "input" if nodes[1] in ("sump", "sumn") else "load"
            groups[f"{role}_{'nmos' if 'nfet_' in model else 'pmos'}"].append(name)
    empty = [group for group, names in groups.items() if not names]
    if empty:
        raise PostError(f"{path}: int1 holds no {', '.join(empty)} transistors (input gates on sump and sumn)")
    return groups


def int1_noise(folder):
    path = folder / "noise.txt"
    columns = read_wrdata(path, ("onoise_spectrum", "inoise_spectrum"), scale="frequency", matching=DEVICE_TERM)
    ota_devices, input_resistors, dac_resistors = int1_devices(folder / "cells.spice")
    terms = {}
    for name in columns:
        match = DEVICE_TERM.fullmatch(name)
        if match:
            terms.setdefault(match[1] or match[2], []).append(name)
    missing = [device for device in ota_devices + input_resistors + dac_resistors if device not in terms]
    if missing:
        raise PostError(f"{path}: no noise term for {', '.join(missing)}; the noise run must list each device's share")

    frequency = columns["frequency"]

    def power(devices):
        return sum(columns[name] ** 2 for device in devices for name in terms[device])

    # the listed shares must make up the whole output noise
    share = power(terms) / columns["onoise_spectrum"] ** 2
    worst = int(np.argmax(np.abs(share - 1)))
    if not abs(share[worst] - 1) < 0.01:
        raise PostError(f"{path}: the device terms add up to {100 * share[worst]:.4g} % of onoise_spectrum at {frequency[worst]:.6g} Hz")

    # every share is referred to the input by the signal gain
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = columns["onoise_spectrum"] / columns["inoise_spectrum"]
    if not (np.isfinite(gain).all() and np.all(gain > 0)):
        raise PostError(f"{path}: onoise_spectrum over inoise_spectrum gives no usable gain")

    def in_band(devices):
        return band_power(frequency, power(devices) / gain**2) if devices else 0.0

    others = [device for device in terms if device not in ota_devices + input_resistors + dac_resistors]
    figures = {
        "noise_ota_uv": f"{1e6 * math.sqrt(in_band(ota_devices)):.3f}",
        "noise_resistors_uv": f"{1e6 * math.sqrt(in_band(input_resistors + dac_resistors)):.3f}",
        "noise_other_uv": f"{1e6 * math.sqrt(in_band(others)):.4f}",
    }
    for group, devices in int1_ota_groups(folder / "cells.spice").items():
        figures[f"noise_{group}_uv"] = f"{1e6 * math.sqrt(in_band(devices)):.3f}"
    return figures, []


def overload(folder):
    params = read_params(folder / "params.txt", ("t_first", "step", "window", "search", "level"))
    step, window, search = whole(params, "step", 1), whole(params, "window", 1), whole(params, "search")
    path = folder / "overload.txt"
    bits = sample_bits(read_wrdata(path, ("bitp", "bitn")), params["t_first"], 0, step + search + window, path)
    write_bitstream(folder / "bitstream.txt", bits)

    # bit step is the first decision after the input step
    # the small margin keeps a mean of exactly 0.32 inside, as the dc_mean rows do
    for start in range(search + 1):
        window_mean = mean(bits[step + start:step + start + window])
        if abs(window_mean - params["level"]) <= RECOVERY_TOLERANCE + 1e-9:
            return {"recovery_clocks": str(start), "overload_mean": f"{mean(bits[:step]):.6f}"}, []

    note = (f"no {window}-bit mean starting up to {search} clocks after the step came within {RECOVERY_TOLERANCE} FS of "
            f"{params['level']:g}; the last was {window_mean:.4f}")
    return {"recovery_clocks": str(search + 1), "overload_mean": f"{mean(bits[:step]):.6f}"}, [note]


def report(figures, notes):
    """Notes to stderr, and each figure as signoff reads it."""
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")


BENCHES = {"modulator": modulator, "modulator_tone": modulator_tone, "startup": startup, "int1_noise": int1_noise, "overload": overload}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m suisigma.post {'|'.join(BENCHES)}, with SIGNOFF_DIR set to the run's folder", file=sys.stderr)
        return 2
    bench = argv[0]

    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder or not Path(folder).is_dir():
            raise PostError(f"SIGNOFF_DIR must name the run's folder, not {folder!r}")
        figures, notes = BENCHES[bench](Path(folder))
    except ValueError as error:
        print(f"suisigma.post {bench}: {error}", file=sys.stderr)
        return 1

    report(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
