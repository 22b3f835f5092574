import subprocess
from pathlib import Path

import numpy as np
import pytest

import model_bench as bench
from spice_run import MeasurementError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def write_columns(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


# waveform measurements

def test_crossings_of_a_ramp():
    time_s = np.linspace(0, 10e-9, 101)
    values = np.interp(time_s, [0, 2e-9, 6e-9, 10e-9], [0, 0, 1.8, 0])
    rises = bench.crossings(time_s, values, 0.9, True)
    falls = bench.crossings(time_s, values, 0.9, False)
    assert rises == pytest.approx([4e-9], abs=1e-15)
    assert falls == pytest.approx([8e-9], abs=1e-15)
    assert bench.first_crossing(time_s, values, 0.9, False, 5e-9) == pytest.approx(8e-9, abs=1e-15)
    with pytest.raises(MeasurementError):
        bench.first_crossing(time_s, values, 0.9, True, 5e-9)


def test_currents_read_in_microamps(tmp_path):
    path = tmp_path / "currents.data"
    level = np.arange(0.0, 1.0001, 0.05)
    write_columns(path, ["v-sweep", "cap_v", "fast", "slow"], [level, level, np.full_like(level, 50e-6),
                                                              np.full_like(level, 1.5625e-6)])
    cap_v, fast, slow = bench.read_currents(path)
    assert fast == pytest.approx(np.full_like(level, 50.0))
    assert slow == pytest.approx(np.full_like(level, 1.5625))
    assert cap_v == pytest.approx(level)


def test_a_current_of_the_wrong_sign_fails(tmp_path):
    path = tmp_path / "currents.data"
    level = np.arange(0.0, 1.0001, 0.05)
    write_columns(path, ["v-sweep", "cap_v", "fast", "slow"], [level, level, np.full_like(level, -50e-6),
                                                              np.full_like(level, 1.5625e-6)])
    with pytest.raises(MeasurementError):
        bench.read_currents(path)


def test_reset_resistance(tmp_path):
    path = tmp_path / "reset.data"
    current = np.linspace(-60e-6, 60e-6, 21)
    write_columns(path, ["v-sweep", "switch_v", "reset"], [current * 1e3, 540.0 * current, current])
    assert bench.reset_resistance(path) == pytest.approx(540.0, rel=1e-9)


def test_reset_resistance_of_the_wrong_sign_fails(tmp_path):
    path = tmp_path / "reset.data"
    current = np.linspace(-60e-6, 60e-6, 21)
    write_columns(path, ["v-sweep", "switch_v", "reset"], [current * 1e3, -540.0 * current, current])
    with pytest.raises(MeasurementError):
        bench.reset_resistance(path)


def test_capacitance_takes_each_state_at_its_frequency():
    levels, charge, discharge = bench.read_capacitance(CASES / "model_capacitance.txt")
    assert list(levels) == [0.3, 0.4, 0.5]
    assert charge == pytest.approx([1.27, 1.28, 1.29])
    assert discharge == pytest.approx([1.38, 1.32, 1.28])


@pytest.mark.parametrize("case", ["model_capacitance_garbled.txt", "model_capacitance_one_state.txt"])
def test_bad_capacitance_fails(case):
    with pytest.raises(MeasurementError):
        bench.read_capacitance(CASES / case)


def test_missing_capacitance_fails(tmp_path):
    with pytest.raises(MeasurementError):
        bench.read_capacitance(tmp_path / "model_capacitance.txt")


# comparator: an ideal one with thresholds at +2 and -1.5 mV and a delay of 2 ns + 8 mV / slope
UP, DOWN = 2e-3, -1.5e-3


def ideal_comparator(time_s, difference):
    output = np.zeros_like(time_s)
    state = difference[0] > UP
    pending = None
    for index, (t, value) in enumerate(zip(time_s, difference)):
        if not state and value > UP and (pending is None or pending[1] is False):
            pending = (t + delay_for(time_s, difference, index), True)
            state = True
        elif state and value < DOWN and (pending is None or pending[1] is True):
            pending = (t + delay_for(time_s, difference, index), False)
            state = False
        output[index] = output[index - 1] if index else (VDD if state else 0.0)
        if pending and t >= pending[0]:
            output[index] = VDD if pending[1] else 0.0
    return output


def delay_for(time_s, difference, index):
    slope = abs(np.gradient(difference, time_s)[index])
    return 2e-9 + 8e-3 / slope if slope > 1e5 else 0.0


def comparator_wave(falls=(1.2e6, 2.4e6), rises=(40e6, 4e6)):
    # triangle at 1e4 V/s through both thresholds, then ramps: up to +0.2 V, down to -50 mV
    points = [(0, 0.0), (1e-6, -0.01), (3e-6, 0.01), (5e-6, -0.01), (6e-6, 0.0)]
    t, v = points[-1]
    for rise, fall in zip(rises, falls):
        t += 50e-9
        points.append((t, v))
        t += 0.2 / rise
        v = 0.2
        points.append((t, v))
        t += 0.25 / fall
        v = -0.05
        points.append((t, v))
        t += 2e-9
        v = 0.0
        points.append((t, v))
    points.append((t + 50e-9, 0.0))
    times, values = zip(*points)
    time_s = np.arange(0, points[-1][0], 20e-12)
    difference = np.interp(time_s, times, values)
    return time_s, difference


def test_comparator_thresholds_and_delays():
    time_s, difference = comparator_wave()
    reference = np.full_like(time_s, 0.35)
    output = ideal_comparator(time_s, difference)
    result = bench.comparator_figures(time_s, difference + 0.35, reference, output, VDD)
    assert result["offset_mv"] == pytest.approx(0.25, abs=0.01)
    assert result["hysteresis_mv"] == pytest.approx(3.5, abs=0.01)
    fall = dict(result["fall"])
    for slope in (1.2, 2.4):
        measured = min(fall, key=lambda s: abs(s - slope))
        assert measured == pytest.approx(slope, rel=0.01)
        assert fall[measured] == pytest.approx(2 + 8 / slope, abs=0.03)
    rise = dict(result["rise"])
    for slope in (4.0, 40.0):
        measured = min(rise, key=lambda s: abs(s - slope))
        assert measured == pytest.approx(slope, rel=0.01)
        assert rise[measured] == pytest.approx(2 + 8 / slope, abs=0.03)


def test_comparator_with_a_swapped_output_fails():
    time_s, difference = comparator_wave()
    output = VDD - ideal_comparator(time_s, difference)
    with pytest.raises(MeasurementError):
        bench.comparator_figures(time_s, difference + 0.35, np.full_like(time_s, 0.35), output, VDD)


def test_equal_slopes_are_merged():
    assert bench.merge_slopes([(40.0, 2.4), (1.0, 8.0), (40.4, 2.2)]) == [(1.0, 8.0), (40.2, 2.3)]


# steering edges

def edge(time_s, at, rising, width=50e-12):
    ramp = np.clip((time_s - at) / width + 0.5, 0.0, 1.0) * VDD
    return ramp if rising else VDD - ramp


def steering_wave(delays):
    time_s = np.arange(0, 200e-9, 5e-12)
    start, end, stop = 20e-9, 26e-9, 60e-9
    window = lambda a, b: np.minimum(edge(time_s, a, True), edge(time_s, b, False))
    ps = 1e-12
    return {
        "time": time_s,
        "v(chg)": window(start, end),
        "v(dis)": window(end, stop),
        "v(rstc_b)": window(start, stop),
        "v(fcap_b)": VDD - window(start + delays["fast_on_ps"] * ps, end + delays["fast_off_ps"] * ps),
        "v(scap)": window(end + delays["slow_on_ps"] * ps, stop + delays["slow_off_ps"] * ps),
        "v(rst)": VDD - window(start + delays["reset_off_ps"] * ps, stop + delays["reset_on_ps"] * ps),
    }


DELAYS = {"fast_on_ps": 40.0, "fast_off_ps": 270.0, "slow_on_ps": 82.0, "slow_off_ps": 180.0,
          "reset_on_ps": 106.0, "reset_off_ps": 110.0}


def test_steering_delays():
    cycles = bench.steering_edges(steering_wave(DELAYS), VDD)
    assert len(cycles) == 1
    for name, value in DELAYS.items():
        assert cycles[0][name] == pytest.approx(value, abs=0.01)


def test_steering_gate_of_the_wrong_polarity_fails():
    wave = steering_wave(DELAYS)
    wave["v(fcap_b)"] = VDD - wave["v(fcap_b)"]
    with pytest.raises(MeasurementError):
        bench.steering_edges(wave, VDD)


# the model's equations

def flat_parameters(fast=50.0, slow=1.5625, charge=1.25, discharge=1.25, reset=500.0):
    return {"vstart_v": 0.35, "reset_ohm": reset, "current_v": [0.0, 0.05, 1.0],
            "fast_ua": [fast] * 3, "slow_ua": [0.0, slow, slow], "capacitance_v": [0.2, 1.0],
            "charge_pf": [charge] * 2, "discharge_pf": [discharge] * 2}


def test_model_ramps_at_current_over_capacitance():
    model = bench.AnalogModel(flat_parameters())
    # 50 uA on 1.25 pF is 40 mV/ns, 1.5625 uA is 1.25 mV/ns
    assert model.advance(0.35, 5000.0, True, False, False) == pytest.approx(0.55, abs=1e-9)
    assert model.advance(0.55, 100e3, False, True, False) == pytest.approx(0.425, abs=1e-9)
    assert model.advance(0.55, 1000.0, True, True, False) == pytest.approx(0.55 + 0.03875, abs=1e-9)


def test_model_reset_relaxes_with_r_on_c():
    model = bench.AnalogModel(flat_parameters())
    # tau = 500 ohm x 1.25 pF = 625 ps
    assert model.advance(0.55, 625.0, False, False, True) == pytest.approx(0.35 + 0.2 / np.e, abs=1e-12)


def test_model_discharge_stops_where_the_sink_has_no_compliance():
    model = bench.AnalogModel(flat_parameters())
    assert model.advance(0.35, 1e6, False, True, False) == pytest.approx(model.floor)
    assert 0.0 < model.floor <= 0.05


def test_model_runs_its_events_in_order():
    model = bench.AnalogModel(flat_parameters())
    events = bench.cycle_events(DELAYS, 4000.0, -0.002, 0.003)
    v = model.run(0.35, events, [30.0, 4300.0])
    assert v[0] == pytest.approx(0.35, abs=1e-12)
    # fast on at 40 ps, 2 mV down, and pulled toward 0.375 V (tau 625 ps) until the reset opens at
    # 110 ps; then 40 mV/ns until the slow current joins at 4082 ps, 38.75 mV/ns until the fast
    # one leaves at 4270 ps, 3 mV up, and 1.25 mV/ns down for 30 ps
    v_open = 0.375 - 0.027 * np.exp(-70 / 625)
    expected = v_open + 0.04e-3 * 3972 + 0.03875e-3 * 188 + 0.003 - 1.25e-6 * 30
    assert v[1] == pytest.approx(expected, abs=1e-7)


def test_fitted_steps_come_back():
    parameters = flat_parameters()
    model = bench.AnalogModel(parameters)
    cycles, samples_t, samples_v = [], [], []
    offset = 0.0
    end_steps = {4000.0: -0.004, 8000.0: -0.002}
    for charge_ps, end_step in end_steps.items():
        times = np.arange(0.0, charge_ps + 31000.0, 10.0)
        events = bench.cycle_events(DELAYS, charge_ps, -0.003, end_step)
        samples_t.append((offset + times) * 1e-12)
        samples_v.append(model.run(0.35, events, times))
        cycles.append({"start": offset * 1e-12, "end": (offset + charge_ps) * 1e-12})
        offset += charge_ps + 40000.0
    start, charges, steps, rms = bench.fit_steps(model, DELAYS, cycles, np.concatenate(samples_t),
                                                 np.concatenate(samples_v))
    assert start == pytest.approx(-3.0, abs=1e-3)
    assert charges == pytest.approx([4.0, 8.0])
    assert steps == pytest.approx([-4.0, -2.0], abs=1e-3)
    assert rms < 1e-3


def test_discharge_is_scaled_to_the_ramp():
    parameters = flat_parameters()
    parameters["capacitance_v"] = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 1.0]
    parameters["charge_pf"] = [1.25] * 7
    parameters["discharge_pf"] = [1.25] * 7
    model = bench.AnalogModel(parameters)
    # a ramp as fast as the model above 0.6 V, 1 % slower down to 0.4 V and 2 % slower below
    slope = 1.5625 / 1.25 * 1e6
    level = np.array([0.75, 0.6, 0.4, 0.25])
    time_s = np.concatenate(([0.0], np.cumsum(-np.diff(level) / slope * np.array([1.0, 1.01, 1.02]))))
    dense = np.linspace(0.0, time_s[-1], 4001)
    cap = np.interp(dense, time_s, level)
    table, scales = bench.discharge_scaled(model, dense, cap, 0.0, time_s[-1])
    assert scales == pytest.approx([1.02, 1.01, 1.01, 1.0], rel=1e-4)
    assert table == pytest.approx([1.25 * scale for scale in (1.02, 1.02, 1.015, 1.01, 1.005, 1.0, 1.0)],
                                  rel=1e-4)


