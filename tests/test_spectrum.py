from dataclasses import replace

import numpy as np
import pytest

from conftest import expected_sndr_db, sigma_for, sine
from scipy.signal import get_window

from suisigma.spectrum import MODEL, TONE, SpectrumError, band_bin, sndr


def padded(signal, analysis):
    # settling samples that would spoil the result if they were used
    return np.concatenate([np.full(analysis.settle, 5.0), signal])


def combined_sndr_db(analysis, length, tone_bin, amplitude, sigma, seeds=8):
    ratios = []
    for seed in range(seeds):
        noise = np.random.default_rng(seed).normal(0.0, sigma, length)
        result = sndr(padded(sine(length, tone_bin, amplitude) + noise, analysis), analysis)
        assert result.tone_bin == tone_bin
        assert result.amplitude == pytest.approx(amplitude, rel=0.01)
        ratios.append(result.noise / result.signal)
    return -10 * np.log10(np.mean(ratios))


def test_presets():
    assert (MODEL.window, MODEL.settle, MODEL.length, MODEL.signal_span, MODEL.last_dc_bin) == ("blackmanharris", 4096, 65536, 3, 3)
    assert (TONE.window, TONE.settle, TONE.length, TONE.signal_span, TONE.last_dc_bin) == ("hann", 512, None, 2, 2)
    assert MODEL.band_hz == TONE.band_hz == 22_000


@pytest.mark.parametrize("target", [50.0, 65.0])
def test_sine_in_white_noise_model(target):
    sigma = sigma_for(target, 0.5, MODEL.length, MODEL)
    assert expected_sndr_db(0.5, sigma, MODEL.length, MODEL) == pytest.approx(target)
    assert combined_sndr_db(MODEL, MODEL.length, 7, 0.5, sigma) == pytest.approx(target, abs=1.5)


@pytest.mark.parametrize("length, tone_bin", [(2**13, 5), (2**14, 6), (2**15, 8)])
def test_sine_in_white_noise_tone(length, tone_bin):
    sigma = sigma_for(60.0, 0.5, length, TONE)
    assert combined_sndr_db(TONE, length, tone_bin, 0.5, sigma) == pytest.approx(60.0, abs=1.5)


@pytest.mark.parametrize("length, bins", [(2**13, 16), (2**14, 32), (2**15, 64), (2**16, 128)])
def test_tone_length_from_record(length, bins):
    result = sndr(padded(sine(length, 9, 0.5) + 1e-4 * np.cos(np.arange(length)), TONE), TONE)
    assert result.length == length
    assert result.band_bin == bins == band_bin(length, 11_264_000)
    assert result.tone_hz == pytest.approx(9 * 11_264_000 / length)


def test_harmonic_counts_as_distortion():
    # second harmonic 60 dB below the tone, nothing else
    length = MODEL.length
    clean = sine(length, 7, 0.5)
    result = sndr(padded(clean + sine(length, 14, 0.5e-3), MODEL), MODEL)
    assert result.sndr_db == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("analysis, edge", [(MODEL, 128), (replace(TONE, length=2**15), 64)])
def test_band_edge(analysis, edge):
    length, span = analysis.length, analysis.signal_span
    tone = sine(length, 7, 0.5)
    inside = sndr(padded(tone + sine(length, edge - span, 0.5e-3), analysis), analysis)
    outside = sndr(padded(tone + sine(length, edge + span + 1, 0.5e-3) + sine(length, 13, 0.5e-4), analysis), analysis)
    assert inside.sndr_db == pytest.approx(60.0, abs=0.01)
    assert outside.sndr_db == pytest.approx(80.0, abs=0.01)

    # a harmonic on the edge bin is counted up to that bin alone
    lobe = np.abs(np.fft.fft(get_window(analysis.window, length))) ** 2
    counted = lobe[-span:].sum() + lobe[0]
    whole = counted + lobe[1:span + 1].sum()
    on_edge = sndr(padded(tone + sine(length, edge, 0.5e-3), analysis), analysis)
    assert on_edge.sndr_db == pytest.approx(60.0 - 10 * np.log10(counted / whole), abs=0.01)
    assert on_edge.sndr_db > 60.5


def test_dc_and_out_of_band_are_excluded():
    length = MODEL.length
    reference = sine(length, 7, 0.5) + sine(length, 21, 0.5e-3)
    shifted = reference + 0.3 + sine(length, 400, 0.2)
    first = sndr(padded(reference, MODEL), MODEL)
    second = sndr(padded(shifted, MODEL), MODEL)
    assert second.sndr_db == pytest.approx(first.sndr_db, abs=0.01)
    assert second.tone_bin == 7


def test_tone_near_dc_shares_no_bin():
    length = MODEL.length
    result = sndr(padded(0.2 + sine(length, 5, 0.5) + sine(length, 40, 0.5e-3), MODEL), MODEL)
    assert result.tone_bin == 5
    assert result.sndr_db == pytest.approx(60.0, abs=0.15)


def test_given_tone_bin():
    length = MODEL.length
    signal = padded(sine(length, 7, 0.5) + sine(length, 30, 0.05), MODEL)
    assert sndr(signal, MODEL, tone_bin=7) == sndr(signal, MODEL)
    wrong = sndr(signal, MODEL, tone_bin=30)
    assert wrong.sndr_db == pytest.approx(-20.0, abs=0.01)


def test_tone_bin_limits():
    signal = padded(sine(MODEL.length, 7, 0.5), MODEL)
    assert sndr(signal, MODEL, tone_bin=4).tone_bin == 4
    assert sndr(signal, MODEL, tone_bin=128).tone_bin == 128


@pytest.mark.parametrize("tone_bin", [0, 3, 7.5, 129, 500])
def test_tone_bin_outside_band(tone_bin):
    with pytest.raises(SpectrumError, match="tone bin"):
        sndr(padded(sine(MODEL.length, 7, 0.5), MODEL), MODEL, tone_bin=tone_bin)


def test_bad_records():
    good = padded(sine(MODEL.length, 7, 0.5), MODEL)
    with pytest.raises(SpectrumError, match="holds"):
        sndr(good[:-1], MODEL)
    with pytest.raises(SpectrumError, match="non-finite"):
        sndr(np.where(np.arange(good.size) == 5000, np.nan, good), MODEL)
    with pytest.raises(SpectrumError, match="real"):
        sndr(good.astype(complex), MODEL)
    with pytest.raises(SpectrumError, match="one-dimensional"):
        sndr(good.reshape(2, -1), MODEL)
    with pytest.raises(SpectrumError, match="too few"):
        sndr(np.ones(TONE.settle + 1024), TONE)
    with pytest.raises(SpectrumError, match="positive"):
        sndr(np.zeros(MODEL.settle + MODEL.length), MODEL)
