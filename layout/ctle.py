"""Draws the CTLE (analog/ctle.sp) into build/gds/ctle.gds."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "gds" / "ctle.gds"

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "poly_res": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "boundary": (235, 4), "met3_label": (70, 5),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ctle")
target = top
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def grid(value):
    return int(round(value * 200)) * 5


def box(layer, x0, y0, x1, y1):
    target.shapes(index[layer]).insert(db.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1))))


def cuts(layer, x0, y0, x1, y1, size, space):
    """Fills a rectangle with square cuts, centred, as many as fit."""
    pitch = size + space
    across = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    up = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = grid((x0 + x1 - (across - 1) * pitch - size) / 2) / 1000
    bottom = grid((y0 + y1 - (up - 1) * pitch - size) / 2) / 1000
    for i in range(across):
        for j in range(up):
            box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


# ROUTING RULES
TRACK = 0.3          # met2 track height
TRACK_GAP = 0.8      # wide, so that neighbouring signal tracks couple little
WIDE = {"vdd": 1.0, "vss": 1.0}
SPINE = 0.4          # met3 spine width
SPINE_GAP = 1.2
STRIP = 0.26         # met1 over each source or drain
SD = 0.34            # source and drain stripe between gates


def via1(x, y):
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(x, y):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# DEVICES
def mosfet(x, band, fingers, width, length, nets, gate_side):
    """Draws one unit of fingers at x. nets = (source, drain); the strips alternate from a source."""
    y_mid = (band[0] + band[1]) / 2
    y0, y1 = y_mid - width / 2, y_mid + width / 2
    total = fingers * length + (fingers + 1) * SD
    box("diff", x, y0, x + total, y1)
    strips = []
    for k in range(fingers + 1):
        left = x + k * (SD + length)
        centre = left + SD / 2
        cuts("licon", centre - 0.085, y0 + 0.12, centre + 0.085, y1 - 0.12, 0.17, 0.17)
        box("li", centre - 0.085, y0 + 0.04, centre + 0.085, y1 - 0.04)
        cuts("mcon", centre - 0.085, y0 + 0.04, centre + 0.085, y1 - 0.04, 0.17, 0.19)
        box("met1", centre - STRIP / 2, y0 - 0.03, centre + STRIP / 2, y1 + 0.03)
        strips.append((nets[k % 2], centre))
    bar = (band[1] + 0.2, band[1] + 0.53) if gate_side == "top" else (band[0] - 0.53, band[0] - 0.2)
    for k in range(fingers):
        left = x + SD + k * (SD + length)
        box("poly", left, min(y0 - 0.13, bar[0]), left + length, max(y1 + 0.13, bar[1]))
        centre = left + length / 2
        box("licon", centre - 0.085, bar[0] + 0.08, centre + 0.085, bar[1] - 0.08)
    bar_x0, bar_x1 = x + SD - 0.06, x + total - SD + 0.06
    box("poly", bar_x0, bar[0], bar_x1, bar[1])
    box("npc", bar_x0 - 0.05, bar[0] - 0.02, bar_x1 + 0.05, bar[1] + 0.02)
    box("li", bar_x0, bar[0], bar_x1, bar[1])
    cuts("mcon", bar_x0 + 0.06, bar[0] + 0.08, bar_x1 - 0.06, bar[1] - 0.08, 0.17, 0.19)
    box("met1", bar_x0, bar[0], bar_x1, bar[1])
    return total, strips, (x + total / 2, bar)


def resistor(x, y, width, length, turned=False):
    """Draws a res_high_po unit centred at (x, y), upright or turned; returns the y spans of its head pads."""
    def local(name, a, b, c, d):
        if turned:
            box(name, x - d, y + a, x - b, y + c)
        else:
            box(name, x + a, y + b, x + c, y + d)

    half_w, half_l = width / 2, length / 2
    local("poly", -half_w, -half_l - 2.08, half_w, half_l + 2.08)
    local("poly_res", -half_w, -half_l, half_w, half_l)
    local("rpm", -half_w - 0.46, -half_l - 2.28, half_w + 0.46, half_l + 2.28)
    local("npc", -half_w - 0.095, -half_l - 2.175, half_w + 0.095, half_l + 2.175)
    slots = max(1, int((width - 0.16 - 0.19) / 0.71) + 1)
    first = -(slots - 1) * 0.71 / 2
    pad_w = max(0.13, half_w - 0.02)
    columns = max(1, int((2 * pad_w - 0.06 - 0.17) / 0.36) + 1)
    rows_of_cuts = int((1.94 - 0.17) / 0.36) + 1
    pads = []
    for sign in (1, -1):
        inner, outer = sign * half_l, sign * (half_l + 2.0)
        for k in range(slots):
            local("licon", first + k * 0.71 - 0.095, min(inner, outer), first + k * 0.71 + 0.095, max(inner, outer))
        li_inner, li_outer = sign * (half_l - 0.08), sign * (half_l + 2.08)
        local("li", -half_w, min(li_inner, li_outer), half_w, max(li_inner, li_outer))
        m_inner, m_outer = sign * (half_l - 0.055), sign * (half_l + 2.05)
        local("met1", -pad_w, min(m_inner, m_outer), pad_w, max(m_inner, m_outer))
        left = -((columns - 1) * 0.36 + 0.17) / 2
        start = sign * (half_l + 0.03) if sign > 0 else -(half_l + 1.97)
        for i in range(columns):
            for j in range(rows_of_cuts):
                u, v = left + i * 0.36, start + j * 0.36
                local("mcon", u, v, u + 0.17, v + 0.17)
        pads.append((y + min(m_inner, m_outer), y + max(m_inner, m_outer)))
    return pads


def mim(x, y, side):
    """Draws a square cap_mim_m3_1 with its lower left corner at (x, y)."""
    box("capm", x, y, x + side, y + side)
    box("met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    box("met4", x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)
    count = int((side - 0.6 - 0.2) / 0.4 + 1e-6) + 1
    for i in range(count):
        for j in range(count):
            box("via3", x + 0.3 + i * 0.4, y + 0.3 + j * 0.4, x + 0.5 + i * 0.4, y + 0.5 + j * 0.4)


# ROWS
def stack(y, names):
    """Places tracks upward from y; returns {net: centre} and the top."""
    placed = {}
    for name in names:
        height = WIDE.get(name, TRACK)
        placed[name] = y + height / 2
        y += height + TRACK_GAP
    return placed, y - TRACK_GAP


def begin(name):
    global target
    target = layout.create_cell(name)
    return {"cell": target, "reach": {}}


def land(row, net, x, y, cut=True):
    """A connection from the row to the net's track at (x, y)."""
    if cut:
        via1(x, y)
    row["reach"].setdefault((net, y), []).append(x)


