import cmath
import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from .bitstream import FS, levels, mean, read_bitstream
from .post import PostError, modulator, read_params, read_wrdata, report
from .spectrum import MODEL, sndr

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SOURCES = [ROOT / "model" / "suisigma_model.sv", ROOT / "model" / "model_run.sv"]

# frequencies of the integrator runs: the dc gain, then the band up to the clock
FREQUENCIES = (1.0, 22e3, 100e3, 500e3, 2e6, 5.632e6, 11.264e6)

# The capacitor's current is fitted only up to here, because above it the
# resistors' own capacitance to the substrate shows (c reads 3 % low at 2 MHz).
CURRENT_FIT_TOP = 500e3

# largest share by which the fitted OTA may miss its measured gain at any frequency
GAIN_TOLERANCE = 0.10

# outputs and summing nodes of the integrator runs
RESPONSES = ("x1u", "s1u", "x1a", "s1a", "x2b", "s2b", "x2c", "s2c", "x2f", "s2f")

# Each OTA's static transfer, the summing-node voltage that holds its output
# at x, is fitted as x/a0 plus a polynomial in these powers of x, up to
# SWING_FIT or 95 % of the swing that the OTA reaches, whichever is less.
HOLD_POWERS = (2, 3, 4, 5, 6, 7)
SWING_FIT = 0.45
SWING_SHARE = 0.95
# largest miss of the fitted static transfer, in volts at the summing node
HOLD_TOLERANCE = 20e-6
# swing at which the bench reports each OTA's static gain
SWING_REPORTED = 0.3
# The ac runs close each integrator at dc through an inductor, which lifts its
# summing nodes to the OTA's output common mode, so their a0 is not quite that
# of the running loop, whose summing nodes sit at vcmi as in the sweep. The
# sweep's gain at zero swing is taken, and may differ from a0 by this share.
SLOPE_TOLERANCE = 0.25

# comparator runs: 100 mV down to 1 mV, each of either sign
AMPLITUDES = (0.1, 0.01, 3e-3, 1e-3)

# coherent tone nearest 1 kHz over the 2^16-clock record
TONE_BIN = 6
TONE_HZ = TONE_BIN * FS / MODEL.length
TONE_AMPLITUDE = 0.5
DC_LEVEL = 0.3
DC_SETTLE = 50
DC_COUNT = 400


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Integrator:
    g: float
    gd: float
    a0: float
    wp: float
    wz: float = math.inf
    cp: float = 0.0
    vos: float = 0.0
    gf: float = 0.0
    hold: tuple = (0.0,) * len(HOLD_POWERS)
    x_fit: float = SWING_FIT

    @property
    def gain_db(self):
        return 20.0 * math.log10(self.a0)

    @property
    def gbw_hz(self):
        return self.a0 * self.wp / (2.0 * math.pi)

    @property
    def co(self):
        """The OTA output node's own capacitance as a share of C, from wp = wz / (a0 (1 + co))."""
        return self.wz / (self.a0 * self.wp) - 1.0

    def gain(self, frequency):
        """The OTA's gain -x/vsum."""
        s = 2j * math.pi * frequency
        return self.a0 * (1.0 - s / self.wz) / (1.0 + s / self.wp)

    def hold_voltage(self, x):
        """The summing-node voltage, sign reversed, that holds the output at x, as the model has it."""
        bound = min(max(x, -self.x_fit), self.x_fit)
        value = bound / self.a0 + sum(c * bound**k for c, k in zip(self.hold, HOLD_POWERS))
        slope = 1.0 / self.a0 + sum(k * c * bound**(k - 1) for c, k in zip(self.hold, HOLD_POWERS))
        return value + slope * (x - bound)

    def static_gain(self, x):
        """x over the summing-node voltage that holds it."""
        return x / self.hold_voltage(x)


