import math

import pytest

from suisigma import model
from suisigma.model import (AMPLITUDES, FREQUENCIES, Integrator, ModelError, block_parameters, extract_integrator,
                            fit_comparator, integrator_drive, worst_difference)

FIRST = Integrator(g=1.0709e6, gd=1.0709e6, a0=65.16, wp=2.327e6, wq=2.034e8, cp=0.02)
SECOND = Integrator(g=4.117e6, gd=1.036e6, a0=104.4, wp=1.929e6, wq=3.625e8, cp=0.05)


def runs(parameters, sign=1.0):
    drives = []
    for frequency in FREQUENCIES:
        for port in ("input", "dac"):
            drive = integrator_drive(parameters, frequency, **{port: 1.0})
            drives.append(model.Drive(frequency, drive.input, drive.dac, drive.vsum, sign * drive.output))
    return drives


@pytest.mark.parametrize("known", [FIRST, SECOND])
def test_integrator_known_answer(known):
    found = extract_integrator(runs(known))
    for name in ("g", "gd", "a0", "wp", "wq", "cp"):
        assert getattr(found, name) == pytest.approx(getattr(known, name), rel=1e-6), name


def test_integrator_factor_of_two_is_seen():
    doubled = Integrator(g=2 * FIRST.g, gd=FIRST.gd, a0=FIRST.a0, wp=FIRST.wp, wq=FIRST.wq, cp=FIRST.cp)
    found = extract_integrator(runs(doubled))
    assert found.g == pytest.approx(2 * FIRST.g, rel=1e-6)
    assert found.g / found.gd == pytest.approx(2.0, rel=1e-6)


def test_integrator_that_does_not_invert_is_refused():
    with pytest.raises(ModelError):
        extract_integrator(runs(FIRST, sign=-1.0))


def test_integrator_with_too_few_runs_is_refused():
    with pytest.raises(ModelError, match="three"):
        extract_integrator(runs(FIRST)[:2])


def test_integrator_offset_is_referred_to_the_input():
    # a summing node held at +1 mV acts as -2 mV at the input when gd = g
    assert extract_integrator(runs(FIRST), vsum_dc=1e-3).vos == pytest.approx(-2e-3, rel=1e-6)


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


def write_blocks(folder, first=FIRST, second=SECOND, comparator_signs=None):
    lines = ["vsum1 1e-13", "vsum2 -1e-13", "vd1_high -0.899", "vd1_low 0.899", "vd2_high 0.8997", "vd2_low -0.8997"]
    for point, frequency in enumerate(FREQUENCIES):
        nodes = {}
        for name, parameters, port in (("u", first, "input"), ("a", first, "dac")):
            drive = integrator_drive(parameters, frequency, **{port: 1.0})
            nodes[f"x1{name}"], nodes[f"s1{name}"] = drive.output, drive.vsum
        for name, parameters, port in (("b", second, "input"), ("c", second, "dac")):
            drive = integrator_drive(parameters, frequency, **{port: 1.0})
            nodes[f"x2{name}"], nodes[f"s2{name}"] = drive.output, drive.vsum
        for name, value in nodes.items():
            lines += [f"{name}_re{point} {value.real:.12e}", f"{name}_im{point} {value.imag:.12e}"]
    (folder / "integrators.txt").write_text("\n".join(lines) + "\n")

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
    assert parameters.int2.gd / parameters.int2.g == pytest.approx(SECOND.gd / SECOND.g, rel=1e-6)
    assert parameters.tau == pytest.approx(0.05e-9, rel=1e-6)
    assert parameters.t_retime == pytest.approx(5.5e-10)
    assert parameters.noise_rms == pytest.approx(1.7e-4)
    assert (parameters.vd1_high, parameters.vd2_high) == (-0.899, 0.8997)


def test_block_result_missing_fails(tmp_path):
    write_blocks(tmp_path)
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(ModelError, match="noise.txt"):
        block_parameters(tmp_path)


def test_block_result_garbled_fails(tmp_path):
    write_blocks(tmp_path)
    text = (tmp_path / "integrators.txt").read_text().replace("x1u_re1 ", "x1u_re1 -1.2e", 1)
    (tmp_path / "integrators.txt").write_text(text)
    with pytest.raises(ModelError, match="integrators.txt"):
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
