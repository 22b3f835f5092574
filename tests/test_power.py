import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("power", ROOT / "scripts" / "power.py")
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)


def write_columns(path, names, rows):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ready_wave(low_spans, stop, vdd=1.8, edge=50e-12):
    time = [0.0]
    level = [vdd]
    for fall, rise in low_spans:
        time += [fall, fall + edge, rise, rise + edge]
        level += [vdd, 0.0, 0.0, vdd]
    time.append(stop)
    level.append(vdd)
    return np.array(time), np.array(level)


# combination

def test_combine_known_answer():
    total = power.combine(0.25, 0.30, 0.50, 0.3)
    assert total == pytest.approx(0.61, abs=1e-3)


def test_combine_parts_not_swapped():
    assert power.combine(0.25, 0.50, 0.30, 0.3) == pytest.approx(0.69, abs=1e-3)
    assert power.combine(0.30, 0.25, 0.50, 0.3) == pytest.approx(0.625, abs=1e-3)


@pytest.mark.parametrize("parts", [
    (0.25, 0.30, 0.50, 1.2),
    (0.25, 0.30, 0.50, -0.1),
    (-0.25, 0.30, 0.50, 0.3),
    (0.25, float("nan"), 0.50, 0.3),
    (0.25, 0.30, 0.0, 0.3),
])
def test_combine_rejects_bad_parts(parts):
    with pytest.raises(power.MeasurementError):
        power.combine(*parts)


# waveform measurements

def test_supply_power_of_square_current():
    # 1 mA drawn for one half of every 4 ns period, as ngspice signs it
    time = np.arange(0, 40.001e-9, 1e-12)
    current = np.where((time % 4e-9) < 2e-9, -1e-3, 0.0)
    wave = {"time": time, "i(vdd)": current}
    assert power.supply_mw(wave, 1.8, 4e-9, 36e-9) == pytest.approx(0.9, rel=2e-3)


def test_average_interpolates_window_ends():
    time = np.array([0.0, 10.0])
    values = np.array([0.0, 10.0])
    assert power.average(time, values, 2.5, 7.5) == pytest.approx(5.0)
    assert power.average(time, values, 0.0, 2.0) == pytest.approx(1.0)


def test_window_outside_run_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(power.MeasurementError):
        power.average(time, time, 0.5, 3.0)
    with pytest.raises(power.MeasurementError):
        power.average(time, time, 1.5, 1.5)


def test_busy_fraction_known_answer():
    time, ready = ready_wave([(100e-9, 400e-9)], 1000e-9)
    assert power.fraction_below(time, ready, 0.9, 0, 1000e-9) == pytest.approx(0.3, abs=1e-4)


def test_busy_fraction_both_orders():
    early, ready_early = ready_wave([(100e-9, 250e-9), (600e-9, 900e-9)], 1000e-9)
    late, ready_late = ready_wave([(100e-9, 400e-9), (600e-9, 750e-9)], 1000e-9)
    assert power.fraction_below(early, ready_early, 0.9, 0, 1000e-9) == pytest.approx(0.45, abs=1e-4)
    assert power.fraction_below(late, ready_late, 0.9, 0, 1000e-9) == pytest.approx(0.45, abs=1e-4)
    assert power.fraction_below(late, ready_late, 0.9, 0, 500e-9) == pytest.approx(0.6, abs=1e-4)


def test_crossings_count_edges():
    time, ready = ready_wave([(100e-9, 250e-9), (600e-9, 900e-9)], 1000e-9)
    assert power.crossings(time, ready, 0.9, 0, 1000e-9, rising=False) == 2
    assert power.crossings(time, ready, 0.9, 0, 1000e-9, rising=True) == 2
    assert power.crossings(time, ready, 0.9, 0, 500e-9, rising=True) == 1


# simulation output

NAMES = ["i(vdd)", "v(ready)"]


def test_read_columns(tmp_path):
    path = tmp_path / "top.data"
    write_columns(path, NAMES, [(0, -1e-4, 1.8), (1e-9, -2e-4, 1.8), (2e-9, -3e-4, 0.0)])
    wave = power.read_columns(path, NAMES)
    assert list(wave["i(vdd)"]) == pytest.approx([-1e-4, -2e-4, -3e-4])
    assert wave["time"][-1] == pytest.approx(2e-9)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(power.MeasurementError):
        power.read_columns(tmp_path / "top.data", NAMES)


