#!/usr/bin/env python3
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_run import MeasurementError, read_columns, run, simulate  # noqa: E402

PERIOD_NS = 4.0
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
CODE_VECTORS = [f"v(code{bit})" for bit in range(6, -1, -1)]
PHY_LOADS = "\n".join(f"c{net} {net} 0 10f" for net in ["ready"] + [f"code{bit}" for bit in range(6, -1, -1)])
OVERFLOW = 127
LEAF_CELLS = ["mustra_bias", "mustra_core", "mustra_buffer", "mustra_comparator", "mustra_drive"]

# the kit's cell netlists carry no junction areas, so every transistor gets a
# drain and a source this long (contacted diffusion of an hd cell) to avoid
# undercharging the internal clock nodes
DIFFUSION_UM = 0.26

# wire estimate per pin on a net of the synthesised logic (no placement yet)
WIRE_FF_PER_PIN = 2.0

# logic windows (ns), whole clock periods after reset
LOGIC_RESET_NS = 10.5
LOGIC_IDLE = (24.0, 64.0)
LOGIC_HIT_NS = 65.3
LOGIC_COUNT = (78.0, 206.0)
LOGIC_STOP_NS = 206.5

# whole circuit, two hit periods
TOP_RESET_NS = 20.5
TOP_HITS_NS = (300.7, 1300.7)
TOP_WINDOW = (100.0, 2100.0)
TOP_STOP_NS = 2100.5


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


LOGIC_DECK = """\
* mustra control logic as kit cells
.include {header}
.include {library}
.include {netlist}

vdd vpwr 0 {{vdd}}

* clock root buffer, which the logic's clock tree pays for
vclk clk_source 0 pulse(0 {{vdd}} {clock_delay}n 60p 60p 1.94n 4n)
rclk clk_source clk_in 500
xclkbuf clk_in 0 0 vpwr vpwr clk sky130_fd_sc_hd__clkbuf_4

vrst rst_source 0 pwl(0 0 {reset}n 0 {reset_end}n {{vdd}})
rrst rst_source rst_n 1k
vhit hit_source 0 pwl(0 0 {hit}n 0 {hit_rise}n {{vdd}} {hit_fall}n {{vdd}} {hit_end}n 0)
rhit hit_source hit 1k
vcomp comp_source 0 pwl(0 0 {comp}n 0 {comp_rise}n {{vdd}})
rcomp comp_source comp 1k

xctrl vpwr 0 clk rst_n hit comp chg dis rstc ready code6 code5 code4 code3 code2 code1 code0 mustra_ctrl_cells

* next stages: drive inputs and the register of the PHY, with their wires
cchg chg 0 10f
cdis dis 0 10f
crstc rstc 0 10f
{phy_loads}

.save i(vdd) v(ready) v(dis) v(xctrl.count_0)
.tran 100p {stop}n

.control
run
set wr_singlescale
set wr_vecnames
wrdata {data} i(vdd) v(ready) v(dis) v(xctrl.count_0)
.endc
.end
"""


def logic_power(work, header, vdd):
    json_path = synthesise(work)
    netlist, library, cell_count = logic_netlist(json_path, Path(os.environ["PDK_ROOT"]) / KIT_CELLS)
    (work / "mustra_ctrl_cells.spice").write_text(netlist)
    (work / "kit_cells.spice").write_text(library)
    deck = LOGIC_DECK.format(
        header=header, library=work / "kit_cells.spice", netlist=work / "mustra_ctrl_cells.spice",
        clock_delay=PERIOD_NS / 2 - 0.03, reset=LOGIC_RESET_NS, reset_end=LOGIC_RESET_NS + 0.06,
        hit=LOGIC_HIT_NS, hit_rise=LOGIC_HIT_NS + 0.06, hit_fall=LOGIC_HIT_NS + 2,
        hit_end=LOGIC_HIT_NS + 2.06, comp=LOGIC_HIT_NS + 1.7, comp_rise=LOGIC_HIT_NS + 1.76,
        stop=LOGIC_STOP_NS, data=work / "logic.data", phy_loads=PHY_LOADS)
    seconds = simulate(work, "logic", deck)

    names = ["i(vdd)", "v(ready)", "v(dis)", "v(xctrl.count_0)"]
    wave = read_columns(work / "logic.data", names)
    time = wave["time"]
    idle = [value * 1e-9 for value in LOGIC_IDLE]
    count = [value * 1e-9 for value in LOGIC_COUNT]
    half = vdd / 2
    if fraction_below(time, wave["v(ready)"], half, *idle) > 0 or \
            fraction_below(time, wave["v(dis)"], half, *idle) < 1:
        raise MeasurementError("the logic is not idle in its idle window")
    if fraction_below(time, wave["v(ready)"], half, *count) < 1 or \
            fraction_below(time, wave["v(dis)"], half, *count) > 0:
        raise MeasurementError("the logic is not discharging in its counting window")
    cycles = round((LOGIC_COUNT[1] - LOGIC_COUNT[0]) / PERIOD_NS)
    toggles = crossings(time, wave["v(xctrl.count_0)"], half, *count)
    if toggles != cycles // 2:
        raise MeasurementError(f"counter bit 0 rose {toggles} times in {cycles} cycles")

    idle_mw = supply_mw(wave, vdd, *idle)
    count_mw = supply_mw(wave, vdd, *count)
    print(f"logic: {cell_count} kit cells from Yosys (tt Liberty), simulated as transistors "
          f"for {LOGIC_STOP_NS:g} ns in {seconds:.0f} CPU s; idle window {LOGIC_IDLE[0]:g} to "
          f"{LOGIC_IDLE[1]:g} ns, counting window {LOGIC_COUNT[0]:g} to {LOGIC_COUNT[1]:g} ns")
    return idle_mw, count_mw