def ring(x0, y0, x1, y1, kind):
    """Tap ring around a row: ptap to vss, or ntap in the row's nwell to vdd."""
    implant = "psdm" if kind == "p" else "nsdm"
    for a, b, c, d in ((x0, y0, x1, y0 + 0.34), (x0, y1 - 0.34, x1, y1), (x0, y0, x0 + 0.34, y1), (x1 - 0.34, y0, x1, y1)):
        box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        box("tap", a, b, c, d)
        box("li", a, b, c, d)
        box("met1", a, b, c, d)
    for a, b, c, d in ((x0 + 0.4, y0, x1 - 0.4, y0 + 0.34), (x0 + 0.4, y1 - 0.34, x1 - 0.4, y1),
                       (x0, y0 + 0.6, x0 + 0.34, y1 - 0.6), (x1 - 0.34, y0 + 0.6, x1, y1 - 0.6)):
        vertical = d - b > c - a
        cuts("licon", a + (0.085 if vertical else 0.12), b + (0.12 if vertical else 0.085),
             c - (0.085 if vertical else 0.12), d - (0.12 if vertical else 0.085), 0.17, 0.17)
        cuts("mcon", a + (0.085 if vertical else 0.12), b + (0.12 if vertical else 0.085),
             c - (0.085 if vertical else 0.12), d - (0.12 if vertical else 0.085), 0.17, 0.19)


def close(row, x1, y1, ring_net, tracks):
    """Ties the ring to its track and records the row."""
    for net, y_track in tracks:
        if net == ring_net:
            for dy in (-0.25, 0.25):
                via1(x1 - 0.17, y_track + dy)
            land(row, net, x1 - 0.17, y_track, cut=False)
    row.update({"x1": x1, "y1": y1, "tracks": tracks})
    rows.append(row)
    return y1


