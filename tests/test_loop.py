import numpy as np

from suisigma.loop import ntf_denominator, run


def test_dc_input_mean():
    bits, *_ = run(np.full(4000, 0.3))
    assert abs(bits[400:].mean() - 0.3) < 0.005


def test_negative_dc_input_mean():
    bits, *_ = run(np.full(4000, -0.3))
    assert abs(bits[400:].mean() + 0.3) < 0.005


def test_ntf_zeros_at_dc_and_poles_inside():
    # c = 2.5 w1 T gives (1.375 z^-1 + 0.75 z^-2 - 1.125 z^-3) for the loop filter's numerator
    denominator = ntf_denominator(0.273, ratio=2.5)
    assert np.allclose(denominator, [1.0, -1.624625, 1.20475, -0.307125])
    assert np.all(np.abs(np.roots(denominator)) < 1)


def test_ntf_follows_the_dac_weight():
    denominator = ntf_denominator(0.2, ratio=2.8)
    assert np.allclose(denominator, [1.0, 0.2 * 1.525 - 2.0, 1.15, -0.2 * 1.275])
    assert np.all(np.abs(np.roots(denominator)) < 1)


def test_forward_input_leaves_the_first_integrator_the_error_alone():
    # without the forward path x1 holds -c u at low frequency, with it nearly nothing
    for forward, expected in ((0.0, -0.28 * 0.3), (1.0, 0.0)):
        bits, _, x1 = run(np.full(4000, 0.3), forward=forward)
        assert abs(bits[400:].mean() - 0.3) < 0.005
        assert abs(x1[400:].mean() - expected) < 0.005, forward