@dataclass(frozen=True)
class Parameters:
    int1: Integrator
    int2: Integrator
    vd1_high: float
    vd1_low: float
    vd2_high: float
    vd2_low: float
    td0: float
    tau: float
    t_retime: float
    noise_rms: float

    def defines(self, noise=True):
        values = {
            "G1": self.int1.g, "GD1": self.int1.gd, "A1": self.int1.a0, "WP1": self.int1.wp, "WZ1": self.int1.wz,
            "CP1": self.int1.cp, "VOS1": self.int1.vos, "X1_FIT": self.int1.x_fit,
            "G2": self.int2.g, "GD2": self.int2.gd, "A2": self.int2.a0, "WP2": self.int2.wp, "WZ2": self.int2.wz,
            "CP2": self.int2.cp, "VOS2": self.int2.vos, "GF2": self.int2.gf, "X2_FIT": self.int2.x_fit,
            "VD1_HIGH": self.vd1_high, "VD1_LOW": self.vd1_low, "VD2_HIGH": self.vd2_high, "VD2_LOW": self.vd2_low,
            "TD0": self.td0, "TAU": self.tau, "T_RETIME": self.t_retime,
            "NOISE_RMS": self.noise_rms if noise else 0.0,
        }
        for stage, integrator in ((1, self.int1), (2, self.int2)):
            values |= {f"H{stage}_{power}": c for c, power in zip(integrator.hold, HOLD_POWERS)}
        # an absent zero goes to the model as a very high one
        values = {name: min(value, 1e15) for name, value in values.items()}
        return {name: f"{value:.9e}" for name, value in values.items()}


@dataclass(frozen=True)
class Drive:
    """One ac run of an integrator: its input, dac port, summing node and output, differential."""
    frequency: float
    input: complex
    dac: complex
    vsum: complex
    output: complex
    forward: complex = 0j