def test_a_rising_discharge_ramp_fails():
    model = bench.AnalogModel(flat_parameters())
    time_s = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        bench.discharge_scaled(model, time_s, 0.4 + time_s * 1e6, 0.0, 100e-9)


def test_predicted_trip():
    parameters = full_parameters()
    model = bench.AnalogModel(parameters)
    trip = bench.predicted_trip(model, parameters, DELAYS, 4000.0, 0.0, 0.0, 300000.0)
    # the ramp from 0.35 V: reset pull until 110 ps, fast alone to 4082 ps, both to 4270 ps
    v_open = 0.375 - 0.025 * np.exp(-70 / 625)
    peak = v_open + 0.04e-3 * 3972 + 0.03875e-3 * 188
    threshold = 0.35 + (0.4 - 3.7 / 2) * 1e-3
    # 1.25 mV/ns falls between the table's 1 and 2 mV/ns, in log slope
    delay = 8.4 + (6.8 - 8.4) * np.log(1.25) / np.log(2.0)
    expected = 4270.0 + (peak - threshold) / 1.25e-6 + delay * 1e3 - 4000.0
    assert trip == pytest.approx(expected, abs=60.0)


# parameter file

def full_parameters():
    parameters = flat_parameters()
    parameters.update({
        "comparator_offset_mv": 0.4, "comparator_hysteresis_mv": 3.7, "fast_on_ps": 40.0,
        "fast_off_ps": 270.0, "slow_on_ps": 82.0, "slow_off_ps": 180.0, "reset_on_ps": 106.0,
        "reset_off_ps": 110.0, "fast_on_step_mv": -4.7,
        "comparator_rise_slope_mv_ns": [4.0, 40.0], "comparator_rise_delay_ns": [4.7, 2.3],
        "comparator_fall_slope_mv_ns": [0.5, 1.0, 2.0], "comparator_fall_delay_ns": [10.0, 8.4, 6.8],
        "end_charge_ns": [4.0, 8.0], "end_step_mv": [-5.2, -2.2]})
    return parameters


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    bench.write_parameters(path, full_parameters(), "generated by scripts/model_bench.py at the tt corner")
    assert path.read_text().splitlines()[0].startswith("# generated by scripts/model_bench.py")
    assert bench.read_parameters(path) == full_parameters()


