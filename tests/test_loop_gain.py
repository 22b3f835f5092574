import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from loop_gain import LoopError, figures, loop_gain, margins, read_injections, read_points

CASES = Path(__file__).resolve().parent / "cases"


def amplifier(s, gain=1000.0, pole_hz=10e3):
    return gain / (1 + s / (2 * np.pi * pole_hz))


def injections(frequency, gain, output, gate):
    """v(dump), v(fb) of a unit series voltage and i(vinj) of a unit current into the gate's side,
    for an amplifier -gain(s) behind the impedance output, loaded by gate beyond the break."""
    ratio = output / gate
    v_fb = 1 / (1 + gain + ratio)
    v_dump = v_fb - 1
    v_junction = 1 / (1 / gate + (1 + gain) / output)
    i_series = -(1 + gain) * v_junction / output
    return v_dump, v_fb, i_series


def two_pole(frequency, output_ohms=10e3, load=3e-12):
    s = 2j * np.pi * frequency
    gain = amplifier(s)
    # dump's own load lies inside the output impedance, the gate's beyond the break
    output = output_ohms / (1 + s * output_ohms * (load - 2e-12))
    gate = 1 / (s * 2e-12)
    return gain, output, gate, gain * gate / (output + gate)


def exact_margin(true_gain):
    """Phase margin of a loop gain function of frequency, found by root search."""
    unity = brentq(lambda f: abs(true_gain(f)) - 1, 1e3, 1e10)
    return unity, 180 + np.degrees(np.angle(true_gain(unity)))


def write_sweep(path, frequency, v_dump, v_fb, i_series):
    rows = []
    for f, a, b, c in zip(frequency, v_dump, v_fb, i_series):
        rows.append(f"{f:.10e} {a.real:.10e} {a.imag:.10e} {f:.10e} {b.real:.10e} {b.imag:.10e} "
                    f"{f:.10e} {c.real:.10e} {c.imag:.10e}")
    path.write_text("\n".join(rows) + "\n")


FREQUENCY = np.logspace(3, 10, 351)


def sweep_file(tmp_path, name, output_ohms=10e3, load=3e-12):
    gain, output, gate, _ = two_pole(FREQUENCY, output_ohms, load)
    path = tmp_path / name
    write_sweep(path, FREQUENCY, *injections(FREQUENCY, gain, output, gate))
    return path


def test_double_injection_keeps_the_gate_load():
    gain, output, gate, true = two_pole(FREQUENCY)
    measured = loop_gain(*injections(FREQUENCY, gain, output, gate))
    assert np.allclose(measured, true, rtol=1e-9)

    unity, phase_margin, _ = margins(FREQUENCY, measured)
    exact_unity, exact_phase = exact_margin(lambda f: two_pole(np.array([f]))[3][0])
    assert unity == pytest.approx(exact_unity, rel=2e-3)
    assert phase_margin == pytest.approx(exact_phase, abs=0.05)
    assert 40 < phase_margin < 70


def test_the_voltage_injection_alone_is_not_the_loop_gain():
    gain, output, gate, true = two_pole(FREQUENCY)
    v_dump, v_fb, _ = injections(FREQUENCY, gain, output, gate)
    assert not np.allclose(-v_dump / v_fb, true, rtol=1e-2)


def test_a_sign_error_in_the_current_injection_shows():
    gain, output, gate, true = two_pole(FREQUENCY)
    v_dump, v_fb, i_series = injections(FREQUENCY, gain, output, gate)
    wrong = loop_gain(v_dump, v_fb, -i_series)
    assert not np.allclose(wrong, true, rtol=1e-2)


def test_a_loop_of_the_wrong_sign_reads_a_negative_margin():
    _, _, _, true = two_pole(FREQUENCY)
    _, right, _ = margins(FREQUENCY, true)
    _, wrong, _ = margins(FREQUENCY, -true)
    assert wrong == pytest.approx(right - 180, abs=1e-6)


def test_low_frequency_phase_does_not_move_the_margin():
    # a pole-zero pair between 100 khz and 1 mhz takes the phase below -120 deg there, far below
    # the crossover
    _, _, _, true = two_pole(FREQUENCY)
    s = 2j * np.pi * FREQUENCY
    doublet = true * (1 + s / (2 * np.pi * 1e6)) / (1 + s / (2 * np.pi * 1e5))
    assert np.degrees(np.angle(doublet[FREQUENCY < 1e6])).min() < -120
    unity, phase_margin, _ = margins(FREQUENCY, doublet)
    exact_unity, exact_phase = exact_margin(
        lambda f: two_pole(np.array([f]))[3][0] * (1 + 1j * f / 1e6) / (1 + 1j * f / 1e5))
    assert unity == pytest.approx(exact_unity, rel=2e-3)
    assert phase_margin == pytest.approx(exact_phase, abs=0.05)


def test_a_sweep_that_ends_above_unity_gain_fails():
    _, _, _, true = two_pole(FREQUENCY)
    with pytest.raises(LoopError, match="highest frequency"):
        margins(FREQUENCY[:150], true[:150])
    with pytest.raises(LoopError, match="lowest frequency"):
        margins(FREQUENCY, true / 1e6)


def test_gain_margin_where_the_phase_turns():
    s = 2j * np.pi * FREQUENCY
    three_poles = 1000 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 2e7)) ** 2)
    _, _, gain_margin = margins(FREQUENCY, three_poles)
    turn = brentq(lambda f: np.arctan(f / 1e4) + 2 * np.arctan(f / 2e7) - np.pi, 1e6, 1e9)
    exact = -20 * np.log10(abs(1000 / ((1 + 1j * turn / 1e4) * (1 + 1j * turn / 2e7) ** 2)))
    assert gain_margin == pytest.approx(exact, abs=0.05)
    assert margins(FREQUENCY, two_pole(FREQUENCY)[3])[2] is None