def load_parameters(path):
    """Parameters as the model bench wrote them to parameters.json."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        stages = {name: Integrator(**(data[name] | {"hold": tuple(data[name]["hold"])})) for name in ("int1", "int2")}
        return Parameters(**(data | stages))
    except (OSError, ValueError, TypeError, KeyError) as error:
        raise ModelError(f"{path}: cannot read the model's parameters: {error}") from None


def integrator_drive(parameters, frequency, input=0.0, dac=0.0, forward=0.0):
    """The nodes of the model's integrator under a given drive, for the extraction's tests."""
    s = 2j * math.pi * frequency
    p = parameters
    gain = p.gain(frequency)
    # s (vsum - x) + s cp vsum = g (u - vsum) + gd (d - vsum) + gf (f - vsum), with x = -gain vsum
    vsum = (p.g * input + p.gd * dac + p.gf * forward) / (s * (1.0 + gain + p.cp) + p.g + p.gd + p.gf)
    return Drive(frequency, complex(input), complex(dac), vsum, -gain * vsum, complex(forward))


def extract_integrator(runs, vsum_dc=0.0):
    """g, gd, gf, cp, a0, wp and wz of an integrator from its ac runs.

    The capacitor's current gives g, gd, gf (where a run drives the forward
    input) and the summing node's own capacitance cp (as a share of C) by
    least squares over the runs above the lowest frequency and up to
    CURRENT_FIT_TOP. The OTA's gain A = -x/vsum at
    the lowest frequency gives a0, and its gain at every other frequency gives
    the pole wp and the zero wz of A = a0 (1 - s/wz)/(1 + s/wp). The zero lies
    in the right half-plane, because C carries the summing node's swing
    straight onto the output. Every run must then agree with the fitted OTA.
    """
    runs = list(runs)
    if len(runs) < 3:
        raise ModelError(f"an integrator needs at least three ac runs, not {len(runs)}")
    for run in runs:
        values = (run.input, run.dac, run.forward, run.vsum, run.output)
        if not all(cmath.isfinite(complex(value)) for value in values) or run.vsum == 0 or run.frequency <= 0:
            raise ModelError(f"an integrator's ac run at {run.frequency:g} Hz is not usable: {values}")

    low = min(run.frequency for run in runs)
    band = [run for run in runs if low < run.frequency <= CURRENT_FIT_TOP]
    if not band:
        raise ModelError(f"an integrator needs an ac run above its lowest frequency and up to {CURRENT_FIT_TOP:g} Hz")
    forward = any(run.forward != 0 for run in band)

    # capacitor current: s (vsum - x) = g (u - vsum) + gd (d - vsum) + gf (f - vsum) - s cp vsum
    rows, right = [], []
    for run in band:
        s = 2j * math.pi * run.frequency
        coefficients = [run.input - run.vsum, run.dac - run.vsum] + ([run.forward - run.vsum] if forward else []) + [-s * run.vsum]
        current = s * (run.vsum - run.output)
        rows += [[c.real for c in coefficients], [c.imag for c in coefficients]]
        right += [current.real, current.imag]
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)
    g, gd, *gf, cp = solution
    gf = gf[0] if forward else 0.0
    if not (g > 0 and gd > 0 and cp > -0.01):
        raise ModelError(f"the integrator does not invert from both its input and its dac port (g = {g:.4g}, gd = {gd:.4g} rad/s, cp = {cp:.4g})")
    if forward and not gf > 0:
        raise ModelError(f"the integrator does not invert from its forward input (gf = {gf:.4g} rad/s)")

    # OTA gain: a0 at the lowest frequency, then a0/A - 1 = s/wp + s (a0/A)/wz, linear in 1/wp
    # and 1/wz, by least squares over the other runs, each weighted by 1/|a0/A| so that the
    # band counts as much as the top
    gains = [(run.frequency, -run.output / run.vsum) for run in runs]
    a0 = float(np.mean([gain.real for frequency, gain in gains if frequency == low]))
    if not a0 > 1:
        raise ModelError(f"the OTA's low-frequency gain is {a0:.4g}")
    rows, right = [], []
    for frequency, gain in gains:
        if frequency == low:
            continue
        s = 2j * math.pi * frequency
        ratio = a0 / gain
        weight = 1.0 / abs(ratio)
        coefficients = (s, s * ratio)
        rows += [[weight * c.real for c in coefficients], [weight * c.imag for c in coefficients]]
        right += [weight * (ratio - 1).real, weight * (ratio - 1).imag]
    (pole, zero), *_ = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)
    if not pole > 0:
        raise ModelError(f"the OTA's gain has no pole in the left half-plane: 1/wp = {pole:.4g} s")

    wz = 1.0 / zero if zero > 0 else math.inf
    found = Integrator(g=float(g), gd=float(gd), gf=float(gf), a0=a0, cp=max(float(cp), 0.0), wp=float(1.0 / pole), wz=float(wz),
                       vos=-vsum_dc * (g + gd + gf) / g)

    # a zero below the unity-gain frequency would need a negative capacitance on the output
    if not found.co > 0:
        raise ModelError(f"the OTA's zero at {wz / (2 * math.pi):.4g} Hz lies below its unity-gain frequency of {found.gbw_hz:.4g} Hz")
    for run in runs:
        model = found.gain(run.frequency)
        measured = -run.output / run.vsum
        if abs(model - measured) > GAIN_TOLERANCE * abs(measured):
            raise ModelError(f"the fitted OTA gives {model:.4g} at {run.frequency:g} Hz against {measured:.4g} from the runs")
    return found


def fit_hold(vsum, x, a0):
    """An OTA's gain at zero swing, the polynomial of its static transfer, and the swing it holds over.

    vsum and x are the summing nodes and the output of a dc sweep. With the
    offset taken out, the summing-node voltage that holds the output at x is
    fitted by least squares as x over the gain plus HOLD_POWERS of x, up to
    SWING_FIT or SWING_SHARE of the smaller swing the OTA reaches. The gain
    must lie within SLOPE_TOLERANCE of a0 from the ac runs.
    """
    vsum, x = np.asarray(vsum, float), np.asarray(x, float)
    if vsum.size != x.size or vsum.size < 20 or not (np.isfinite(vsum).all() and np.isfinite(x).all()):
        raise ModelError(f"an OTA's static transfer needs at least 20 finite points, not {vsum.size} and {x.size}")
    order = np.argsort(vsum)
    vsum, x = vsum[order], x[order]
    if not (x[0] > 0 > x[-1]):
        raise ModelError(f"the OTA's output runs from {x[0]:.4g} to {x[-1]:.4g} V over the sweep, so it does not invert through zero")

    x_fit = min(SWING_FIT, SWING_SHARE * min(x[0], -x[-1]))
    inside = np.abs(x) <= x_fit
    if not np.all(np.diff(x[inside]) < 0):
        raise ModelError(f"the OTA's static transfer folds within +-{x_fit:.3g} V of swing")
    if inside.sum() < 20:
        raise ModelError(f"the OTA's static transfer has {inside.sum()} points within +-{x_fit:.3g} V of swing; sweep finer")

    # the sweep is ordered by vsum, and x falls through it
    offset = float(np.interp(0.0, x[::-1], vsum[::-1]))
    held, swing = offset - vsum[inside], x[inside]
    powers = (1,) + HOLD_POWERS
    terms = np.array([swing**k for k in powers]).T
    coefficients, *_ = np.linalg.lstsq(terms, held, rcond=None)
    miss = float(np.max(np.abs(terms @ coefficients - held)))
    if miss > HOLD_TOLERANCE:
        raise ModelError(f"the static transfer's polynomial misses the sweep by {1e6 * miss:.1f} uV")
    gain = 1.0 / coefficients[0]
    if not abs(gain / a0 - 1.0) <= SLOPE_TOLERANCE:
        raise ModelError(f"the static transfer's gain at zero swing, {gain:.4g}, is not near the ac runs' {a0:.4g}")

    # a hold voltage that fell with x would latch the model's OTA
    grid = np.linspace(-x_fit, x_fit, 401)
    slope = sum(k * c * grid**(k - 1) for c, k in zip(coefficients, powers))
    if not (slope > 0).all():
        raise ModelError(f"the fitted static transfer turns back within +-{x_fit:.3g} V of swing")
    return float(gain), tuple(float(c) for c in coefficients[1:]), float(x_fit)


def fit_comparator(amplitudes, delays):
    """TD0 and TAU of td = TD0 + TAU ln(1 V / |x2|), by least squares."""
    x = np.log(1.0 / np.asarray(amplitudes, float))
    y = np.asarray(delays, float)
    if x.size < 2 or x.size != y.size or not np.isfinite(y).all() or (y <= 0).any():
        raise ModelError(f"comparator delays {y.tolist()} at {list(amplitudes)} V cannot be fitted")
    tau, td0 = np.polyfit(x, y, 1)
    if tau <= 0:
        raise ModelError(f"the comparator's delay does not grow as its input falls: {y.tolist()} s")
    return float(td0), float(tau)


def worst_difference(model_means, transistor_means):
    if len(model_means) != len(transistor_means) or not model_means:
        raise ModelError("the model and the transistors must give a mean for each dc level")
    return max(abs(m - t) for m, t in zip(model_means, transistor_means))


def complex_point(values, name, point):
    return complex(values[f"{name}_re{point}"], values[f"{name}_im{point}"])


def block_parameters(folder):
    folder = Path(folder)
    points = range(len(FREQUENCIES))
    names = ["vsum1", "vsum2", "vd1_high", "vd1_low", "vd2_high", "vd2_low"] + [f"frequency{point}" for point in points]
    names += [f"{name}_{part}{point}" for name in RESPONSES for part in ("re", "im") for point in points]
    try:
        blocks = read_params(folder / "integrators.txt", names)
        count = len(AMPLITUDES)
        comparator = read_params(folder / "comparator.txt", ["supply"] + [f"{name}{k}" for k in range(2 * count) for name in ("delay", "dac_delay", "sr")])
        noise = read_params(folder / "noise.txt", ["noise_rms"])
        swing = read_wrdata(folder / "swing.txt", ("x1", "x2"), scale="v-sweep")
    except PostError as error:
        raise ModelError(str(error)) from None

    # each integrator driven at its input (u, b), at its dac port (a, c) and, the second, at its forward input (f)
    int1_runs, int2_runs = [], []
    for k, frequency in enumerate(FREQUENCIES):
        if not math.isclose(blocks[f"frequency{k}"], frequency, rel_tol=1e-4):
            raise ModelError(f"integrators.txt: run {k} is at {blocks[f'frequency{k}']:g} Hz, not {frequency:g} Hz")
        point = {name: complex_point(blocks, name, k) for name in RESPONSES}
        int1_runs += [Drive(frequency, 1.0, 0.0, point["s1u"], point["x1u"]), Drive(frequency, 0.0, 1.0, point["s1a"], point["x1a"])]
        int2_runs += [Drive(frequency, 1.0, 0.0, point["s2b"], point["x2b"]), Drive(frequency, 0.0, 1.0, point["s2c"], point["x2c"]),
                      Drive(frequency, 0.0, 0.0, point["s2f"], point["x2f"], forward=1.0)]
    int1 = extract_integrator(int1_runs, blocks["vsum1"])
    int2 = extract_integrator(int2_runs, blocks["vsum2"])

    # Each OTA's static transfer over its swing, from one sweep of both summing
    # nodes. Its gain at zero swing replaces a0, and the pole moves with it, so
    # the gain-bandwidth and the zero stay those of the ac runs.
    stages = []
    for stage, name in ((int1, "x1"), (int2, "x2")):
        gain, hold, x_fit = fit_hold(swing["v-sweep"], swing[name], stage.a0)
        stages.append(replace(stage, a0=gain, wp=stage.wp * stage.a0 / gain, hold=hold, x_fit=x_fit))
    int1, int2 = stages

    # decisions alternate from positive; a wrong one voids the run
    delays = []
    for k in range(len(AMPLITUDES)):
        for side in (2 * k, 2 * k + 1):
            if (comparator[f"sr{side}"] > comparator["supply"] / 2) != (side % 2 == 0):
                raise ModelError(f"comparator.txt: decision {side} at {AMPLITUDES[k] * 1e3:g} mV has the wrong sign")
        delays.append(max(comparator[f"delay{2 * k}"], comparator[f"delay{2 * k + 1}"]))
    td0, tau = fit_comparator(AMPLITUDES, delays)
    retime = max(comparator[f"dac_delay{k}"] for k in range(2 * len(AMPLITUDES)))
    if not 0 < retime < 0.5 / FS:
        raise ModelError(f"comparator.txt: the dac edge comes {retime:.4g} s after the falling clock edge")

    if not 0 <= noise["noise_rms"] < 0.1:
        raise ModelError(f"noise.txt: {noise['noise_rms']} V rms is no input-referred noise")
    return Parameters(int1=int1, int2=int2,
                      vd1_high=blocks["vd1_high"], vd1_low=blocks["vd1_low"],
                      vd2_high=blocks["vd2_high"], vd2_low=blocks["vd2_low"],
                      td0=td0, tau=tau, t_retime=retime, noise_rms=noise["noise_rms"])


def render(template, folder, header, netlist):
    """A block deck with the corner's models and the cells under test."""
    lines = Path(template).read_text().splitlines(keepends=True)
    body = "".join(lines[1:]).replace(".include cells/modulator.spice", f".include {ROOT / 'cells' / 'modulator.spice'}")
    deck = Path(folder) / Path(template).name
    deck.write_text(lines[0] + f".include {header}\n.include {netlist}\n" + body)
    return deck


