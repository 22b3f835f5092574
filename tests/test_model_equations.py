"""The python copy of the model's equations, which the steering fit uses, against the model in
Icarus on the same parameters, over charges, states and parameter sets."""

import subprocess

import numpy as np
import pytest

import model_bench as bench

TESTBENCH = bench.ROOT / "tests/rtl/model_equations_tb.sv"
TYPICAL = bench.ROOT / "model/params_tt.txt"
# a charge, its discharge and the settling after the reset closes, in ps
CASES = [(4000.0, 140000.0, 6000.0), (5300.0, 180000.0, 6000.0), (6700.0, 230000.0, 6000.0),
         (8000.0, 270000.0, 6000.0), (8000.0, 600000.0, 8000.0)]
TOLERANCE_V = 20e-6


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("equations") / "model_equations_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(bench.ROOT / "model/mustra_analog.sv"),
                    str(TESTBENCH)], check=True)
    return path


def sv_samples(binary, parameters_path, charge_ps, discharge_ps, settle_ps):
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters_path}",
                             f"+charge_ps={charge_ps}", f"+discharge_ps={discharge_ps}",
                             f"+settle_ps={settle_ps}"], capture_output=True, text=True, check=True)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("sample ")]
    if len(rows) < 10:
        raise AssertionError(f"the testbench printed {len(rows)} samples:\n{result.stdout}")
    return np.array([[float(word) for word in row] for row in rows]).T


def python_samples(parameters, times, charge_ps, discharge_ps):
    model = bench.AnalogModel(parameters)
    end_step = np.interp(charge_ps * 1e-3, parameters["end_charge_ns"], parameters["end_step_mv"]) * 1e-3
    stop = charge_ps + discharge_ps
    events = bench.cycle_events(parameters, charge_ps, parameters["fast_on_step_mv"] * 1e-3, end_step)
    events += [(stop + parameters["slow_off_ps"], "slow", False, 0.0),
               (stop + parameters["reset_on_ps"], "reset", True, 0.0)]
    return model.run(parameters["vstart_v"], sorted(events, key=lambda event: event[0]), times)


def skewed(path, tmp_path):
    """The typical file with unequal tables: a capacitance that falls in the charge, a slower sink
    near the bottom, an end step that grows with the charge, and a larger start step."""
    parameters = bench.read_parameters(TYPICAL)
    levels = np.array(parameters["capacitance_v"])
    parameters["charge_pf"] = list(1.4 - 0.3 * (levels - levels[0]))
    parameters["slow_ua"] = list(np.array(parameters["slow_ua"]) * 0.8)
    parameters["end_step_mv"] = list(np.linspace(-1.0, -6.0, len(parameters["end_charge_ns"])))
    parameters["fast_on_step_mv"] = 3.0
    parameters["fast_off_ps"] = 40.0
    bench.write_parameters(path, parameters, "skewed copy of model/params_tt.txt for the equation test")
    return path


@pytest.fixture(params=["typical", "skewed"])
def parameters_path(request, tmp_path):
    return TYPICAL if request.param == "typical" else skewed(tmp_path / "skewed.txt", tmp_path)


@pytest.mark.parametrize("charge_ps, discharge_ps, settle_ps", CASES)
def test_python_equations_follow_the_model(binary, parameters_path, charge_ps, discharge_ps, settle_ps):
    times, sv = sv_samples(binary, parameters_path, charge_ps, discharge_ps, settle_ps)
    python = python_samples(bench.read_parameters(parameters_path), times, charge_ps, discharge_ps)
    worst = int(np.argmax(np.abs(python - sv)))
    assert abs(python[worst] - sv[worst]) < TOLERANCE_V, \
        f"at {times[worst]:.1f} ps the model gives {sv[worst]:.6f} V and the python copy {python[worst]:.6f} V"


def test_a_charge_reaches_its_swing(binary):
    """The samples span the charge, the discharge below the start and the reset back to it."""
    times, sv = sv_samples(binary, TYPICAL, 8000.0, 600000.0, 8000.0)
    assert sv.max() > 0.6
    assert sv[(times > 300000.0) & (times < 600000.0)].min() < 0.3
    assert sv[-1] == pytest.approx(0.35, abs=1e-3)


@pytest.mark.parametrize("field, factor", [("fast_ua", 2.0), ("discharge_pf", 0.5), ("end_step_mv", -1.0),
                                           ("fast_on_step_mv", -1.0), ("reset_ohm", 2.0)])
def test_a_factor_of_two_or_a_sign_is_seen(binary, tmp_path, field, factor):
    """The comparison's tolerance catches a python copy that is off by a factor of 2 or a sign."""
    charge_ps, discharge_ps, settle_ps = CASES[-1]
    times, sv = sv_samples(binary, TYPICAL, charge_ps, discharge_ps, settle_ps)
    parameters = bench.read_parameters(TYPICAL)
    value = parameters[field]
    parameters[field] = [item * factor for item in value] if isinstance(value, list) else value * factor
    python = python_samples(parameters, times, charge_ps, discharge_ps)
    assert np.max(np.abs(python - sv)) > 10 * TOLERANCE_V
