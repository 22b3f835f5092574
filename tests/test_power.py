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


# bench decks

def test_deck_parameters_known_answer(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.param period=4n edge=60p\n.param hit_time=65.3n\n"
                    ".param stop_time=2.1u level=0.35 big=2meg\nvdd vdd 0 {vdd}\n")
    values = power.deck_parameters(deck, ["period", "edge", "hit_time", "stop_time", "level", "big"])
    assert values["period"] == pytest.approx(4e-9)
    assert values["edge"] == pytest.approx(60e-12)
    assert values["hit_time"] == pytest.approx(65.3e-9)
    assert values["stop_time"] == pytest.approx(2.1e-6)
    assert values["level"] == pytest.approx(0.35)
    assert values["big"] == pytest.approx(2e6)


@pytest.mark.parametrize("text", [
    "* bench\n.param period=4n\n",
    "* bench\n.param period=4n hit_time=65.3n\n.param hit_time=66n\n",
    "* bench\n.param period=4n hit_time={period*16}\n",
    "* bench\n.param period=4n hit_time=65.3x\n",
    "* bench\n.param period=4n hit_time=\n",
])
def test_deck_parameters_missing_or_garbled(tmp_path, text):
    deck = tmp_path / "bench.sp"
    deck.write_text(text)
    with pytest.raises(power.MeasurementError):
        power.deck_parameters(deck, ["period", "hit_time"])


def test_deck_parameters_no_deck(tmp_path):
    with pytest.raises(power.MeasurementError):
        power.deck_parameters(tmp_path / "bench.sp", ["period"])


def test_logic_deck_windows():
    # idle between reset and hit, counting after the hit and before the end
    values = power.deck_parameters(power.LOGIC_DECK, [
        "period", "reset_time", "hit_time", "stop_time",
        "idle_start", "idle_stop", "count_start", "count_stop"])
    assert values["reset_time"] < values["idle_start"] < values["idle_stop"] < values["hit_time"]
    assert values["hit_time"] < values["count_start"] < values["count_stop"] < values["stop_time"]
    cycles = (values["count_stop"] - values["count_start"]) / values["period"]
    assert cycles == pytest.approx(round(cycles)) and round(cycles) % 2 == 0


def test_top_deck_window():
    values = power.deck_parameters(power.TOP_DECK, [
        "reset_time", "stop_time", "window_start", "window_stop"] + power.TOP_HITS)
    hits = [values[name] for name in power.TOP_HITS]
    assert values["reset_time"] < values["window_start"] < hits[0] < hits[1]
    assert hits[1] < values["window_stop"] < values["stop_time"]
    # one hit per microsecond, and the window spans whole hit periods
    assert hits[1] - hits[0] == pytest.approx(1e-6)
    assert values["window_stop"] - values["window_start"] == pytest.approx(2e-6)


def test_decks_have_title_and_no_formatting():
    for deck in (power.LOGIC_DECK, power.TOP_DECK):
        text = deck.read_text()
        assert text.startswith("* mustra ")
        assert "{{" not in text and ".include" not in text