def simulate(deck, folder):
    log = Path(folder) / (Path(deck).stem + ".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "aborted" in text or "\nError" in text or text.startswith("Error"):
        raise ModelError(f"{deck}: ngspice failed (exit {result.returncode}); see {log}")


def run_model(parameters, folder, level=0.0, amplitude=0.0, tone_hz=0.0, clocks=1000, noise=True):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    defines = parameters.defines(noise) | {"LEVEL": f"{level:.9e}", "AMPLITUDE": f"{amplitude:.9e}",
                                           "TONE_HZ": f"{tone_hz:.9e}", "CLOCKS": str(clocks)}
    command = ["iverilog", "-g2012", "-s", "model_run", "-o", "model.vvp"]
    command += [f"-Pmodel_run.{name}={value}" for name, value in defines.items()]
    command += [str(source) for source in SOURCES]
    for step in (command, ["vvp", "-n", "model.vvp"]):
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"{step[0]} failed in {folder}: {result.stderr.strip() or result.stdout.strip()}")
    bits = read_bitstream(folder / "bitstream.txt").bits
    if bits.size != clocks:
        raise ModelError(f"{folder}: the model wrote {bits.size} bits, not {clocks}")
    return bits


def tone_sndr(parameters, folder, amplitude=TONE_AMPLITUDE, noise=True):
    """SNDR of the model's coherent tone, Blackman-Harris over 2^16 clocks after 4096."""
    bits = run_model(parameters, folder, amplitude=amplitude, tone_hz=TONE_HZ,
                     clocks=MODEL.settle + MODEL.length, noise=noise)
    return sndr(levels(bits), MODEL, TONE_BIN).sndr_db