def bad_parameter_file(folder, case):
    path = folder / f"params_{case}.txt"
    bench.write_parameters(path, full_parameters(), "test case")
    lines = path.read_text().splitlines()
    if case == "garbled":
        lines = [line.replace("fast_off_ps 270", "fast_off_ps 27O") for line in lines]
    elif case == "missing":
        lines = [line for line in lines if not line.startswith("slow_ua")]
    elif case == "twice":
        lines.append("reset_ohm 510")
    elif case == "short_table":
        lines = [line.rsplit(" ", 1)[0] if line.startswith("charge_pf") else line for line in lines]
    elif case == "absent":
        path.unlink()
        return path
    path.write_text("\n".join(lines) + "\n")
    return path


BAD_CASES = ["garbled", "missing", "twice", "short_table", "absent"]


@pytest.mark.parametrize("case", BAD_CASES)
def test_bad_parameter_file_fails(tmp_path, case):
    with pytest.raises((MeasurementError, OSError)):
        bench.read_parameters(bad_parameter_file(tmp_path, case))


def test_missing_parameter_is_not_written(tmp_path):
    parameters = full_parameters()
    del parameters["reset_ohm"]
    with pytest.raises(MeasurementError):
        bench.write_parameters(tmp_path / "params.txt", parameters, "test")


