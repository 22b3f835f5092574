import os
import sys

import klayout.db as db

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# source and drain stripe between gates, one licon wide
COLUMN = 0.30
TRACK_PITCH = 0.40
TRACK_WIDTH = 0.26

layout = db.Layout()
layout.dbu = 0.001


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(
        db.Box(round(min(x0, x1) * 1000), round(min(y0, y1) * 1000), round(max(x0, x1) * 1000), round(max(y0, y1) * 1000)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))


def place(parent, child, x, y, mirror_x=False, mirror_y=False):
    if mirror_x and mirror_y:
        rotation = db.Trans.R180
    elif mirror_x:
        rotation = db.Trans.M90
    elif mirror_y:
        rotation = db.Trans.M0
    else:
        rotation = db.Trans.R0
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, round(x * 1000), round(y * 1000))))


def contacts_along(length, pitch=0.36, margin=0.06):
    """Centres of 0.17 um cuts along a stripe of this length."""
    count = max(1, int((length - 2 * margin - 0.17) / pitch) + 1)
    span = (count - 1) * pitch
    return [length / 2 - span / 2 + index * pitch for index in range(count)]


# array unit
def array_unit(name, width, length, implant, dummy):
    """One mirror unit with a source/drain column on each side; neighbours share columns.
    An active gate is contacted above the diffusion, a dummy gate below it."""
    cell = layout.create_cell(name)
    right = COLUMN + length
    box(cell, DIFF, 0, 0, right + COLUMN, width)
    box(cell, implant, -0.125, -0.125, right + COLUMN + 0.125, width + 0.125)
    for column in (0, right):
        for y in contacts_along(width):
            square(cell, LICON, column + COLUMN / 2, y, 0.17)
    middle = COLUMN + length / 2
    if dummy:
        box(cell, POLY, COLUMN, -0.495, right, width + 0.13)
        contact = -0.33
        box(cell, NPC, middle - 0.185, -0.515, middle + 0.185, -0.13)
    else:
        box(cell, POLY, COLUMN, -0.13, right, width + 0.66)
        contact = width + 0.485
        box(cell, NPC, middle - 0.185, width + 0.30, middle + 0.185, width + 0.67)
    square(cell, LICON, middle, contact, 0.17)
    box(cell, LI, middle - 0.2, contact - 0.105, middle + 0.2, contact + 0.105)
    square(cell, MCON, middle, contact, 0.17)
    return cell