def transistor_means(folder, header, netlist):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    simulate(render(ROOT / "benches" / "modulator.sp", folder, header, netlist), folder)
    figures, _ = modulator(folder)
    return float(figures["mean_pos"]), float(figures["mean_neg"])


def bench(folder, header, netlist):
    folder = Path(folder)

    # The transistor run needs no block parameters, so it runs beside the
    # block runs and the model: two single-threaded processes at a time.
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor_run = pool.submit(transistor_means, folder / "transistors", header, netlist)

        blocks = folder / "blocks"
        blocks.mkdir(parents=True, exist_ok=True)
        for name in ("integrators.sp", "swing.sp", "comparator.sp", "noise.sp"):
            simulate(render(DECKS / name, blocks, header, netlist), blocks)
        parameters = block_parameters(blocks)
        (folder / "parameters.json").write_text(json.dumps(asdict(parameters), indent=2) + "\n")

        # agreement on the mean, both from reset and noiseless, as the transistors are in transient
        models = []
        for name, level in (("pos", DC_LEVEL), ("neg", -DC_LEVEL)):
            bits = run_model(parameters, folder / f"model_{name}", level=level, clocks=DC_SETTLE + DC_COUNT, noise=False)
            models.append(mean(bits[DC_SETTLE:]))

        tone = tone_sndr(parameters, folder / "tone")
        quiet = tone_sndr(parameters, folder / "tone_noiseless", noise=False)
        transistors = transistor_run.result()

    notes = [f"the model's noise is an estimate from .noise: the first integrator's {1e6 * parameters.noise_rms:.1f} uV "
             "rms in the band, input-referred, as a seeded white sequence; transient devices are silent"]
    figures = {
        "sndr_db": f"{tone:.2f}",
        "sndr_noiseless_db": f"{quiet:.2f}",
        "mean_agree": f"{worst_difference(models, transistors):.6f}",
        "mean_pos_model": f"{models[0]:.6f}",
        "mean_neg_model": f"{models[1]:.6f}",
        "mean_pos_transistors": f"{transistors[0]:.6f}",
        "mean_neg_transistors": f"{transistors[1]:.6f}",
        "gain1_db": f"{parameters.int1.gain_db:.2f}",
        "gain2_db": f"{parameters.int2.gain_db:.2f}",
        "static_gain1_300mv_db": f"{20.0 * math.log10(parameters.int1.static_gain(SWING_REPORTED)):.2f}",
        "static_gain2_300mv_db": f"{20.0 * math.log10(parameters.int2.static_gain(SWING_REPORTED)):.2f}",
        "gbw1_mhz": f"{parameters.int1.gbw_hz / 1e6:.2f}",
        "gbw2_mhz": f"{parameters.int2.gbw_hz / 1e6:.2f}",
        "w1t": f"{parameters.int1.g / FS:.5f}",
        "w2t": f"{parameters.int2.g / FS:.5f}",
        "c_ratio": f"{parameters.int2.gd / parameters.int2.g:.5f}",
        "forward_ratio": f"{parameters.int2.gf / parameters.int2.g:.5f}",
        "cp1": f"{parameters.int1.cp:.4f}",
        "cp2": f"{parameters.int2.cp:.4f}",
        "zero1_mhz": f"{min(parameters.int1.wz, 1e15) / (2e6 * math.pi):.2f}",
        "zero2_mhz": f"{min(parameters.int2.wz, 1e15) / (2e6 * math.pi):.2f}",
        "vos1_uv": f"{1e6 * parameters.int1.vos:.3f}",
        "noise_uv": f"{1e6 * parameters.noise_rms:.2f}",
        "comparator_td0_ns": f"{1e9 * parameters.td0:.4f}",
        "comparator_tau_ns": f"{1e9 * parameters.tau:.4f}",
        "dac_edge_ns": f"{1e9 * parameters.t_retime:.4f}",
    }
    return figures, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["bench"]:
        print("usage: python3 -m suisigma.model bench, with signoff's SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = (os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        if not (folder and Path(folder).is_dir()):
            raise ModelError(f"SIGNOFF_DIR must name the run's folder, not {folder!r}")
        for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
            if not (path and Path(path).is_file()):
                raise ModelError(f"{name} must name a file, not {path!r}")
        for tool in ("ngspice", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise ModelError(f"{tool} is not on the PATH")
        figures, notes = bench(folder, header, netlist)
    except ValueError as error:
        print(f"suisigma.model: {error}", file=sys.stderr)
        return 1

    report(figures, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