def transistor_row(name, units, kind, lvt, bottom_names, band_names, top_names, length):
    """A row of transistor units between its gate tracks, inside a tap ring."""
    row = begin(name)
    bottom, y_bottom = stack(0.74, bottom_names)
    band0 = y_bottom + 0.3 + 0.53 + 0.2
    inner, band1 = stack(band0 + 0.1, band_names)
    band1 = max(band1 + 0.1, band0 + max(unit["width"] for unit in units) + 0.2)
    top_tracks, y_top = stack(band1 + 0.2 + 0.53 + 0.3, top_names)
    cursor = 0.94
    implanted = []
    for unit in units:
        width = unit["width"]
        size, strips, (gate_x, bar) = mosfet(cursor, (band0, band1), unit["fingers"], width,
                                             unit.get("length", length), unit["nets"], unit["gate_side"])
        y_mid = (band0 + band1) / 2
        for net, centre in strips:
            y_track = inner[net]
            box("met1", centre - STRIP / 2, min(y_mid - width / 2 - 0.03, y_track - 0.2),
                centre + STRIP / 2, max(y_mid + width / 2 + 0.03, y_track + 0.2))
            land(row, net, centre, y_track)
        gate_y = (top_tracks if unit["gate_side"] == "top" else bottom)[unit["gate"]]
        box("met1", gate_x - STRIP / 2, min(gate_y - 0.17, bar[0]), gate_x + STRIP / 2, max(gate_y + 0.17, bar[1]))
        land(row, unit["gate"], gate_x, gate_y)
        implanted.append((cursor, y_mid - width / 2, cursor + size, y_mid + width / 2, unit.get("lvt", lvt)))
        cursor += size + unit.get("gap", 0.6)
    x1 = cursor - 0.6 + 0.94
    y1 = y_top + 0.74
    ring(0, 0, x1, y1, "p" if kind == "n" else "n")
    implant = "nsdm" if kind == "n" else "psdm"
    low = min(b for a, b, c, d, is_lvt in implanted)
    high = max(d for a, b, c, d, is_lvt in implanted)
    box(implant, implanted[0][0] - 0.125, low - 0.125, implanted[-1][2] + 0.125, high + 0.125)
    threshold = [(a, c) for a, b, c, d, is_lvt in implanted if is_lvt]
    if threshold:
        box("lvtn", threshold[0][0] - 0.18, low - 0.18, threshold[-1][1] + 0.18, high + 0.18)
    if kind == "p":
        box("nwell", -0.4, -0.4, x1 + 0.4, y1 + 0.4)
    tracks = [*bottom.items(), *inner.items(), *top_tracks.items()]
    return close(row, x1, y1, "vss" if kind == "n" else "vdd", tracks)


def resistor_row(name, units, bottom_names, top_names):
    row = begin(name)
    bottom, y_bottom = stack(0.74, bottom_names)
    tallest = max(unit["length"] + 4.16 for unit in units)
    band0 = y_bottom + 0.6
    band1 = band0 + tallest
    top_tracks, y_top = stack(band1 + 0.6, top_names)
    cursor = 1.2
    centre = (band0 + band1) / 2
    for unit in units:
        width = unit["width"]
        pitch = max(width, 0.26) + 0.92
        unit_x = cursor + pitch / 2
        upper, lower = resistor(unit_x, centre, width, unit["length"])
        net_top, net_bottom = unit["nets"]
        box("met1", unit_x - STRIP / 2, upper[0], unit_x + STRIP / 2, top_tracks[net_top] + 0.17)
        box("met1", unit_x - STRIP / 2, bottom[net_bottom] - 0.17, unit_x + STRIP / 2, lower[1])
        land(row, net_top, unit_x, top_tracks[net_top])
        land(row, net_bottom, unit_x, bottom[net_bottom])
        cursor += pitch + 0.9
    x1 = cursor - 0.9 + 1.2
    y1 = y_top + 0.74
    ring(0, 0, x1, y1, "p")
    box("psdm", 0.34, band0 - 0.3, x1 - 0.34, band1 + 0.3)
    return close(row, x1, y1, "vss", [*bottom.items(), *top_tracks.items()])