# whole circuit

TOP_DECK = """\
* mustra whole circuit, one hit per microsecond
.include {header}
.include {netlist}
.include {top}

vdd vdd 0 {{vdd}}
* bench reference, drawn from the same supply
iref vdd iref 1.5625u
vstart vstart_source 0 0.35
rstart vstart_source vstart 50

vclk clk_source 0 pulse(0 {{vdd}} {clock_delay}n 60p 60p 1.94n 4n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {reset}n 0 {reset_end}n {{vdd}})
rrst rst_source rst_n 50
vhit hit_source 0 pwl(0 0 {hits})
rhit hit_source hit 50

xtop vdd 0 clk rst_n hit iref vstart ready code6 code5 code4 code3 code2 code1 code0 mustra_top

* register of the PHY
{phy_loads}

.save i(vdd) v(ready) {codes}
.tran 100p {stop}n

.control
run
set wr_singlescale
set wr_vecnames
wrdata {data} i(vdd) v(ready) {codes}
.endc
.end
"""


def hit_pwl(hits_ns, edge_ns=0.06, width_ns=2.0):
    points = []
    for hit in hits_ns:
        points += [(hit, 0), (hit + edge_ns, "{vdd}"), (hit + width_ns, "{vdd}"),
                   (hit + width_ns + edge_ns, 0)]
    return " ".join(f"{time:g}n {level}" for time, level in points)


def top_netlist(work, netlist_path):
    top = Path("cells/mustra_top.spice")
    if not top.is_file():
        raise MeasurementError("cells/mustra_top.spice does not exist yet")
    model = Path("build/rtl/mustra_ctrl_cosim.vvp")
    if not model.is_file():
        raise MeasurementError(f"{model} is missing (make rtl)")
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist_path).read_text(),
                             re.MULTILINE | re.IGNORECASE))
    missing = [cell for cell in LEAF_CELLS if cell not in defined]
    if missing:
        raise MeasurementError("the bench's cell list lacks " + ", ".join(missing))
    text = top.read_text().replace("$ROOT", str(Path.cwd()))
    (work / "mustra_top.spice").write_text(text)
    return work / "mustra_top.spice"


def analog_power(work, header, netlist, vdd):
    top = top_netlist(work, netlist)
    deck = TOP_DECK.format(
        header=header, netlist=netlist, top=top, clock_delay=PERIOD_NS / 2 - 0.03,
        reset=TOP_RESET_NS, reset_end=TOP_RESET_NS + 0.06, hits=hit_pwl(TOP_HITS_NS),
        stop=TOP_STOP_NS, data=work / "top.data", codes=" ".join(CODE_VECTORS), phy_loads=PHY_LOADS)
    seconds = simulate(work, "top", deck)

    wave = read_columns(work / "top.data", ["i(vdd)", "v(ready)"] + CODE_VECTORS)
    window = [value * 1e-9 for value in TOP_WINDOW]
    falls = crossings(wave["time"], wave["v(ready)"], vdd / 2, *window, rising=False)
    rises = crossings(wave["time"], wave["v(ready)"], vdd / 2, *window, rising=True)
    if falls != len(TOP_HITS_NS) or rises != len(TOP_HITS_NS):
        raise MeasurementError(f"READY fell {falls} and rose {rises} times for "
                               f"{len(TOP_HITS_NS)} hits")
    codes = codes_at_ready(wave, vdd, *window)
    if OVERFLOW in codes:
        raise MeasurementError(f"a conversion returned {OVERFLOW}: codes {codes}")
    busy = fraction_below(wave["time"], wave["v(ready)"], vdd / 2, *window)
    analog_mw = supply_mw(wave, vdd, *window)
    print(f"analog: cells/mustra_top.spice with the logic through d_cosim, simulated for "
          f"{TOP_STOP_NS:g} ns in {seconds:.0f} CPU s; VDD power and READY low over "
          f"{TOP_WINDOW[0]:g} to {TOP_WINDOW[1]:g} ns, hits at "
          + ", ".join(f"{hit:g}" for hit in TOP_HITS_NS) + " ns, codes "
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
