import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .runs import NGSPICE_ERROR

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "suisigma.limits.toml"
TABLE = ROOT / "doc" / "trip_drift.csv"
WORK = ROOT / "build" / "drift"
MADE_BY = "# made by make drift (python3 -m suisigma.drift); operating points, schematic devices"

FLAVOURS = (("nfet_01v8_lvt", "pfet_01v8_lvt"), ("nfet_01v8", "pfet_01v8_lvt"))
NMOS_LENGTHS = (0.5, 1, 2, 3, 4, 5, 6, 8)
PMOS_LENGTHS = (0.5, 0.75, 1, 1.5, 2, 3)
NMOS_ASPECT = 5

# the search pass sweeps ratio = k Lp / Ln, k from 0.71 to 8
SEARCH = tuple(2 ** (step / 2) for step in range(-1, 7))

# the table's ratios besides the two centred ones, as shares of the five-corner one
AROUND = (0.8, 0.9, 1.1, 1.25)

# the kit's widest device bin is 100 um, so a wider pmos is split into equal devices
WIDEST = 100.0
DIFFUSION = 0.29

TRIP = re.compile(r"v\(t(\d+)\) = (\S+)")
CENTRED_ENDS = ("ss_cold", "ff_hot")


class DriftError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Inverter:
    nmos: str
    pmos: str
    ln: float
    lp: float
    ratio: float

    @property
    def pair(self):
        return (self.nmos, self.pmos, self.ln, self.lp)


def read_corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DriftError(f"{path}: cannot read the corners: {error}") from None
    corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in data.get("corner", [])]
    names = [corner.name for corner in corners]
    if len(corners) != 5 or not set(CENTRED_ENDS) <= set(names):
        raise DriftError(f"{path}: expected five corners with {' and '.join(CENTRED_ENDS)}, found {', '.join(names) or 'none'}")
    return corners


def device(name, model, drain, gate, source, body, width, length):
    pieces = math.ceil(width / WIDEST - 1e-9)
    piece = round(width / pieces, 3)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} L={length:g} W={piece:g} nf=1 "
            f"ad={piece * DIFFUSION:.6g} as={piece * DIFFUSION:.6g} pd={2 * (piece + DIFFUSION):.6g} ps={2 * (piece + DIFFUSION):.6g} "
            f"nrd={DIFFUSION / piece:.6g} nrs={DIFFUSION / piece:.6g} sa=0 sb=0 sd=0 mult=1 m={pieces}")