def turned_resistor_row(name, width, length, nets, names):
    """The bias resistor, laid along the row, with both heads taken up to its tracks."""
    row = begin(name)
    band0 = 1.2
    band1 = band0 + width + 0.92
    top_tracks, y_top = stack(band1 + 0.6, names)
    centre_x = 1.2 + length / 2 + 2.3
    centre_y = (band0 + band1) / 2
    resistor(centre_x, centre_y, width, length, turned=True)
    for sign, net in ((1, nets[0]), (-1, nets[1])):
        head = centre_x - sign * (length / 2 + 1.0)
        box("met1", head - STRIP / 2, centre_y, head + STRIP / 2, top_tracks[net] + 0.17)
        land(row, net, head, top_tracks[net])
    x1 = 1.2 + length + 4.6 + 1.2
    y1 = y_top + 0.74
    ring(0, 0, x1, y1, "p")
    box("psdm", 0.34, band0 - 0.3, x1 - 0.34, band1 + 0.3)
    return close(row, x1, y1, "vss", list(top_tracks.items()))


def mim_row(name, units, bottom_names, top_names):
    """Coupling capacitors with their return resistors beside them."""
    row = begin(name)
    side = 10.0
    bottom, y_bottom = stack(0.0, bottom_names)
    plate0 = y_bottom + 0.8
    top_tracks, y_top = stack(plate0 + side + 2.2, top_names)
    cursor = 0.5
    for unit in units:
        if unit[0] == "resistor":
            _, net_top, net_bottom = unit
            unit_x = cursor + 0.8
            upper, lower = resistor(unit_x, plate0 + side / 2, 0.69, return_length)
            reach = return_length / 2 + 3.5
            box("psdm", unit_x - 1.0, plate0 + side / 2 - reach, unit_x + 1.0, plate0 + side / 2 + reach)
            box("met1", unit_x - STRIP / 2, upper[0], unit_x + STRIP / 2, top_tracks[net_top] + 0.17)
            box("met1", unit_x - STRIP / 2, bottom[net_bottom] - 0.17, unit_x + STRIP / 2, lower[1])
            land(row, net_top, unit_x, top_tracks[net_top])
            land(row, net_bottom, unit_x, bottom[net_bottom])
            cursor += 1.6 + 2.0
            continue
        _, net_top, net_bottom = unit
        mim(cursor, plate0, side)
        tab = cursor + side / 2
        box("met3", tab - 0.5, bottom[net_bottom] - 0.3, tab + 0.5, plate0)
        via2(tab, bottom[net_bottom])
        land(row, net_bottom, tab, bottom[net_bottom], cut=False)
        lead = cursor + side - 1.0
        y_pad = top_tracks[net_top]
        box("met4", lead - 0.5, plate0 + side - 0.5, lead + 0.5, y_pad + 0.5)
        box("via3", lead - 0.1, y_pad - 0.1, lead + 0.1, y_pad + 0.1)
        box("met3", lead - 1.0, y_pad - 0.35, lead + 0.5, y_pad + 0.35)
        via2(lead - 0.7, y_pad)
        land(row, net_top, lead - 0.7, y_pad, cut=False)
        cursor += side + 3.0
    x1 = cursor - 2.5
    return close(row, x1, y_top + 0.8, None, [*bottom.items(), *top_tracks.items()])


rows = []

# UNITS
lvt_pair, std_tail = 0.15, 0.5
return_length = 2.2  # high-pass corner, 10 dB of boost with poly and MIM low


def pair_units(stage):
    """Boost and direct pairs of one stage, mirrored about the row's centre."""
    drain_p, drain_n = ("mid_n", "mid_p") if stage == 1 else ("out_n", "out_p")
    gate_p, gate_n = ("gate_p", "gate_n") if stage == 1 else ("mid_p", "mid_n")
    boost_p = {"fingers": 2, "width": 10.0, "nets": (f"boost_source{stage}_p", drain_p), "gate": f"boost{stage}_p", "gate_side": "top"}
    boost_n = {"fingers": 2, "width": 10.0, "nets": (f"boost_source{stage}_n", drain_n), "gate": f"boost{stage}_n", "gate_side": "top"}
    direct_p = {"fingers": 2, "width": 7.5, "nets": (f"direct{stage}_p", drain_p), "gate": gate_p, "gate_side": "bottom"}
    direct_n = {"fingers": 2, "width": 7.5, "nets": (f"direct{stage}_n", drain_n), "gate": gate_n, "gate_side": "bottom"}
    half = [boost_p, direct_p, direct_n, boost_n]
    band = [drain_n, f"direct{stage}_n", f"boost_source{stage}_n", f"boost_source{stage}_p", f"direct{stage}_p", drain_p]
    return half + half[::-1], [gate_p, "vss", gate_n], band, [f"boost{stage}_p", "vss", f"boost{stage}_n"]


