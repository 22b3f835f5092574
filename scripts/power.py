#!/usr/bin/env python3
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_run import MeasurementError, deck_text, read_columns, run, simulate, top_netlist  # noqa: E402

BENCHES = Path(__file__).resolve().parents[1] / "benches"
LOGIC_DECK = BENCHES / "power_logic.sp"
TOP_DECK = BENCHES / "power_top.sp"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
CODE_VECTORS = [f"v(code{bit})" for bit in range(6, -1, -1)]
OVERFLOW = 127
TOP_HITS = ["hit1_time", "hit2_time"]

# the kit's cell netlists carry no junction areas, so every transistor gets a
# drain and a source this long (contacted diffusion of an hd cell) to avoid
# undercharging the internal clock nodes
DIFFUSION_UM = 0.26

# wire estimate per pin on a net of the synthesised logic (no placement yet)
WIRE_FF_PER_PIN = 2.0

# bench decks

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def deck_parameters(path, names):
    # plain numbers from the deck's own .param lines: times and windows
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such deck")
    given = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] != [".param"]:
            continue
        for assignment in words[1:]:
            name, _, text = assignment.partition("=")
            if name in names and name in given:
                raise MeasurementError(f"{path}: {name} is set twice")
            given[name] = text
    values = {}
    for name in names:
        if name not in given:
            raise MeasurementError(f"{path}: no .param {name}")
        match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?",
                             given[name].lower())
        if not match:
            raise MeasurementError(f"{path}: {name}={given[name]} is not a plain number")
        values[name] = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    return values


# waveform measurements

def _window(time, values, start, stop):
    if not (stop > start):
        raise MeasurementError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    edge_values = np.interp([start, stop], time, values)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([edge_values[0]], values[inside], [edge_values[1]]))
    return window_time, window_values


def average(time, values, start, stop):
    # trapezoidal, as the simulator integrates
    window_time, window_values = _window(time, values, start, stop)
    area = np.sum(np.diff(window_time) * (window_values[1:] + window_values[:-1]) / 2)
    return area / (stop - start)


def fraction_below(time, values, threshold, start, stop):
    window_time, window_values = _window(time, values, start, stop)
    below = 0.0
    for t0, t1, v0, v1 in zip(window_time[:-1], window_time[1:],
                              window_values[:-1], window_values[1:]):
        low0, low1 = v0 < threshold, v1 < threshold
        if low0 and low1:
            below += t1 - t0
        elif low0 != low1:
            crossing = t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)
            below += (crossing - t0) if low0 else (t1 - crossing)
    return below / (stop - start)


def crossings(time, values, threshold, start, stop, rising=True):
    window_time, window_values = _window(time, values, start, stop)
    high = window_values > threshold
    if rising:
        return int(np.count_nonzero(~high[:-1] & high[1:]))
    return int(np.count_nonzero(high[:-1] & ~high[1:]))


def codes_at_ready(wave, vdd, start, stop, settle=1e-9):
    time, ready = _window(wave["time"], wave["v(ready)"], start, stop)
    high = ready > vdd / 2
    rises = time[1:][~high[:-1] & high[1:]]
    codes = []
    for rise in rises:
        code = 0
        for vector in CODE_VECTORS:
            level = np.interp(rise + settle, wave["time"], wave[vector])
            if abs(level - vdd / 2) < vdd / 4:
                raise MeasurementError(f"{vector} at {level:.3f} V after READY rose")
            code = 2 * code + int(level > vdd / 2)
        codes.append(code)
    return codes


def combine(analog_mw, logic_idle_mw, logic_count_mw, busy):
    for name, value in (("analog", analog_mw), ("logic idle", logic_idle_mw),
                        ("logic counting", logic_count_mw)):
        if not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"{name} power {value} mW is not a positive number")
    if not 0.0 <= busy <= 1.0:
        raise MeasurementError(f"busy fraction {busy} lies outside 0 to 1")
    return analog_mw + logic_idle_mw * (1.0 - busy) + logic_count_mw * busy


