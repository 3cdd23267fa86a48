import numpy as np

from suisigma.loop import ntf_denominator, run


def test_dc_input_mean():
    bits, _ = run(np.full(4000, 0.3))
    assert abs(bits[400:].mean() - 0.3) < 0.005


def test_negative_dc_input_mean():
    bits, _ = run(np.full(4000, -0.3))
    assert abs(bits[400:].mean() + 0.3) < 0.005


def test_ntf_zeros_at_dc_and_poles_inside():
    denominator = ntf_denominator(0.273)
    assert np.allclose(denominator, [1.0, -1.624625, 1.20475, -0.307125])
    assert np.all(np.abs(np.roots(denominator)) < 1)
