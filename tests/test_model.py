import math
from dataclasses import replace

import numpy as np
import pytest

from suisigma import model
from suisigma.model import (AMPLITUDES, FREQUENCIES, HOLD_POWERS, Integrator, ModelError, block_parameters,
                            extract_integrator, fit_comparator, fit_hold, integrator_drive, worst_difference)

FIRST = Integrator(g=1.1136e6, gd=1.1136e6, a0=120.7, wp=3.010e5, wz=1.117e8, cp=0.92)
SECOND = Integrator(g=2.080e6, gd=0.585e6, gf=0.585e6, a0=104.4, wp=0.930e6, wz=1.822e8, cp=0.52)


def runs(parameters, sign=1.0, ota=None):
    """ac runs of an integrator, with the OTA's gain taken from ota(frequency) where given."""
    drives = []
    ports = ("input", "dac", "forward") if parameters.gf else ("input", "dac")
    for frequency in FREQUENCIES:
        for port in ports:
            if ota is None:
                drive = integrator_drive(parameters, frequency, **{port: 1.0})
            else:
                drive = drive_with_gain(parameters, frequency, ota(frequency), **{port: 1.0})
            drives.append(replace(drive, output=sign * drive.output))
    return drives


def drive_with_gain(parameters, frequency, gain, input=0.0, dac=0.0, forward=0.0):
    s = 2j * math.pi * frequency
    p = parameters
    vsum = (p.g * input + p.gd * dac + p.gf * forward) / (s * (1.0 + gain + p.cp) + p.g + p.gd + p.gf)
    return model.Drive(frequency, complex(input), complex(dac), vsum, -gain * vsum, complex(forward))


@pytest.mark.parametrize("known", [FIRST, SECOND])
def test_integrator_known_answer(known):
    found = extract_integrator(runs(known))
    for name in ("g", "gd", "a0", "wp", "wz", "cp"):
        assert getattr(found, name) == pytest.approx(getattr(known, name), rel=1e-6), name
    assert found.gf == pytest.approx(known.gf, rel=1e-6, abs=1e-6)


def test_output_node_capacitance_follows_from_the_pole_and_zero():
    # wp = wz / (a0 (1 + co)): the trial's first OTA carries about twice C on its output
    assert FIRST.co == pytest.approx(FIRST.wz / (FIRST.a0 * FIRST.wp) - 1.0)
    assert FIRST.gain(0.0) == pytest.approx(FIRST.a0)
    assert FIRST.gain(1e12) == pytest.approx(-1.0 / (1.0 + FIRST.co), rel=1e-3)


def test_integrator_factor_of_two_is_seen():
    doubled = replace(FIRST, g=2 * FIRST.g)
    found = extract_integrator(runs(doubled))
    assert found.g == pytest.approx(2 * FIRST.g, rel=1e-6)
    assert found.g / found.gd == pytest.approx(2.0, rel=1e-6)


def test_forward_input_of_twice_the_conductance_is_seen():
    found = extract_integrator(runs(replace(SECOND, gf=2 * SECOND.gf)))
    assert found.gf / found.gd == pytest.approx(2.0, rel=1e-6)


def test_forward_input_that_does_not_invert_is_refused():
    drives = [replace(drive, forward=-drive.forward) for drive in runs(SECOND)]
    with pytest.raises(ModelError, match="forward"):
        extract_integrator(drives)


def test_zero_at_twice_the_frequency_is_seen():
    # half the capacitor doubles gm/C
    found = extract_integrator(runs(replace(FIRST, wz=2 * FIRST.wz)))
    assert found.wz == pytest.approx(2 * FIRST.wz, rel=1e-6)
    assert found.wp == pytest.approx(FIRST.wp, rel=1e-6)


def test_ota_with_a_second_pole_below_the_clock_is_refused():
    second_pole = 2 * math.pi * 3e6
    with pytest.raises(ModelError, match="fitted OTA"):
        extract_integrator(runs(FIRST, ota=lambda frequency: FIRST.gain(frequency) / (1 + 2j * math.pi * frequency / second_pole)))