def supply_mw(wave, vdd, start, stop):
    # ngspice reports a source's current flowing in at its positive node
    return -vdd * average(wave["time"], wave["i(vdd)"], start, stop) * 1e3


# synthesised logic as kit cells

def synthesise(work):
    synth_dir = work / "synth"
    environment = dict(os.environ, SYNTH_DIR=str(synth_dir))
    run(["yosys", "-q", "-l", str(work / "synth.log"), "-c", "scripts/synth.tcl"],
        environment, "synthesis")
    return synth_dir / "mustra_ctrl.json"


def kit_subcircuits(path):
    cells = {}
    name = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            cells[name] = [line]
        elif name:
            cells[name].append(line)
            if words[:1] == [".ends"]:
                name = None
    return cells


def with_junctions(lines):
    out = []
    for line in lines:
        match = re.search(r"\bw=([0-9.e+-]+)u\b", line)
        if line.startswith("X") and "fet_01v8" in line and match:
            width = float(match.group(1)) * 1e-6
            area = width * DIFFUSION_UM
            perimeter = 2 * (width + DIFFUSION_UM)
            line += f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        out.append(line)
    return out


def logic_netlist(json_path, kit_path):
    module = json.loads(Path(json_path).read_text())["modules"]["mustra_ctrl"]
    kit = kit_subcircuits(kit_path)

    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            net = name if len(port["bits"]) == 1 else f"{name}_{index}"
            if bit in names:
                raise MeasurementError(f"ports {names[bit]} and {net} share one net")
            names[bit] = net
    for name, net in module["netnames"].items():
        if net["hide_name"]:
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = re.sub(r"\W", "_", name if len(net["bits"]) == 1 else f"{name}_{index}")

    def net_of(bit):
        if bit == "0":
            return "VGND"
        if bit == "1":
            return "VPWR"
        if not isinstance(bit, int):
            raise MeasurementError(f"undriven bit {bit!r} in the synthesised netlist")
        return names.setdefault(bit, f"n{bit}")

    ports = []
    for name, port in module["ports"].items():
        ports += [net_of(bit) for bit in port["bits"]]
    lines = [".subckt mustra_ctrl_cells VPWR VGND " + " ".join(ports)]
    pins_on = {}
    used = set()
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            raise MeasurementError(f"{kind} is not in the kit's cell netlists")
        used.add(kind)
        connections = []
        for pin in kit[kind][0].split()[2:]:
            if pin in SUPPLY_PINS:
                connections.append(SUPPLY_PINS[pin])
                continue
            if pin not in cell["connections"]:
                raise MeasurementError(f"{name}: pin {pin} of {kind} is not connected")
            net = net_of(cell["connections"][pin][0])
            pins_on[net] = pins_on.get(net, 0) + 1
            connections.append(net)
        lines.append(f"x{index} " + " ".join(connections) + f" {kind}")

    for net, count in sorted(pins_on.items()):
        if net not in SUPPLY_PINS.values():
            lines.append(f"cw_{net} {net} VGND {WIRE_FF_PER_PIN * count:g}f")
    lines.append(".ends")

    library = []
    for kind in sorted(used | {"sky130_fd_sc_hd__clkbuf_4"}):
        library += with_junctions(kit[kind])
    return "\n".join(lines) + "\n", "\n".join(library) + "\n", len(module["cells"])