def tail_units(stage, diode):
    def unit(net):
        return {"fingers": 2, "width": 12.5, "nets": ("vss", net), "gate": "nbias", "gate_side": "top"}
    boost_p, boost_n = unit(f"boost_source{stage}_p"), unit(f"boost_source{stage}_n")
    direct_p, direct_n = unit(f"direct{stage}_p"), unit(f"direct{stage}_n")
    half = [boost_p, boost_n, direct_p, direct_n, boost_n, boost_p]
    middle = [{"fingers": 1, "width": 6.0, "nets": ("vss", "nbias"), "gate": "nbias", "gate_side": "top"}] if diode else []
    band = ["vss", f"direct{stage}_p", f"boost_source{stage}_p", f"direct{stage}_n", f"boost_source{stage}_n"] + (["nbias"] if diode else [])
    return half + middle + half[::-1], [], band, ["nbias"]


# INPUT ISOLATION
pass_pmos = [{"fingers": 2, "width": 12.5, "nets": ("in_p", "gate_p"), "gate": "cal_en", "gate_side": "top"},
             {"fingers": 2, "width": 12.5, "nets": ("in_n", "gate_n"), "gate": "cal_en", "gate_side": "top"}]
pmos_units = [
    {"fingers": 1, "width": 4.0, "nets": ("vcm", "gate_p"), "gate": "cal_off", "gate_side": "bottom"},
    pass_pmos[0], pass_pmos[1], pass_pmos[1], pass_pmos[0],
    {"fingers": 1, "width": 4.0, "nets": ("vcm", "gate_n"), "gate": "cal_off", "gate_side": "bottom", "gap": 1.2},
    {"fingers": 1, "width": 2.0, "nets": ("vdd", "cal_off"), "gate": "cal_en", "gate_side": "top", "length": 0.15, "lvt": False},
]
transistor_row("isolation_pmos", pmos_units, "p", True, ["cal_off"],
               ["gate_p", "in_p", "vcm", "in_n", "gate_n", "cal_off", "vdd"], ["cal_en"], 0.35)

nmos_units = [
    {"fingers": 1, "width": 1.0, "nets": ("vcm", "gate_p"), "gate": "cal_en", "gate_side": "bottom"},
    {"fingers": 2, "width": 2.5, "nets": ("in_p", "gate_p"), "gate": "cal_off", "gate_side": "top"},
    {"fingers": 2, "width": 2.5, "nets": ("in_n", "gate_n"), "gate": "cal_off", "gate_side": "top"},
    {"fingers": 1, "width": 1.0, "nets": ("vcm", "gate_n"), "gate": "cal_en", "gate_side": "bottom", "gap": 1.2},
    {"fingers": 1, "width": 1.0, "nets": ("vss", "cal_off"), "gate": "cal_en", "gate_side": "bottom", "lvt": False},
]
transistor_row("isolation_nmos", nmos_units, "n", True, ["cal_en"],
               ["vss", "cal_off", "gate_p", "in_p", "vcm", "in_n", "gate_n"], ["cal_off"], 0.15)

# STAGES
mim_row("coupling1", [("resistor", "vcm", "boost1_p"), ("mim", "gate_p", "boost1_p"), ("mim", "gate_n", "boost1_n"),
                      ("resistor", "vcm", "boost1_n")],
        ["boost1_p", "boost1_n"], ["gate_p", "vcm", "gate_n"])
units, bottom_names, band, top_names = tail_units(1, True)
transistor_row("tails1", units, "n", False, bottom_names, band, top_names, std_tail)
units, bottom_names, band, top_names = pair_units(1)
transistor_row("pairs1", units, "n", True, bottom_names, band, top_names, lvt_pair)
mim_row("coupling2", [("resistor", "vcm", "boost2_p"), ("mim", "mid_p", "boost2_p"), ("mim", "mid_n", "boost2_n"),
                      ("resistor", "vcm", "boost2_n")],
        ["boost2_p", "boost2_n"], ["mid_p", "vcm", "mid_n"])