class Array:
    """Rows of units sharing diffusion, with one met1 track a net across every row and met2 buses down to the channel."""

    def __init__(self, top, prefix, width, length, implant, supply, tracks, rows, bus_x, origin, stripes=(), gates=()):
        self.top, self.width, self.length, self.supply = top, width, length, supply
        # room for the tracks and for 0.27 um between the npc of a dummy's contact and the row below
        self.pitch = width + 1.5
        self.active = array_unit(f"{prefix}_unit", width, length, implant, dummy=False)
        self.dummy = array_unit(f"{prefix}_dummy", width, length, implant, dummy=True)
        self.x0, self.y0 = origin
        # the supply track runs under the dummy gate contacts, low enough to keep them 0.235 um from
        # p-diffusion, and the gate track over the active ones
        self.tracks = {net: -0.315 + index * TRACK_PITCH for index, net in enumerate(tracks)}
        self.tracks[tracks[0]] = -0.33
        self.tracks[tracks[-1]] = width + 0.485
        # switched gates share the gate track, cut into pieces
        for net in gates:
            self.tracks[net] = width + 0.485
        used = [self.tracks[net] for net in tracks[:-1]]
        self.li_span = (-0.415, max(width, max(used) + 0.085))
        self.units = len(rows[0][0])
        self.right = self.units * (COLUMN + length) + COLUMN
        self.bus_x = bus_x
        # an n-tap stripe after each listed row keeps every diffusion within the latch-up distance of a tap
        self.row_y, self.stripe_y, y = [], [], self.y0
        for index in range(len(rows)):
            self.row_y.append(y)
            y += self.pitch
            if index in stripes:
                self.stripe_y.append(y - self.pitch + width + 1.05)
                y += 0.5
        for index, row in enumerate(rows):
            self.draw_row(index, row)
        self.top_y = self.row_y[-1]

    def draw_row(self, index, row):
        """row: (gates, columns), a gate net for each unit (None for a dummy) and a net for each
        source and drain column (None for an inner node that leaves the row on no track)."""
        gates, columns = row
        y = self.row_y[index]
        step = COLUMN + self.length
        for unit, gate in enumerate(gates):
            place(self.top, self.dummy if gate is None else self.active, self.x0 + unit * step, y)
        for column, net in enumerate(columns):
            x = self.x0 + column * step + COLUMN / 2
            box(self.top, LI, x - 0.085, y + self.li_span[0], x + 0.085, y + self.li_span[1])
            if net is not None:
                square(self.top, MCON, x, y + self.tracks[net], 0.17)

        # only the tracks of the drains in this row, to keep the drain nets' wiring capacitance down
        nets = [self.supply, *sorted(set(columns) - {self.supply, None})]
        for net in nets:
            track = y + self.tracks[net]
            box(self.top, MET1, self.x0, track - TRACK_WIDTH / 2, self.x0 + self.right, track + TRACK_WIDTH / 2)
            for bus, x in self.bus_x:
                if bus == net:
                    square(self.top, VIA1, self.x0 + x, track, 0.15)

        # gate track in pieces, one for each run of units on one gate net; dummies between them are passed over
        active = [(unit, gate) for unit, gate in enumerate(gates) if gate is not None]
        runs = []
        for unit, gate in active:
            if runs and runs[-1][0] == gate:
                runs[-1][2] = unit
            else:
                runs.append([gate, unit, unit])
        for number, (gate, first, last) in enumerate(runs):
            left = self.x0 if number == 0 else self.x0 + first * step + COLUMN / 2 + 0.07
            right = self.x0 + self.right if number == len(runs) - 1 else self.x0 + (last + 1) * step + COLUMN / 2 - 0.07
            track = y + self.tracks[gate]
            box(self.top, MET1, left, track - TRACK_WIDTH / 2, right, track + TRACK_WIDTH / 2)
            reached = False
            for bus, x in self.bus_x:
                if bus == gate and left + 0.2 < self.x0 + x < right - 0.2:
                    square(self.top, VIA1, self.x0 + x, track, 0.15)
                    reached = True
            if not reached:
                raise SystemExit(f"{gate} in row {index} reaches no bus")


def paired(row, gate, supply):
    """A row of drain-sharing pairs: one entry a unit, None for a dummy or the drain net of an
    active unit; the column between a pair is the drain and every other column the supply."""
    columns = [supply] * (len(row) + 1)
    for unit in range(1, len(row) - 1, 2):
        if row[unit] is not None:
            columns[unit + 1] = row[unit]
    return [None if drain is None else gate for drain in row], columns


def transistor(name, model, width, length, columns, lvt=False):
    """A single row of fingers, gate bar above the diffusion, every column brought out on met1 with a via below.
    Returns the cell and its pins [(net, x, y of the via)], the gate's pin last."""
    cell = layout.create_cell(name)
    fingers = len(columns) - 1
    step = COLUMN + length
    right = fingers * step + COLUMN
    box(cell, DIFF, 0, 0, right, width)
    box(cell, NSDM if model == "n" else PSDM, -0.125, -0.125, right + 0.125, width + 0.125)
    if lvt:
        box(cell, LVTN, -0.18, -0.18 - 0.13, right + 0.18, width + 0.31)
    pins = []
    for index, net in enumerate(columns):
        x = index * step + COLUMN / 2
        for y in contacts_along(width):
            square(cell, LICON, x, y, 0.17)
            square(cell, MCON, x, y, 0.17)
        box(cell, LI, x - 0.085, -0.1, x + 0.085, width + 0.1)
        box(cell, MET1, x - 0.13, -0.5, x + 0.13, width)
        square(cell, VIA1, x, -0.325, 0.15)
        pins.append((net, x, -0.325))
    centres = [COLUMN + index * step + length / 2 for index in range(fingers)]
    for x in centres:
        box(cell, POLY, x - length / 2, -0.13, x + length / 2, width + 0.30)
        square(cell, LICON, x, width + 0.475, 0.17)
        square(cell, MCON, x, width + 0.475, 0.17)
    bar = (min(COLUMN, centres[0] - 0.165), max(right - COLUMN, centres[-1] + 0.165))
    box(cell, POLY, bar[0], width + 0.30, bar[1], width + 0.65)
    box(cell, NPC, bar[0] - 0.02, width + 0.29, bar[1] + 0.02, width + 0.66)
    box(cell, LI, centres[0] - 0.165, width + 0.37, centres[-1] + 0.165, width + 0.58)
    box(cell, MET1, -0.8, width + 0.345, centres[-1] + 0.145, width + 0.605)
    square(cell, VIA1, -0.625, width + 0.475, 0.15)
    pins.append(("gate", -0.625, width + 0.475))
    return cell, pins