# the model's intervals and the agreement

INTERVAL_LINES = """conversion 1 4005.000 37 141958.851
conversion 2 7995.000 69 271382.342
conversion 3 4800.000 44 168640.153
conversion 4 5600.000 50 194931.452
conversion 5 6400.000 57 220776.450
conversion 6 7200.000 63 246277.428
"""


def test_intervals_are_read():
    rows = bench.parse_intervals("model tb\n" + INTERVAL_LINES + "$finish called\n")
    assert [code for _, code, _ in rows] == [37, 69, 44, 50, 57, 63]
    assert rows[1][2] == pytest.approx(271382.342)


@pytest.mark.parametrize("text", [
    INTERVAL_LINES.replace("conversion 6 7200.000 63 246277.428\n", ""),
    INTERVAL_LINES.replace(" 57 ", " 5x7 "),
    INTERVAL_LINES.replace("conversion 5 6400.000 57", "conversion 5 6300.000 57"),
    INTERVAL_LINES.replace(" 44 ", " 128 "),
])
def test_bad_intervals_fail(text):
    with pytest.raises(MeasurementError):
        bench.parse_intervals(text)


TRANSISTOR = [37, 69, 44, 50, 57, 63]


def test_agreement_of_equal_codes_is_zero():
    assert bench.agreement(TRANSISTOR, TRANSISTOR, 4000.0) == 0.0