units, bottom_names, band, top_names = pair_units(2)
transistor_row("pairs2", units, "n", True, bottom_names, band, top_names, lvt_pair)

load = 5.73
resistors = [
    {"width": load, "length": 1.0, "nets": ("boost_source1_p", "boost_source1_n")},
    {"width": load, "length": 4.8, "nets": ("vdd", "mid_p")},
    {"width": load, "length": 4.8, "nets": ("vdd", "out_p")},
    {"width": load, "length": 4.0, "nets": ("direct1_p", "direct1_n")},
    {"width": load, "length": 4.5, "nets": ("direct2_p", "direct2_n")},
    {"width": load, "length": 4.8, "nets": ("vdd", "out_n")},
    {"width": load, "length": 4.8, "nets": ("vdd", "mid_n")},
    {"width": load, "length": 1.9, "nets": ("boost_source2_p", "boost_source2_n")},
]
resistor_row("resistors", resistors,
             ["mid_p", "direct1_n", "out_p", "boost_source1_n", "mid_n", "direct2_n", "out_n", "boost_source2_n"],
             ["vdd", "direct1_p", "boost_source1_p", "direct2_p", "boost_source2_p", "vss"])
units, bottom_names, band, top_names = tail_units(2, False)
transistor_row("tails2", units, "n", False, bottom_names, band, top_names, std_tail)
turned_resistor_row("bias", 0.35, 26.0, ("vdd", "nbias"), ["vdd", "nbias", "vss"])

# PLACEMENT
# Rows are stacked and pushed against the spine channel on their right, so the
# tracks of the signal nets stay short.
target = top
channel = max(row["x1"] for row in rows) + 2.0
y = 0.0
for row in rows:
    row["dx"] = channel - 2.0 - row["x1"]
    row["dy"] = y
    top.insert(db.CellInstArray(row["cell"].cell_index(), db.Trans(grid(row["dx"]), grid(row["dy"]))))
    y += row["y1"] + 1.6

# SPINES
order = ["boost1_p", "vss", "boost1_n", "nbias", "boost2_p", "vcm", "boost2_n", "cal_off", "gate_p", "mid_p",
         "direct1_p", "boost_source1_p", "boost_source1_n", "direct1_n", "mid_n", "gate_n", "cal_en", "out_p",
         "direct2_p", "boost_source2_p", "boost_source2_n", "direct2_n", "out_n", "in_p", "vdd", "in_n"]
spine_x = {}
cursor = channel
for net in order:
    width = 2 * SPINE if net in WIDE else SPINE
    spine_x[net] = (cursor + width / 2, width)
    cursor += width + SPINE_GAP

reach = {net: [] for net in order}
for row in rows:
    for net, y_local in row["tracks"]:
        y_track = y_local + row["dy"]
        x_spine, width = spine_x[net]
        height = WIDE.get(net, TRACK)
        start = min(row["reach"][(net, y_local)]) + row["dx"] - 0.3
        box("met2", start, y_track - height / 2, x_spine + width / 2 + 0.1, y_track + height / 2)
        for dy in ([-0.25, 0.25] if net in WIDE else [0.0]):
            for dx in ([-0.2, 0.2] if net in WIDE else [0.0]):
                via2(x_spine + dx, y_track + dy)
        reach[net].append(y_track)

for net in order:
    x_spine, width = spine_x[net]
    low, high = min(reach[net]), max(reach[net])
    box("met3", x_spine - width / 2, low - 0.6, x_spine + width / 2, high + 0.6)

# PORTS AND PROBED NETS
labelled = ["in_p", "in_n", "vcm", "cal_en", "out_p", "out_n", "nbias", "vdd", "vss", "mid_p", "mid_n", "gate_p", "gate_n"]
for net in labelled:
    x_spine, _ = spine_x[net]
    low, high = min(reach[net]), max(reach[net])
    top.shapes(index["met3_label"]).insert(db.Text(net, db.Trans(grid(x_spine), grid((low + high) / 2))))

extent = top.bbox()
top.shapes(index["boundary"]).insert(extent)

if __name__ == "__main__":
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    output.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(output), options)
    print(f"{output}: {extent.width() / 1000:.2f} x {extent.height() / 1000:.2f} um")