def logic_power(work, header, vdd):
    json_path = synthesise(work)
    netlist, library, cell_count = logic_netlist(json_path, Path(os.environ["PDK_ROOT"]) / KIT_CELLS)
    (work / "mustra_ctrl_cells.spice").write_text(netlist)
    (work / "kit_cells.spice").write_text(library)
    deck = deck_text(LOGIC_DECK, [header, work / "kit_cells.spice", work / "mustra_ctrl_cells.spice"])
    timing = deck_parameters(LOGIC_DECK, ["period", "stop_time", "idle_start", "idle_stop",
                                          "count_start", "count_stop"])
    seconds = simulate(work, "logic", deck)

    names = ["i(vdd)", "v(ready)", "v(dis)", "v(xctrl.count_0)"]
    wave = read_columns(work / "logic.data", names)
    time = wave["time"]
    idle = (timing["idle_start"], timing["idle_stop"])
    count = (timing["count_start"], timing["count_stop"])
    half = vdd / 2
    if fraction_below(time, wave["v(ready)"], half, *idle) > 0 or \
            fraction_below(time, wave["v(dis)"], half, *idle) < 1:
        raise MeasurementError("the logic is not idle in its idle window")
    if fraction_below(time, wave["v(ready)"], half, *count) < 1 or \
            fraction_below(time, wave["v(dis)"], half, *count) > 0:
        raise MeasurementError("the logic is not discharging in its counting window")
    cycles = round((count[1] - count[0]) / timing["period"])
    toggles = crossings(time, wave["v(xctrl.count_0)"], half, *count)
    if toggles != cycles // 2:
        raise MeasurementError(f"counter bit 0 rose {toggles} times in {cycles} cycles")

    idle_mw = supply_mw(wave, vdd, *idle)
    count_mw = supply_mw(wave, vdd, *count)
    print(f"logic: {cell_count} kit cells from Yosys (tt Liberty), simulated as transistors "
          f"for {timing['stop_time'] * 1e9:g} ns in {seconds:.0f} CPU s; idle window "
          f"{idle[0] * 1e9:g} to {idle[1] * 1e9:g} ns, counting window "
          f"{count[0] * 1e9:g} to {count[1] * 1e9:g} ns")
    return idle_mw, count_mw


# whole circuit

def analog_power(work, header, netlist, vdd):
    top = top_netlist(work, netlist)
    deck = deck_text(TOP_DECK, [header, netlist, top])
    timing = deck_parameters(TOP_DECK, ["stop_time", "window_start", "window_stop"] + TOP_HITS)
    seconds = simulate(work, "top", deck)

    wave = read_columns(work / "top.data", ["i(vdd)", "v(ready)"] + CODE_VECTORS)
    window = (timing["window_start"], timing["window_stop"])
    hits = [timing[name] for name in TOP_HITS]
    if not all(window[0] < hit < window[1] for hit in hits):
        raise MeasurementError("a hit lies outside the window")
    falls = crossings(wave["time"], wave["v(ready)"], vdd / 2, *window, rising=False)
    rises = crossings(wave["time"], wave["v(ready)"], vdd / 2, *window, rising=True)
    if falls != len(hits) or rises != len(hits):
        raise MeasurementError(f"READY fell {falls} and rose {rises} times for {len(hits)} hits")
    codes = codes_at_ready(wave, vdd, *window)
    if OVERFLOW in codes:
        raise MeasurementError(f"a conversion returned {OVERFLOW}: codes {codes}")
    busy = fraction_below(wave["time"], wave["v(ready)"], vdd / 2, *window)
    analog_mw = supply_mw(wave, vdd, *window)
    print(f"analog: cells/mustra_top.spice with the logic through d_cosim, simulated for "
          f"{timing['stop_time'] * 1e9:g} ns in {seconds:.0f} CPU s; VDD power and READY low over "
          f"{window[0] * 1e9:g} to {window[1] * 1e9:g} ns, hits at "
          + ", ".join(f"{hit * 1e9:g}" for hit in hits) + " ns, codes "
          + ", ".join(str(code) for code in codes))
    return analog_mw, busy


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/power")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        idle_mw, count_mw = logic_power(work, header, vdd)
        print(f"logic_idle_mw = {idle_mw:.4f}")
        print(f"logic_count_mw = {count_mw:.4f}")
        analog_mw, busy = analog_power(work, header, netlist, vdd)
        print(f"analog_mw = {analog_mw:.4f}")
        print(f"busy_fraction = {busy:.4f}")
        total = combine(analog_mw, idle_mw, count_mw, busy)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("total: analog + logic idle x (1 - busy) + logic counting x busy")
    print(f"total_mw = {total:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