def ring(cell, tap_layer, implant, x0, y0, x1, y1, stripes=()):
    """A 0.41 um tap ring around the box, strapped on li and met1, with horizontal stripes across it."""
    sides = [(x0 - 0.41, y0 - 0.41, x1 + 0.41, y0), (x0 - 0.41, y1, x1 + 0.41, y1 + 0.41),
             (x0 - 0.41, y0, x0, y1), (x1, y0, x1 + 0.41, y1)]
    sides += [(x0 - 0.41, y - 0.205, x1 + 0.41, y + 0.205) for y in stripes]
    for sx0, sy0, sx1, sy1 in sides:
        box(cell, tap_layer, sx0, sy0, sx1, sy1)
        box(cell, implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        horizontal = sx1 - sx0 > sy1 - sy0
        length = (sx1 - sx0) if horizontal else (sy1 - sy0)
        for offset in contacts_along(length - 0.8, pitch=0.5):
            x = sx0 + 0.4 + offset if horizontal else (sx0 + sx1) / 2
            y = (sy0 + sy1) / 2 if horizontal else sy0 + 0.4 + offset
            square(cell, LICON, x, y, 0.17)
            square(cell, MCON, x, y, 0.17)
        cx, cy = (sx0 + sx1) / 2, (sy0 + sy1) / 2
        if horizontal:
            box(cell, LI, sx0, cy - 0.165, sx1, cy + 0.165)
            box(cell, MET1, sx0, cy - 0.165, sx1, cy + 0.165)
        else:
            box(cell, LI, cx - 0.165, sy0 - 0.41, cx + 0.165, sy1 + 0.41)
            box(cell, MET1, cx - 0.165, sy0 - 0.41, cx + 0.165, sy1 + 0.41)


class Channel:
    """Horizontal met3 trunks, one a net; every pin comes in on a met2 stub."""

    def __init__(self, top, nets, y0):
        self.top, self.nets, self.y0 = top, nets, y0
        self.reach = {net: [] for net in nets}
        self.stubs = []

    def y_of(self, net):
        return self.y0 + 0.4 + self.nets.index(net) * 0.8

    def connect(self, net, x, y):
        """A met2 stub from a via1 at (x, y) to the trunk."""
        trunk = self.y_of(net)
        top, bottom = (y + 0.16, trunk - 0.185) if y > trunk else (trunk + 0.185, y - 0.16)
        box(self.top, MET2, x - 0.13, bottom, x + 0.13, top)
        box(self.top, MET2, x - 0.15, trunk - 0.185, x + 0.15, trunk + 0.185)
        square(self.top, VIA2, x, trunk, 0.2)
        self.reach[net].append(x)
        self.stubs.append((net, x, min(top, bottom), max(top, bottom)))

    def draw(self, extend=None):
        extend = extend or {}
        for net in self.nets:
            xs = self.reach[net] + extend.get(net, [])
            y = self.y_of(net)
            box(self.top, MET3, min(xs) - 0.5, y - 0.2, max(xs) + 0.5, y + 0.2)
            label(self.top, MET3, net, min(xs) - 0.3, y)
        for index, (net, x, y0, y1) in enumerate(self.stubs):
            for other, ox, oy0, oy1 in self.stubs[index + 1:]:
                if other != net and abs(ox - x) < 0.44 and oy0 < y1 + 0.15 and y0 < oy1 + 0.15:
                    raise SystemExit(f"met2 stubs of {net} and {other} collide at x = {x:.2f}")


def mim_array(top, x0, y0, cap_y):
    """4 x 4 units of 5.44 um with a ring of dummies on one met3 plate (VSS)."""
    size, gap, margin = 5.44, 2.0, 1.5
    pitch = size + gap
    plate = (x0, y0, x0 + 2 * margin + 5 * pitch + size, y0 + 2 * margin + 5 * pitch + size)
    box(top, MET3, *plate)

    def corner(i, j):
        return x0 + margin + i * pitch, y0 + margin + j * pitch

    for i in range(6):
        for j in range(6):
            cx, cy = corner(i, j)
            box(top, CAPM, cx, cy, cx + size, cy + size)
            if 1 <= i <= 4 and 1 <= j <= 4:
                for a in range(4):
                    for b in range(4):
                        square(top, VIA3, cx + size / 2 + (a - 1.5) * 0.6, cy + size / 2 + (b - 1.5) * 0.6, 0.2)
                square(top, MET4, cx + size / 2, cy + size / 2, 3.0)
                continue
            # dummy top plate to the plate below, at its outer corner
            out_x = -1 if i == 0 else 1 if i == 5 else 0
            out_y = 0 if out_x else (-1 if j == 0 else 1)
            px = cx + 0.8 if out_x <= 0 else cx + size - 0.8
            py = cy + size - 0.8 if out_y >= 0 else cy + 0.8
            for a in (-0.25, 0.25):
                for b in (-0.25, 0.25):
                    square(top, VIA3, px + a, py + b, 0.2)
            vx, vy = px + out_x * 1.9, py + out_y * 1.9
            box(top, MET4, min(px, vx) - 0.5, min(py, vy) - 0.5, max(px, vx) + 0.5, max(py, vy) + 0.5)
            square(top, VIA3, vx, vy, 0.2)
    centre = lambda i, j: (corner(i, j)[0] + size / 2, corner(i, j)[1] + size / 2)
    for j in range(1, 5):
        box(top, MET4, centre(1, j)[0], centre(1, j)[1] - 0.5, centre(4, j)[0], centre(1, j)[1] + 0.5)
    box(top, MET4, centre(1, 1)[0] - 0.5, centre(1, 1)[1], centre(1, 4)[0] + 0.5, centre(1, 4)[1])
    # feed from the CAP trunk, which ends short of the plate, along row 2
    assert abs(centre(1, 2)[1] - cap_y) < 1e-6
    box(top, MET4, x0 - 1.1, cap_y - 0.5, centre(1, 2)[0], cap_y + 0.5)
    square(top, VIA3, x0 - 0.8, cap_y, 0.2)


def main(path):
    top = layout.create_cell("mustra_core")

    # channel order: nmos nets below, pmos nets above
    bits = [4, 3, 2, 1, 0]
    trims = [f"TRIM{bit}" for bit in bits]
    trim_gates = [f"TRIM{bit}_GATE" for bit in bits]
    nets = ["VSS", "VGN", "SD", "VCN", "SC", "SCAP", "SDUMP", "RST", "VSTART", "CAP", "DUMP", *trims, *trim_gates,
            "VGP", "PD", "VCP", "FS", "FCAP_B", "FDUMP_B", "FD0", "FD1", "FD2", "FD3", "VDD"]
    channel_y = 23.5
    channel = Channel(top, nets, channel_y)
    channel_top = channel_y + len(nets) * 0.8

    # nmos array: slow (SD) and transfer (VGP) pairs as A B B A between dummy rows
    slow, transfer = "SD", "VGP"
    nmos_rows = [[None] * 4]
    for drain in (slow, transfer, transfer, slow):
        nmos_rows.append([None, drain, drain, None])
    nmos_rows.append([None] * 4)
    nmos_bus = [(net, 43.1 + k * 0.5) for k, net in enumerate(["VSS", "SD", "VGP", "VGN"])]
    nmos_rows = [paired(row, "VGN", "VSS") for row in nmos_rows]
    nmos = Array(top, "nmos", 1.2, 20, NSDM, "VSS", ["VSS", "SD", "VGP", "VGN"], nmos_rows, nmos_bus, (0, 0))

    # pmos array: 24 rows of six units between dummy rows and dummy ends; units mirror through the
    # centre in pairs, so the base units, the diode and the 8, 4 and 2 unit trim groups share the
    # array's centroid. the one-unit trim and the half unit have no partner, so they sit at the
    # centre, in the two middle rows.
    groups = ["FD0", "FD1", "FD2", "FD3"]
    drains = {}
    order = [(c, r) for r in range(11) for c in range(3)]
    for index, (c, r) in enumerate(order):
        drains[c, r] = drains[2 - c, 23 - r] = groups[index % 4]
    pmos_rows = {}
    for r in [*range(11), *range(13, 24)]:
        pmos_rows[r] = paired([None] + [drains[c, r] for c in range(3) for _ in (0, 1)] + [None], "VGP", "VDD")
    # trim units on the outer columns, where their gate buses pass
    for gate, rows in [("TRIM4_GATE", (2, 8, 15, 21)), ("TRIM3_GATE", (5, 18)), ("TRIM2_GATE", (10,))]:
        for r in rows:
            pmos_rows[r][0][1] = gate
            pmos_rows[23 - r][0][6] = gate
    # middle rows: the diode pairs, the half unit's two units in series with their inner node on no
    # track, and the one-unit trim
    pmos_rows[11] = ([None, "VGP", "VGP", "TRIM0_GATE", "TRIM0_GATE", "VGP", None, None],
                     ["VDD", "VDD", "PD", "VDD", None, "FD1", "VDD", "VDD", "VDD"])
    pmos_rows[12] = ([None, None, "VGP", "TRIM1_GATE", None, "VGP", "VGP", None],
                     ["VDD", "VDD", "VDD", "FD2", "VDD", "VDD", "PD", "VDD", "VDD"])
    dummy_row = ([None] * 8, ["VDD"] * 9)
    pmos_rows = [dummy_row, *(pmos_rows[r] for r in range(24)), dummy_row]
    pmos_nets = ["VDD", "FD0", "FD1", "FD2", "FD3", "PD", "VGP"]
    pmos_bus = [(net, 21.9 + k * 0.5) for k, net in enumerate(pmos_nets)]
    pmos_bus += [(net, 60.8 - k * 0.5) for k, net in enumerate(pmos_nets)]
    pmos_bus += [(gate, 17.3 + k * 0.5) for k, gate in enumerate(trim_gates[:3])]
    pmos_bus += [(gate, 66.0 + k * 0.5) for k, gate in enumerate(trim_gates[:3])]
    pmos_bus += [("TRIM1_GATE", 34.75), ("TRIM0_GATE", 45.0)]
    pmos_y = channel_top + 11.4
    pmos = Array(top, "pmos", 1.6, 10, PSDM, "VDD", pmos_nets, pmos_rows, pmos_bus, (0, pmos_y), stripes=(4, 12, 20),
                 gates=trim_gates)
    pmos_top = pmos.top_y + 1.77

    # array buses down or up to the channel
    for net, x in nmos_bus:
        channel.connect(net, x, nmos.top_y + nmos.tracks[net])
        box(top, MET2, x - 0.13, nmos.y0 + nmos.tracks[net] - 0.16, x + 0.13, nmos.top_y + nmos.tracks[net])
    for net, x in pmos_bus:
        channel.connect(net, x, pmos_y + pmos.tracks[net])
        box(top, MET2, x - 0.13, pmos_y + pmos.tracks[net], x + 0.13, pmos.top_y + pmos.tracks[net] + 0.16)

    # small pmos row, all lvt, stubs down to the channel
    row_p = channel_top + 2.4
    small_p = [("fast_cascode_0", 1.0, 1.0, 0.5, ["FD0", "FS"] * 4 + ["FD0"], "VCP", False),
               ("fast_cascode_1", 9.5, 1.0, 0.5, ["FD1", "FS"] * 4 + ["FD1"], "VCP", False),
               ("fast_cascode_2", 27.3, 1.0, 0.5, ["FD2", "FS"] * 4 + ["FD2"], "VCP", False),
               ("fast_cascode_3", 36.3, 1.0, 0.5, ["FD3", "FS"] * 4 + ["FD3"], "VCP", False),
               ("diode_cascode", 49.0, 1.0, 0.5, ["PD", "VGP"], "VCP", False),
               ("fast_cap", 64.0, 6.0, 0.35, ["CAP", "FS"], "FCAP_B", False),
               ("fast_dump", 70.0, 6.0, 0.35, ["DUMP", "FS"], "FDUMP_B", True)]
    for name, x, width, length, columns, gate, mirrored in small_p:
        cell, pins = transistor(name, "p", width, length, columns, lvt=True)
        place(top, cell, x, row_p, mirror_x=mirrored)
        for net, px, py in pins:
            channel.connect(gate if net == "gate" else net, x - px if mirrored else x + px, row_p + py)
    # one lvtn region over the whole row, so no marker gaps narrower than the rules remain between devices
    box(top, LVTN, 0.5, row_p - 0.6, 71.0, row_p + 6.5)

    # trim switch pull-ups, standard threshold for less leakage, outside the lvtn region
    for index, (trim, gate) in enumerate(zip(trims, trim_gates)):
        x = 72.2 + index * 2.3
        cell, pins = transistor(f"{trim.lower()}_up", "p", 0.42, 0.5, ["VDD", gate])
        place(top, cell, x, row_p)
        for net, px, py in pins:
            channel.connect(trim if net == "gate" else net, x + px, row_p + py)

    # small nmos row, mirrored so the stubs go up to the channel
    row_n = channel_y - 2.4
    small_n = [("slow_cascode", 17.8, 4.0, 1.0, ["SC", "SD"], "VCN", False),
               ("slow_cap", 51.5, 1.0, 0.15, ["CAP", "SC"], "SCAP", False),
               ("slow_dump", 54.5, 1.0, 0.15, ["DUMP", "SC"], "SDUMP", True),
               ("reset", 72.0, 2.0, 0.15, ["CAP", "VSTART"], "RST", False)]
    small_n += [(f"{trim.lower()}_pass", 22.0 + index * 2.3, 0.42, 0.5, ["VGP", gate], trim, False)
                for index, (trim, gate) in enumerate(zip(trims, trim_gates))]
    for name, x, width, length, columns, gate, mirrored in small_n:
        cell, pins = transistor(name, "n", width, length, columns)
        place(top, cell, x, row_n, mirror_x=mirrored, mirror_y=True)
        for net, px, py in pins:
            channel.connect(gate if net == "gate" else net, x - px if mirrored else x + px, row_n - py)

    # wells and tap rings
    ring(top, TAP, PSDM, -1.5, -1.5, 83.0, row_n + 1.2)
    square(top, VIA1, 76.0, row_n + 1.2 + 0.205, 0.15)
    channel.connect("VSS", 76.0, row_n + 1.2 + 0.205)
    ring(top, TAP, NSDM, -1.5, channel_top + 0.8, 84.2, pmos_top + 1.2, pmos.stripe_y)
    box(top, NWELL, -2.5, channel_top + 0.8 - 0.41 - 0.6, 84.2 + 0.41 + 0.6, pmos_top + 1.2 + 0.41 + 0.6)
    square(top, VIA1, 83.6, channel_top + 0.8 - 0.205, 0.15)
    channel.connect("VDD", 83.6, channel_top + 0.8 - 0.205)

    # capacitor, fed by the VSS trunk running into its plate
    mim_x = 90.0
    cap_y = channel.y_of("CAP")
    mim_array(top, mim_x, cap_y - (1.5 + 2 * 7.44 + 2.72), cap_y)
    channel.draw(extend={"VSS": [mim_x + 1.0], "CAP": [mim_x - 1.0]})

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mustra_core.gds")