def test_agreement_calibrates_each_side():
    # one code lower everywhere is an offset that calibration removes
    assert bench.agreement([code - 1 for code in TRANSISTOR], TRANSISTOR, 4000.0) == pytest.approx(0.0)


@pytest.mark.parametrize("index", [2, 5])
def test_agreement_picks_the_worst_interval(index):
    model = list(TRANSISTOR)
    model[index] += 2
    model[7 - index] += 1
    assert bench.agreement(model, TRANSISTOR, 4000.0) == pytest.approx(2.0)


def test_agreement_in_the_transistors_lsb():
    # the model's bin is 4000/33 ps against 125 ps, so its 7.2 ns code, 26 codes above MIN,
    # reads 26 x (1 - 32/33) LSB short
    model = [37, 70, 44, 50, 57, 63]
    assert bench.agreement(model, TRANSISTOR, 4000.0) == pytest.approx(26 / 33)


def test_fraction_agreement():
    transistor = [128000.0, 256000.0, 153600.0, 179200.0, 204800.0, 230400.0]
    model = [trip + 1000.0 for trip in transistor]
    assert bench.fraction_agreement(model, transistor) == pytest.approx(0.0, abs=1e-12)
    model[3] += 2000.0
    # 2 ns of discharge at 32 x 125 ps per LSB
    assert bench.fraction_agreement(model, transistor) == pytest.approx(0.5)


@pytest.mark.parametrize("index", [2, 5])
def test_fraction_agreement_picks_the_worst(index):
    transistor = [128000.0, 256000.0, 153600.0, 179200.0, 204800.0, 230400.0]
    model = list(transistor)
    model[index] -= 4000.0
    model[7 - index] += 1000.0
    assert bench.fraction_agreement(model, transistor) == pytest.approx(1.0)


@pytest.mark.parametrize("side", [0, 1])
def test_agreement_with_a_failed_conversion_fails(side):
    failed = list(TRANSISTOR)
    failed[3] = 127
    codes = [failed, TRANSISTOR] if side == 0 else [TRANSISTOR, failed]
    with pytest.raises(MeasurementError):
        bench.agreement(*codes, 4000.0)


def test_fraction_agreement_with_an_untripped_conversion_fails():
    transistor = [128000.0, 256000.0, 153600.0, 179200.0, 204800.0, 230400.0]
    model = list(transistor)
    model[4] = -1.0
    with pytest.raises(MeasurementError):
        bench.fraction_agreement(model, transistor)


def test_swapped_end_trips_fail():
    transistor = [256000.0, 128000.0, 153600.0, 179200.0, 204800.0, 230400.0]
    with pytest.raises(MeasurementError):
        bench.fraction_agreement(transistor, transistor)


# the model itself, in Icarus

@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "mustra_model_tb.vvp"
    sources = [str(bench.ROOT / source) for source in bench.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, check=True)
    return binary


def test_model_converts_the_intervals(model_binary):
    result = subprocess.run(["vvp", "-n", str(model_binary), f"+model_params={bench.ROOT / 'model/params_tt.txt'}",
                             "+intervals"], capture_output=True, text=True, check=True)
    rows = bench.parse_intervals(result.stdout)
    codes = sorted((delta, code) for delta, code, _ in rows)
    assert all(a[1] < b[1] for a, b in zip(codes, codes[1:]))
    # about 32 codes a period
    assert 29 <= rows[1][1] - rows[0][1] <= 35


@pytest.mark.parametrize("case", BAD_CASES)
def test_model_refuses_a_bad_parameter_file(model_binary, tmp_path, case):
    path = bad_parameter_file(tmp_path, case)
    result = subprocess.run(["vvp", "-n", str(model_binary), f"+model_params={path}", "+intervals"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "model parameters" in result.stdout + result.stderr