def deck(inverters, corner, models, title):
    lines = [f"suisigma drift: {title}, self-biased inverters at {corner.name}",
             f".lib {models} {corner.process}",
             f".temp {corner.temp:g}",
             f"vsup vdd 0 {corner.vdd:g}"]
    for index, inverter in enumerate(inverters, start=1):
        wn = NMOS_ASPECT * inverter.ln
        node = f"t{index}"
        lines.append(device(f"xn{index}", inverter.nmos, node, node, "0", "0", wn, inverter.ln))
        lines.append(device(f"xp{index}", inverter.pmos, node, node, "vdd", "vdd", round(inverter.ratio * wn, 3), inverter.lp))
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print v(t{index})" for index in range(1, len(inverters) + 1)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_trips(text, count):
    """Trip points in volts, in the order of the deck's inverters."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("v("):
            continue
        match = TRIP.fullmatch(line.strip())
        if not match:
            raise DriftError(f"line {number}: cannot read {line.strip()!r}")
        index = int(match[1])
        try:
            value = float(match[2])
        except ValueError:
            raise DriftError(f"line {number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value) or not 1 <= index <= count:
            raise DriftError(f"line {number}: {line.strip()!r} names no inverter of the deck or holds no value")
        if index in values:
            raise DriftError(f"line {number}: t{index} is given twice")
        values[index] = value

    missing = [index for index in range(1, count + 1) if index not in values]
    if missing:
        raise DriftError(f"no trip point for {len(missing)} of {count} inverters, the first t{missing[0]}")
    return [values[index] for index in range(1, count + 1)]


def simulate(inverters, corner, models, title, folder):
    path = Path(folder) / f"{title}_{corner.name}.sp"
    path.write_text(deck(inverters, corner, models, title))
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise DriftError(f"{log}: ngspice failed (exit {result.returncode})")
    if error := NGSPICE_ERROR.search(text):
        raise DriftError(f"{log}: ngspice failed: {error[0].strip()}")
    try:
        trips = read_trips(text, len(inverters))
    except DriftError as error:
        raise DriftError(f"{log}: {error}") from None
    return [1e3 * (trip - corner.vdd / 2) for trip in trips]


def run_pass(inverters, corners, models, title, folder, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner.name: pool.submit(simulate, inverters, corner, models, title, folder) for corner in corners}
        results = {name: future.result() for name, future in futures.items()}
    return [{name: results[name][index] for name in results} for index in range(len(inverters))]


def crossing(ratios, values):
    """The ratio at which values, rising with the ratio, cross zero, interpolated in log ratio."""
    points = sorted(zip(ratios, values))
    for (low, below), (high, above) in zip(points, points[1:]):
        if below <= 0 <= above:
            share = 0.0 if above == below else -below / (above - below)
            return math.exp(math.log(low) + share * math.log(high / low))
    raise DriftError(f"the trip point does not cross VDD/2 between ratios {points[0][0]:.3g} and {points[-1][0]:.3g}")


def drift(deviations):
    """Half the spread between ss_cold and ff_hot, and the largest deviation from the mean, in mV."""
    mean = sum(deviations.values()) / len(deviations)
    half = abs(deviations["ff_hot"] - deviations["ss_cold"]) / 2
    return half, max(abs(value - mean) for value in deviations.values())


def centred_ratios(inverters, deviations):
    """For each flavour and length pair, the ratios that centre the five-corner mean and ss_cold against ff_hot."""
    found = {}
    for pair in dict.fromkeys(inverter.pair for inverter in inverters):
        rows = [(inverter.ratio, values) for inverter, values in zip(inverters, deviations) if inverter.pair == pair]
        ratios = [ratio for ratio, _ in rows]
        try:
            mean = crossing(ratios, [sum(values.values()) / len(values) for _, values in rows])
            ends = crossing(ratios, [values["ss_cold"] + values["ff_hot"] for _, values in rows])
        except DriftError as error:
            raise DriftError(f"{pair[0]} with {pair[1]}, Ln {pair[2]:g}, Lp {pair[3]:g}: {error}") from None
        found[pair] = (mean, ends)
    return found


def rounded(value):
    return float(f"{value:.3g}")


def table_inverters(centres):
    inverters, marks = [], {}
    for (nmos, pmos, ln, lp), (mean, ends) in centres.items():
        ratios = sorted({rounded(mean * share) for share in AROUND} | {rounded(mean), rounded(ends)})
        for ratio in ratios:
            inverter = Inverter(nmos, pmos, ln, lp, ratio)
            inverters.append(inverter)
            mark = []
            if ratio == rounded(mean):
                mark.append("mean")
            if ratio == rounded(ends):
                mark.append("+".join(CENTRED_ENDS))
            marks[inverter] = " ".join(mark)
    return inverters, marks


def write_table(path, inverters, deviations, marks, corners):
    names = [corner.name for corner in corners]
    with open(path, "w", newline="") as stream:
        stream.write(MADE_BY + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["nmos", "pmos", "ln_um", "lp_um", "ratio"] + [f"{name}_mv" for name in names]
                        + ["half_spread_mv", "largest_from_mean_mv", "centres"])
        for inverter, values in zip(inverters, deviations):
            half, largest = drift(values)
            writer.writerow([inverter.nmos, inverter.pmos, f"{inverter.ln:g}", f"{inverter.lp:g}", f"{inverter.ratio:g}"]
                            + [f"{values[name]:.1f}" for name in names] + [f"{half:.1f}", f"{largest:.1f}", marks[inverter]])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m suisigma.drift",
                                     description="Trip-point drift of self-biased inverters over the five corners.")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)

    try:
        pdk = os.environ.get("PDK_ROOT")
        models = Path(pdk or ".") / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
        if not pdk or not models.is_file():
            raise DriftError(f"no kit models at {models}; set PDK_ROOT")
        corners = read_corners()
        folder = Path(args.work)
        folder.mkdir(parents=True, exist_ok=True)

        # coarse ratios, then a few around the centred ones
        search = [Inverter(nmos, pmos, ln, lp, rounded(k * lp / ln))
                  for nmos, pmos in FLAVOURS for ln in NMOS_LENGTHS for lp in PMOS_LENGTHS for k in SEARCH]
        centres = centred_ratios(search, run_pass(search, corners, models, "search", folder, args.jobs))
        inverters, marks = table_inverters(centres)
        deviations = run_pass(inverters, corners, models, "table", folder, args.jobs)
    except DriftError as error:
        print(f"suisigma.drift: {error}", file=sys.stderr)
        return 1

    write_table(args.table, inverters, deviations, marks, corners)
    for inverter, values in zip(inverters, deviations):
        if "+" in marks[inverter]:
            half, largest = drift(values)
            print(f"{inverter.nmos} with {inverter.pmos}, Ln {inverter.ln:g} um, Lp {inverter.lp:g} um: ratio {inverter.ratio:g}, "
                  f"ss_cold {values['ss_cold']:+.1f} mV, ff_hot {values['ff_hot']:+.1f} mV, largest from the mean {largest:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
