import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from mustra_core import (NWELL, TAP, POLY, LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4,
                         CAPM, NSDM, PSDM, NPC, LVTN, COLUMN, layout, box, square, label, place,
                         contacts_along, transistor, ring, Channel as CoreChannel)  # noqa: E402

RPM, POLYRES = (86, 20), (66, 13)


class Channel(CoreChannel):
    """The core's trunks, with a look-ahead for the placement of each column."""

    def fits(self, pins):
        """Whether stubs from these (net, x, y) pins would keep clear of the stubs already placed."""
        for net, x, y in pins:
            trunk = self.y_of(net)
            y0, y1 = min(y - 0.16, trunk - 0.185), max(y + 0.16, trunk + 0.185)
            for other, ox, oy0, oy1 in self.stubs:
                near = abs(ox - x) < 0.44 if other != net else 1e-6 < abs(ox - x) < 0.5
                if near and oy0 < y1 + 0.15 and y0 < oy1 + 0.15:
                    return False
        return True


def resistor(cell, x, y, body):
    """A 0.35 um res_high_po lying along x from x, centred on y; returns the pins of its two heads."""
    head = 2.08
    poly = body + 2 * head
    box(cell, POLY, x, y - 0.175, x + poly, y + 0.175)
    box(cell, POLYRES, x + head, y - 0.175, x + head + body, y + 0.175)
    box(cell, RPM, x - 0.2, y - 0.635, x + poly + 0.2, y + 0.635)
    box(cell, NPC, x - 0.095, y - 0.27, x + poly + 0.095, y + 0.27)
    box(cell, PSDM, x - 0.775, y - 0.95, x + poly + 0.775, y + 0.95)
    pins = []
    for near in (x + 0.08, x + poly - 2.08):
        box(cell, LICON, near, y - 0.095, near + 2.0, y + 0.095)
        box(cell, LI, near - 0.08, y - 0.175, near + 2.08, y + 0.175)
        for offset in contacts_along(2.0):
            square(cell, MCON, near + offset, y, 0.17)
        box(cell, MET1, near - 0.055, y - 0.125, near + 2.05, y + 0.125)
        outer = near + 0.3 if near < x + 1 else near + 1.7
        box(cell, MET1, outer - 0.2, y - 0.2, outer + 0.2, y + 0.2)
        square(cell, VIA1, outer, y, 0.15)
        pins.append((outer, y))
    return pins


def mim(cell, x0, y0, side):
    """A cap_mim_m3_1 of side um with its met3 plate 1 um around it; the top plate on met4 at its centre."""
    box(cell, MET3, x0, y0, x0 + side + 2, y0 + side + 2)
    box(cell, CAPM, x0 + 1, y0 + 1, x0 + 1 + side, y0 + 1 + side)
    cx, cy = x0 + 1 + side / 2, y0 + 1 + side / 2
    count = int((side - 1.0) / 0.6)
    for a in range(count):
        for b in range(count):
            square(cell, VIA3, cx + (a - (count - 1) / 2) * 0.6, cy + (b - (count - 1) / 2) * 0.6, 0.2)
    span = (count - 1) * 0.6 + 0.8
    box(cell, MET4, cx - span / 2, cy - span / 2, cx + span / 2, cy + span / 2)
    return cx, cy