def test_zero_below_the_unity_gain_frequency_is_refused():
    with pytest.raises(ModelError, match="unity-gain"):
        extract_integrator(runs(replace(FIRST, wz=0.5 * FIRST.a0 * FIRST.wp)))


def test_integrator_that_does_not_invert_is_refused():
    with pytest.raises(ModelError):
        extract_integrator(runs(FIRST, sign=-1.0))


def test_integrator_with_too_few_runs_is_refused():
    with pytest.raises(ModelError, match="three"):
        extract_integrator(runs(FIRST)[:2])


def test_integrator_offset_is_referred_to_the_input():
    # a summing node held at +1 mV acts as -2 mV at the input when gd = g
    assert extract_integrator(runs(FIRST), vsum_dc=1e-3).vos == pytest.approx(-2e-3, rel=1e-6)
    # and the forward resistor draws its share too
    expected = -1e-3 * (SECOND.g + SECOND.gd + SECOND.gf) / SECOND.g
    assert extract_integrator(runs(SECOND), vsum_dc=1e-3).vos == pytest.approx(expected, rel=1e-6)


def static_transfer(a0, cubic, offset=2e-4, top=0.5, points=801):
    """A dc sweep, vsum rising, of an OTA whose summing node holds x at offset - (x/a0 + cubic x^3), flat beyond +-top."""
    swing = np.linspace(top, -top, points)
    vsum = offset - (swing / a0 + cubic * swing**3)
    # saturated ends: the sweep goes on, the output barely moves
    step = vsum[1] - vsum[0]
    tail = np.arange(1, 41)
    vsum = np.concatenate([vsum[0] - step * tail[::-1], vsum, vsum[-1] + step * tail])
    x = np.concatenate([top + 1e-4 * tail[::-1] / 40, swing, -top - 1e-4 * tail / 40])
    return vsum, x


def test_static_transfer_known_answer():
    gain, hold, x_fit = fit_hold(*static_transfer(90.0, 0.05), a0=100.0)
    assert gain == pytest.approx(90.0, rel=1e-6)
    assert x_fit == pytest.approx(0.45, abs=1e-9)
    expected = dict.fromkeys(HOLD_POWERS, 0.0) | {3: 0.05}
    for power, coefficient in zip(HOLD_POWERS, hold):
        assert coefficient == pytest.approx(expected[power], abs=1e-6), power


def test_static_transfer_factor_of_two_is_seen():
    _, single, _ = fit_hold(*static_transfer(100.0, 0.05), a0=100.0)
    _, double, _ = fit_hold(*static_transfer(100.0, 0.10), a0=100.0)
    assert double[HOLD_POWERS.index(3)] == pytest.approx(2 * single[HOLD_POWERS.index(3)], rel=1e-4)


def test_static_transfer_fitted_within_a_narrow_swing():
    *_, x_fit = fit_hold(*static_transfer(100.0, 0.05, top=0.4), a0=100.0)
    assert x_fit == pytest.approx(0.38, abs=1e-3)


def test_static_transfer_whose_slope_misses_the_ac_gain_is_refused():
    with pytest.raises(ModelError, match="zero swing"):
        fit_hold(*static_transfer(100.0, 0.05), a0=50.0)


def test_static_transfer_that_does_not_invert_is_refused():
    vsum, x = static_transfer(100.0, 0.05)
    with pytest.raises(ModelError, match="invert"):
        fit_hold(vsum, -x, a0=100.0)


def test_static_transfer_that_folds_is_refused():
    vsum, x = static_transfer(100.0, 0.05)
    x = x.copy()
    x[400:410] = x[400:410][::-1]
    with pytest.raises(ModelError, match="folds"):
        fit_hold(vsum, x, a0=100.0)


def test_static_transfer_cut_short_is_refused():
    vsum, x = static_transfer(100.0, 0.05)
    with pytest.raises(ModelError, match="20"):
        fit_hold(vsum[:10], x[:10], a0=100.0)