@pytest.mark.parametrize("text", [
    "",
    "time i(vdd) v(ready)\n",
    "time i(vdd) v(ready)\n0 -1e-4 1.8\n1e-9 -1e-4\n2e-9 -1e-4 1.8\n",
    "time i(vdd) v(ready)\n0 -1e-4 1.8\n1e-9 garbage 1.8\n2e-9 -1e-4 1.8\n",
    "time i(vdd) v(ready)\n0 -1e-4 1.8\n1e-9 nan 1.8\n2e-9 -1e-4 1.8\n",
    "time i(vdd) v(dis)\n0 -1e-4 1.8\n1e-9 -1e-4 1.8\n2e-9 -1e-4 1.8\n",
    "time i(vdd) v(ready)\n0 -1e-4 1.8\n2e-9 -1e-4 1.8\n1e-9 -1e-4 1.8\n",
])
def test_read_columns_garbled(tmp_path, text):
    path = tmp_path / "top.data"
    path.write_text(text)
    with pytest.raises(power.MeasurementError):
        power.read_columns(path, NAMES)


# synthesised netlist

KIT = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 VGND D Q VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""


def synthetic_module():
    return {"modules": {"mustra_ctrl": {
        "ports": {"clk": {"direction": "input", "bits": [2]},
                  "rst_n": {"direction": "input", "bits": [3]},
                  "q": {"direction": "output", "bits": [4, 5]}},
        "cells": {
            "$flop": {"type": "sky130_fd_sc_hd__dfrtp_1",
                      "connections": {"CLK": [2], "D": ["1"], "RESET_B": [3], "Q": [6]}},
            "$inv": {"type": "sky130_fd_sc_hd__inv_1",
                     "connections": {"A": [6], "Y": [4]}},
            "$inv2": {"type": "sky130_fd_sc_hd__inv_1",
                      "connections": {"A": [4], "Y": [5]}},
        },
        "netnames": {"seen": {"hide_name": 0, "bits": [6]},
                     "$auto": {"hide_name": 1, "bits": [6]}},
    }}}


def test_logic_netlist(tmp_path):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "ctrl.json").write_text(json.dumps(synthetic_module()))
    netlist, library, count = power.logic_netlist(tmp_path / "ctrl.json", tmp_path / "kit.spice")
    lines = netlist.splitlines()
    assert count == 3
    assert lines[0] == ".subckt mustra_ctrl_cells VPWR VGND clk rst_n q_0 q_1"
    assert "x0 clk VPWR rst_n VGND VGND VPWR VPWR seen sky130_fd_sc_hd__dfrtp_1" in lines
    assert "x1 seen VGND VGND VPWR VPWR q_0 sky130_fd_sc_hd__inv_1" in lines
    assert "cw_seen seen VGND 4f" in lines
    assert "cw_clk clk VGND 2f" in lines
    assert "sky130_fd_sc_hd__clkbuf_4" in library
    assert "ad=0.169 as=0.169 pd=1.82 ps=1.82" in library


def test_logic_netlist_unknown_cell(tmp_path):
    module = synthetic_module()
    module["modules"]["mustra_ctrl"]["cells"]["$inv"]["type"] = "sky130_fd_sc_hd__nand9_1"
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "ctrl.json").write_text(json.dumps(module))
    with pytest.raises(power.MeasurementError):
        power.logic_netlist(tmp_path / "ctrl.json", tmp_path / "kit.spice")


def test_codes_at_ready():
    time, ready = ready_wave([(100e-9, 400e-9), (600e-9, 900e-9)], 1000e-9)
    wave = {"time": time, "v(ready)": ready}
    # code 66 after the first conversion, 35 after the second
    for bit, vector in zip(range(6, -1, -1), power.CODE_VECTORS):
        first, second = (66 >> bit) & 1, (35 >> bit) & 1
        wave[vector] = np.interp(time, [0, 300e-9, 300.05e-9, 800e-9, 800.05e-9, 1000e-9],
                                 [1.8, 1.8, 1.8 * first, 1.8 * first, 1.8 * second, 1.8 * second])
    assert power.codes_at_ready(wave, 1.8, 0, 1000e-9) == [66, 35]