def points_file(tmp_path, lines):
    (tmp_path / "loop_points.txt").write_text("\n".join(["state level data"] + lines) + "\n")
    return read_points(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_either_order(tmp_path, order):
    # a slower output (larger output resistance) lowers the margin
    sweep_file(tmp_path, "good.txt", output_ohms=5e3)
    sweep_file(tmp_path, "bad.txt", output_ohms=20e3)
    sweep_file(tmp_path, "idle.txt")
    sweep_file(tmp_path, "charge.txt")
    discharge = ["discharge 0.70 bad.txt", "discharge 0.45 good.txt"][::order]
    result = figures(points_file(tmp_path, ["idle 0.35 idle.txt", "charge 0.35 charge.txt"] + discharge))
    good = margins(*_gain(tmp_path / "good.txt"))[1]
    bad = margins(*_gain(tmp_path / "bad.txt"))[1]
    assert bad < good - 1
    assert result["pm_discharge_deg"] == pytest.approx(bad)
    assert result["pm_discharge_level_v"] == pytest.approx(0.70)
    assert result["phase_margin_deg"] == pytest.approx(bad)
    assert result["pm_discharge_peak_deg"] == pytest.approx(bad)


def test_the_peak_is_the_highest_discharge_level(tmp_path):
    sweep_file(tmp_path, "good.txt", output_ohms=5e3)
    sweep_file(tmp_path, "bad.txt", output_ohms=20e3)
    result = figures(points_file(tmp_path, ["idle 0.35 good.txt", "charge 0.35 good.txt",
                                            "discharge 0.45 bad.txt", "discharge 0.70 good.txt"]))
    assert result["pm_discharge_peak_deg"] == pytest.approx(margins(*_gain(tmp_path / "good.txt"))[1])
    assert result["pm_discharge_deg"] < result["pm_discharge_peak_deg"] - 1


def _gain(path):
    frequency, v_dump, v_fb, i_series = read_injections(path)
    return frequency, loop_gain(v_dump, v_fb, i_series)


def test_every_state_must_be_there(tmp_path):
    sweep_file(tmp_path, "a.txt")
    with pytest.raises(LoopError, match="idle"):
        figures(points_file(tmp_path, ["charge 0.35 a.txt", "discharge 0.7 a.txt"]))


@pytest.mark.parametrize("lines, message", [
    (None, "missing"),
    ([], "no points"),
    (["discharge high a.txt"], "not a number"),
    (["reset 0.35 a.txt"], "not a point"),
    (["discharge 0.7"], "not a point"),
])
def test_bad_point_lists_fail(tmp_path, lines, message):
    if lines is not None:
        (tmp_path / "loop_points.txt").write_text("\n".join(["state level data"] + lines) + "\n")
    with pytest.raises(LoopError, match=message):
        read_points(tmp_path)


def test_a_list_without_its_header_fails(tmp_path):
    (tmp_path / "loop_points.txt").write_text("idle 0.35 a.txt\n")
    with pytest.raises(LoopError, match="header"):
        read_points(tmp_path)


def test_bad_sweeps_fail(tmp_path):
    path = sweep_file(tmp_path, "a.txt")
    lines = path.read_text().splitlines()
    with pytest.raises(LoopError, match="missing"):
        read_injections(tmp_path / "none.txt")
    (tmp_path / "cut.txt").write_text("\n".join(lines[:5] + [lines[5][:40]]) + "\n")
    with pytest.raises(LoopError, match="columns"):
        read_injections(tmp_path / "cut.txt")
    (tmp_path / "text.txt").write_text("\n".join(lines[:5] + ["nan? x y"]) + "\n")
    with pytest.raises(LoopError, match="not numbers"):
        read_injections(tmp_path / "text.txt")
    skewed = lines[1].split()
    skewed[6] = "2.0e3"
    (tmp_path / "skew.txt").write_text("\n".join([lines[0], " ".join(skewed)] + lines[2:]) + "\n")
    with pytest.raises(LoopError, match="different frequencies"):
        read_injections(tmp_path / "skew.txt")
    (tmp_path / "one.txt").write_text(lines[0] + "\n")
    with pytest.raises(LoopError, match="fewer than two"):
        read_injections(tmp_path / "one.txt")


def test_ngspice_injections_of_a_known_loop(tmp_path):
    """The deck's two runs through ngspice, against the loop's gain worked out by hand."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / "loop_injection.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "loop_injection.sp"], cwd=tmp_path, check=True, capture_output=True,
                   env={"PATH": subprocess.os.environ["PATH"], "SPICE_USERINIT_DIR": str(tmp_path)})
    (state, level, path), = read_points(tmp_path)
    frequency, measured = _gain(path)
    s = 2j * np.pi * frequency
    # -1000 with its pole, 10 kohm onto dump's 1 pF and the gate's 2 pF
    true = amplifier(s, pole_hz=1 / (2 * np.pi * 1e3 * 15.9155e-9)) / (1 + s * 10e3 * 3e-12)
    assert np.allclose(measured, true, rtol=1e-4)
    _, phase_margin, _ = margins(frequency, measured)
    _, exact = exact_margin(lambda f: amplifier(2j * np.pi * f) / (1 + 2j * np.pi * f * 10e3 * 3e-12))
    assert phase_margin == pytest.approx(exact, abs=0.05)
