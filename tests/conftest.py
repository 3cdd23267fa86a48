import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FS = 11_264_000
PERIOD = 1.0 / FS


def second_order_modulator(inputs):
    bits = np.empty(len(inputs), np.uint8)
    first = second = 0.0
    for index, value in enumerate(inputs):
        output = 1.0 if second >= 0 else -1.0
        bits[index] = output > 0
        second += 0.5 * (first - output)
        first += 0.5 * (value - output)
    return bits


# in-band SNDR of a coherent sine in white noise of variance sigma^2
def expected_sndr_db(amplitude, sigma, length, analysis):
    return 10 * math.log10(amplitude**2 * length / (4 * noise_bins(length, analysis) * sigma**2))


def sigma_for(sndr_db, amplitude, length, analysis):
    return amplitude * math.sqrt(length / (4 * noise_bins(length, analysis) * 10 ** (sndr_db / 10)))


def noise_bins(length, analysis):
    return math.floor(22_000 * length / FS) - analysis.last_dc_bin - (2 * analysis.signal_span + 1)


def sine(length, tone_bin, amplitude, record=None):
    record = length if record is None else record
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(length) / record)


def time_grid(t_end, t_first, clocks, points=8, delay=1e-9, edge=0.5e-9):
    uniform = np.linspace(0.0, t_end, int(round(points * t_end / PERIOD)) + 1)
    changes = t_first + (np.arange(clocks) + 0.5) * PERIOD + delay
    grid = np.union1d(uniform, np.concatenate([changes, changes + edge]))
    return grid[grid <= t_end]


def bit_level(time, bits, t_first, delay=1e-9, edge=0.5e-9, initial=0.0):
    # the output bit follows each falling clock edge by delay, with a linear edge
    changes = t_first + (np.arange(len(bits)) + 0.5) * PERIOD + delay
    before = np.concatenate([[initial], bits[:-1]]).astype(float)
    corners = np.ravel(np.column_stack([changes, changes + edge]))
    levels = np.ravel(np.column_stack([before, np.asarray(bits, float)]))
    return np.interp(time, corners, levels)


def write_wrdata(path, names, columns):
    table = np.column_stack(columns)
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(stream, table, fmt="% .8e")


def write_params(path, **values):
    Path(path).write_text("".join(f"{name} {value}\n" for name, value in values.items()))


def write_bit_record(path, bits, t_first, vdd=1.8, names=("time", "v(bitp)", "v(bitn)"), swap=False, points=8, **timing):
    t_end = t_first + len(bits) * PERIOD
    time = time_grid(t_end, t_first, len(bits), points, **timing)
    level = bit_level(time, bits, t_first, **timing)
    high, low = vdd * level, vdd * (1 - level)
    write_wrdata(path, names, [time, low, high] if swap else [time, high, low])


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES
