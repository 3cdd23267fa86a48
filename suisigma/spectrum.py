import math
from dataclasses import dataclass

import numpy as np
from scipy.signal import get_window

from .bitstream import FS

BAND_HZ = 22_000.0


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Analysis:
    window: str
    settle: int
    length: int | None
    signal_span: int
    last_dc_bin: int
    band_hz: float = BAND_HZ


# a length of None takes the whole record after settling
MODEL = Analysis(window="blackmanharris", settle=4096, length=2**16, signal_span=3, last_dc_bin=3)
TONE = Analysis(window="hann", settle=512, length=None, signal_span=2, last_dc_bin=2)


@dataclass(frozen=True)
class Sndr:
    sndr_db: float
    tone_bin: int
    tone_hz: float
    amplitude: float
    band_bin: int
    length: int
    signal: float
    noise: float


def record(samples, analysis):
    array = np.asarray(samples)
    if array.ndim != 1:
        raise SpectrumError(f"a record is one-dimensional, not of shape {array.shape}")
    if np.iscomplexobj(array):
        raise SpectrumError("a record must be real")
    array = array.astype(float)
    if not np.isfinite(array).all():
        raise SpectrumError(f"the record holds a non-finite sample at index {int(np.flatnonzero(~np.isfinite(array))[0])}")

    after = array.size - analysis.settle
    length = after if analysis.length is None else analysis.length
    if analysis.settle < 0 or length <= 0 or after < length:
        raise SpectrumError(f"the record holds {array.size} samples; the analysis needs {analysis.settle} of settling and {length} more")
    return array[analysis.settle:analysis.settle + length]


def band_bin(length, fs, band_hz=BAND_HZ):
    return math.floor(band_hz * length / fs)


def power_spectrum(data, analysis):
    window = get_window(analysis.window, data.size)
    return window, np.abs(np.fft.rfft(data * window)) ** 2


def sndr(samples, analysis=MODEL, tone_bin=None, fs=FS):
    data = record(samples, analysis)
    length = data.size
    window, power = power_spectrum(data, analysis)

    top = band_bin(length, fs, analysis.band_hz)
    first = analysis.last_dc_bin + 1
    span = analysis.signal_span
    if top < first + 2 * span + 1:
        raise SpectrumError(f"{length} samples at {fs} Hz put the band edge at bin {top}, too few bins beyond the DC bins 0 to {analysis.last_dc_bin} for a tone of +-{span} bins and its noise")

    # tone search
    if tone_bin is None:
        tone_bin = first + int(np.argmax(power[first:top + 1]))
    if tone_bin != int(tone_bin):
        raise SpectrumError(f"tone bin {tone_bin} is not a whole bin")
    tone_bin = int(tone_bin)
    if not first <= tone_bin <= top:
        raise SpectrumError(f"tone bin {tone_bin} must lie from bin {first}, after the DC bins, to the band edge, bin {top}")

    # a tone near DC shares the lowest bins of its lobe with DC, and they stay out of both sums
    signal_bins = np.arange(max(first, tone_bin - span), tone_bin + span + 1)
    noise_bins = np.setdiff1d(np.arange(first, top + 1), signal_bins)
    signal = float(power[signal_bins].sum())
    noise = float(power[noise_bins].sum())
    if not (signal > 0 and noise > 0):
        raise SpectrumError(f"signal power {signal:g} and noise power {noise:g} must both be positive")

    amplitude = 2.0 * math.sqrt(signal / (length * float(np.sum(window**2))))
    return Sndr(
        sndr_db=10.0 * math.log10(signal / noise),
        tone_bin=tone_bin,
        tone_hz=tone_bin * fs / length,
        amplitude=amplitude,
        band_bin=top,
        length=length,
        signal=signal,
        noise=noise,
    )