def test_hold_voltage_runs_straight_beyond_the_fitted_swing():
    stage = replace(FIRST, a0=100.0, hold=(0.0, 0.05, 0.0, 0.0, 0.0, 0.0), x_fit=0.4)
    assert stage.hold_voltage(0.2) == pytest.approx(0.2 / 100.0 + 0.05 * 0.2**3)
    slope = 1.0 / 100.0 + 3 * 0.05 * 0.4**2
    assert stage.hold_voltage(0.5) == pytest.approx(stage.hold_voltage(0.4) + 0.1 * slope)
    assert stage.hold_voltage(-0.5) == pytest.approx(-stage.hold_voltage(0.5))
    assert stage.static_gain(0.3) == pytest.approx(0.3 / (0.3 / 100.0 + 0.05 * 0.3**3))


def test_comparator_known_answer():
    delays = [0.6e-9 + 0.05e-9 * math.log(1.0 / amplitude) for amplitude in AMPLITUDES]
    td0, tau = fit_comparator(AMPLITUDES, delays)
    assert td0 == pytest.approx(0.6e-9, rel=1e-9)
    assert tau == pytest.approx(0.05e-9, rel=1e-9)


def test_comparator_whose_delay_falls_with_its_input_is_refused():
    delays = [1.0e-9 - 0.05e-9 * math.log(1.0 / amplitude) for amplitude in AMPLITUDES]
    with pytest.raises(ModelError):
        fit_comparator(AMPLITUDES, delays)


@pytest.mark.parametrize("models, transistors", [((0.30, -0.31), (0.305, -0.30)), ((-0.31, 0.30), (-0.30, 0.305))])
def test_worst_difference_either_order(models, transistors):
    assert worst_difference(models, transistors) == pytest.approx(0.01)
    assert worst_difference(transistors, models) == pytest.approx(0.01)