def main(path):
    top = layout.create_cell("mustra_buffer")

    # channel order: the miller plate's nets at the top, the feed-forward plate's at the bottom
    nets = ["IN", "D", "VSS", "SINK", "STEER", "CASCODE", "REPLICA", "DUMP_ON", "FDUMP_B", "X", "Z",
            "TAIL", "FB", "IBIAS", "VDD", "OUT"]
    channel_y = 10.0
    channel = Channel(top, nets, channel_y)
    channel_top = channel_y + len(nets) * 0.8

    # pmos row: the input pair as A B B A A B B A cells of two fingers between dummies, then the
    # mirror on ibias, then the replica gate's inverter pfet clear of the lvt marker
    pair = [("dummy_left", 1.0, 5.0, 1.0, ["VDD", "VDD"], "VDD")]
    for index, side in enumerate("ABBAABBA"):
        drain, gate = ("X", "IN") if side == "A" else ("D", "FB")
        pair.append((f"pair_{index}", 0, 5.0, 1.0, ["TAIL", drain, "TAIL"], gate))
    pair.append(("dummy_right", 0, 5.0, 1.0, ["VDD", "VDD"], "VDD"))
    mirror = [("bias", 0, 4.0, 2.0, ["VDD", "IBIAS"], "IBIAS"),
              ("tail", 0, 4.0, 2.0, ["VDD", "TAIL", "VDD", "TAIL"], "IBIAS"),
              ("pull", 0, 4.0, 2.0, ["VDD", "OUT"] * 3 + ["VDD", "OUT"], "IBIAS"),
              ("feed_replica", 0, 4.0, 2.0, ["VDD", "REPLICA"], "IBIAS"),
              ("feed_cascode", 0, 4.0, 2.0, ["VDD", "CASCODE"], "IBIAS")]
    row_p = channel_top + 2.4
    x = 1.0
    right_p = 0
    for name, _, width, length, columns, gate in pair + mirror:
        cell, pins = transistor(name, "p", width, length, columns)
        place(top, cell, x, row_p)
        for net, px, py in pins:
            channel.connect(gate if net == "gate" else net, x + px, row_p + py)
        right_p = x + (len(columns) - 1) * (COLUMN + length) + COLUMN
        x = right_p + 1.5
    box(top, LVTN, 0.5, row_p - 0.6, right_p + 0.5, row_p + 5.8)
    inverter_x = right_p + 3.0
    cell, pins = transistor("inverter_p", "p", 0.84, 0.15, ["VDD", "DUMP_ON"])
    place(top, cell, inverter_x, row_p)
    for net, px, py in pins:
        channel.connect("FDUMP_B" if net == "gate" else net, inverter_x + px, row_p + py)
    right_p = inverter_x + 0.75
    pmos_top = row_p + 5.65

    # nmos row, mirrored so the stubs go up to the channel
    row_n = channel_y - 2.4
    small_n = [("load", 1.0, 2.0, 1.0, ["VSS", "D", "VSS", "X", "VSS", "X", "VSS", "D", "VSS"], "D"),
               ("sink", 0, 5.0, 0.15, ["VSS", "OUT", "VSS", "OUT", "VSS"], "X"),
               ("replica", 0, 4.0, 1.0, ["VSS", "REPLICA"], "REPLICA"),
               ("step", 0, 4.0, 1.0, ["VSS", "SINK"] * 6, "REPLICA"),
               ("cascode_bias", 0, 1.0, 2.0, ["VSS", "CASCODE"], "CASCODE"),
               ("cascode", 0, 4.0, 0.15, ["SINK", "STEER", "SINK"], "CASCODE"),
               ("inverter_n", 0, 0.42, 0.15, ["VSS", "DUMP_ON"], "FDUMP_B"),
               ("to_out", 0, 2.0, 0.15, ["OUT", "STEER"], "DUMP_ON"),
               ("to_supply", 0, 0.5, 0.5, ["VDD", "STEER"], "FDUMP_B")]
    # each device moves right until its stubs clear those of the pmos row
    x = 1.0
    for name, _, width, length, columns, gate in small_n:
        cell, pins = transistor(name, "n", width, length, columns)
        pins = [(gate if net == "gate" else net, px, -py) for net, px, py in pins]
        while not channel.fits([(net, x + px, row_n + py) for net, px, py in pins]):
            x += 0.05
        place(top, cell, x, row_n, mirror_y=True)
        for net, px, py in pins:
            channel.connect(net, x + px, row_n + py)
        x += (len(columns) - 1) * (COLUMN + length) + COLUMN + 1.8

    # nulling resistor, x to z
    resistor_x = x + 1.0
    while not channel.fits([("X", resistor_x + 0.38, row_n - 2.5), ("Z", resistor_x + 10.46, row_n - 2.5)]):
        resistor_x += 0.05
    heads = resistor(top, resistor_x, row_n - 2.5, 8.0)
    for net, (px, py) in zip(["X", "Z"], heads):
        channel.connect(net, px, py)
    right_n = resistor_x + 8.0 + 2 * 2.08 + 1.0

    # wells and tap rings
    ring_right = max(right_p, right_n) + 1.0
    ring(top, TAP, PSDM, -1.5, row_n - 6.7, ring_right, row_n + 1.2)
    square(top, VIA1, -0.8, row_n + 1.2 + 0.205, 0.15)
    channel.connect("VSS", -0.8, row_n + 1.2 + 0.205)
    ring(top, TAP, NSDM, -1.5, channel_top + 0.8, ring_right, pmos_top + 1.2)
    box(top, NWELL, -2.5, channel_top + 0.8 - 0.41 - 0.6, ring_right + 0.41 + 0.6, pmos_top + 1.2 + 0.41 + 0.6)
    square(top, VIA1, -0.8, channel_top + 0.8 - 0.205, 0.15)
    channel.connect("VDD", -0.8, channel_top + 0.8 - 0.205)

    # miller capacitor z to out on the out trunk, feed-forward capacitor d to in on the in trunk,
    # each top plate fed on met4 from the end of its trunk
    miller_side, feed_side = 10.0, 10.0
    plate_x = ring_right + 3.0
    out_y, in_y = channel.y_of("OUT"), channel.y_of("IN")
    for top_net, side, plate_y in (("Z", miller_side, out_y - 1.0), ("D", feed_side, in_y - feed_side - 1.0)):
        cx, cy = mim(top, plate_x, plate_y, side)
        feed_y = channel.y_of(top_net)
        square(top, VIA3, plate_x - 0.8, feed_y, 0.2)
        box(top, MET4, plate_x - 1.1, feed_y - 0.5, cx + 0.5, feed_y + 0.5)
        box(top, MET4, cx - 0.5, min(feed_y, cy) - 0.5, cx + 0.5, max(feed_y, cy) + 0.5)
    channel.draw(extend={"OUT": [plate_x + 1.0], "IN": [plate_x + 1.0], "Z": [plate_x - 1.0], "D": [plate_x - 1.0]})

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mustra_buffer.gds")