def write_blocks(folder, first=FIRST, second=SECOND, comparator_signs=None, static_gains=None):
    lines = ["vsum1 1e-13", "vsum2 -1e-13", "vd1_high -0.899", "vd1_low 0.899", "vd2_high 0.8997", "vd2_low -0.8997"]
    for point, frequency in enumerate(FREQUENCIES):
        lines.append(f"frequency{point} {frequency:.5g}")
        nodes = {}
        for name, parameters, port in (("u", first, "input"), ("a", first, "dac")):
            drive = integrator_drive(parameters, frequency, **{port: 1.0})
            nodes[f"x1{name}"], nodes[f"s1{name}"] = drive.output, drive.vsum
        for name, parameters, port in (("b", second, "input"), ("c", second, "dac"), ("f", second, "forward")):
            drive = integrator_drive(parameters, frequency, **{port: 1.0})
            nodes[f"x2{name}"], nodes[f"s2{name}"] = drive.output, drive.vsum
        for name, value in nodes.items():
            lines += [f"{name}_re{point} {value.real:.12e}", f"{name}_im{point} {value.imag:.12e}"]
    (folder / "integrators.txt").write_text("\n".join(lines) + "\n")

    # one sweep of both summing nodes, as wrdata writes it
    gains = static_gains or (first.a0, second.a0)
    vsum, x1 = static_transfer(gains[0], 0.02)
    own_vsum, own_x = static_transfer(gains[1], 0.04, points=2001)
    x2 = np.interp(vsum, own_vsum, own_x)
    rows = [f"{v:.9e} {a:.9e} {b:.9e}" for v, a, b in zip(vsum, x1, x2)]
    (folder / "swing.txt").write_text("v-sweep x1 x2\n" + "\n".join(rows) + "\n")

    signs = comparator_signs or [k % 2 == 0 for k in range(2 * len(AMPLITUDES))]
    lines = ["supply 1.8"]
    for k, positive in enumerate(signs):
        delay = 0.6e-9 + 0.05e-9 * math.log(1.0 / AMPLITUDES[k // 2])
        lines += [f"delay{k} {delay:.6e}", f"dac_delay{k} 5.5e-10", f"sr{k} {1.8 if positive else 1e-6}"]
    (folder / "comparator.txt").write_text("\n".join(lines) + "\n")
    (folder / "noise.txt").write_text("noise_rms 0.00017\n")


def test_block_parameters_known_answer(tmp_path):
    write_blocks(tmp_path)
    parameters = block_parameters(tmp_path)
    assert parameters.int1.a0 == pytest.approx(FIRST.a0, rel=1e-6)
    assert parameters.int1.wz == pytest.approx(FIRST.wz, rel=1e-6)
    assert parameters.int2.gd / parameters.int2.g == pytest.approx(SECOND.gd / SECOND.g, rel=1e-6)
    assert parameters.tau == pytest.approx(0.05e-9, rel=1e-6)
    assert parameters.t_retime == pytest.approx(5.5e-10)
    assert parameters.noise_rms == pytest.approx(1.7e-4)
    assert (parameters.vd1_high, parameters.vd2_high) == (-0.899, 0.8997)
    assert parameters.int2.gf / parameters.int2.gd == pytest.approx(1.0, rel=1e-6)
    assert parameters.int1.gf == 0.0


def test_static_gain_replaces_a0_and_keeps_the_gain_bandwidth(tmp_path):
    write_blocks(tmp_path, static_gains=(0.9 * FIRST.a0, 1.1 * SECOND.a0))
    parameters = block_parameters(tmp_path)
    for found, known, share in ((parameters.int1, FIRST, 0.9), (parameters.int2, SECOND, 1.1)):
        assert found.a0 == pytest.approx(share * known.a0, rel=1e-4)
        assert found.a0 * found.wp == pytest.approx(known.a0 * known.wp, rel=1e-6)
        assert found.wz == pytest.approx(known.wz, rel=1e-6)
    assert parameters.int2.hold[HOLD_POWERS.index(3)] == pytest.approx(0.04, rel=1e-3)


@pytest.mark.parametrize("name", ["noise.txt", "swing.txt"])
def test_block_result_missing_fails(tmp_path, name):
    write_blocks(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ModelError, match=name):
        block_parameters(tmp_path)


def test_block_result_garbled_fails(tmp_path):
    write_blocks(tmp_path)
    text = (tmp_path / "integrators.txt").read_text().replace("x1u_re1 ", "x1u_re1 -1.2e", 1)
    (tmp_path / "integrators.txt").write_text(text)
    with pytest.raises(ModelError, match="integrators.txt"):
        block_parameters(tmp_path)


def test_block_result_at_another_frequency_fails(tmp_path):
    write_blocks(tmp_path)
    text = (tmp_path / "integrators.txt").read_text().replace("frequency4 2e+06", "frequency4 5e+04", 1)
    (tmp_path / "integrators.txt").write_text(text)
    with pytest.raises(ModelError, match="run 4 is at 50000 Hz"):
        block_parameters(tmp_path)


def test_block_result_with_a_garbled_zero_fails(tmp_path):
    # the output at fs with its imaginary part's sign lost, as a wrong column would give
    write_blocks(tmp_path)
    lines = (tmp_path / "integrators.txt").read_text().splitlines()
    last = len(FREQUENCIES) - 1
    for name in ("x1u", "x1a"):
        index = next(k for k, line in enumerate(lines) if line.startswith(f"{name}_im{last} "))
        value = float(lines[index].split()[1])
        lines[index] = f"{name}_im{last} {-value:.12e}"
    (tmp_path / "integrators.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError):
        block_parameters(tmp_path)


def test_block_result_cut_short_fails(tmp_path):
    write_blocks(tmp_path)
    lines = (tmp_path / "comparator.txt").read_text().splitlines()
    (tmp_path / "comparator.txt").write_text("\n".join(lines[:-4]) + "\n")
    with pytest.raises(ModelError, match="comparator.txt"):
        block_parameters(tmp_path)


def test_wrong_comparator_decision_fails(tmp_path):
    signs = [k % 2 == 0 for k in range(2 * len(AMPLITUDES))]
    signs[5] = not signs[5]
    write_blocks(tmp_path, comparator_signs=signs)
    with pytest.raises(ModelError, match="wrong sign"):
        block_parameters(tmp_path)


@pytest.mark.parametrize("level", [0.3, -0.3])
def test_model_follows_a_dc_input(tmp_path, level):
    write_blocks(tmp_path)
    bits = model.run_model(block_parameters(tmp_path), tmp_path / "run", level=level, clocks=450, noise=False)
    assert model.mean(bits[50:]) == pytest.approx(level, abs=0.015)
