#!/usr/bin/env python3
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
}
TEXT = (71, 5)  # met4 label

# OTA DEVICES
# name: (kind, drain gate source, w, l, fingers); kinds n, p, nl (lvt n)
OTA = {
    "MEP": ("p", "enb en vdda", 1, 0.15, 1),
    "MEN": ("n", "enb en vss", 0.5, 0.15, 1),
    "MB0": ("n", "ibias ibias vss", 1.43, 1, 7),
    "MB1": ("n", "vbp ibias vss", 1.43, 1, 1),
    "MB2": ("n", "vbpc ibias vss", 1.43, 1, 1),
    "MPD": ("p", "pd1 vbp vdda", 1.9, 2, 1),
    "MPE": ("p", "vbp vbpc pd1", 8.4, 0.7, 1),
    "MPC": ("p", "vbpc vbpc vdda", 0.42, 1.45, 1),
    "MP3": ("p", "vbnc vbp vdda", 1.9, 2, 1),
    "MNC": ("n", "vbnc vbnc vss", 0.42, 3.8, 1),
    "MP4": ("p", "sb1 vbp vdda", 1.9, 2, 3),
    "MP4C": ("p", "vbn vbpc sb1", 25, 0.7, 1),
    "MNB": ("n", "nb1 vbn vss", 6.3, 2, 1),
    "MNBC": ("n", "vbn vbnc nb1", 4.8, 1, 1),
    "RP": ("p", "rf vref vdda", 20.25, 1.5, 1),
    "RI": ("nl", "rf vcm rt", 5.25, 1, 1),
    "RT": ("n", "rt ibias vss", 1.43, 1, 2),
    "RC": ("p", "vref vbpc rf", 25, 0.7, 1),
    "RN": ("n", "vref vbnc rm", 4.8, 1, 1),
    "RS": ("n", "rm vbn vss", 6.3, 2, 1),
    "SB0": ("n", "ibias enb vss", 1, 0.15, 1),
    "SNC": ("n", "vbnc enb vss", 1, 0.15, 1),
    "SBN": ("n", "vbn enb vss", 1, 0.15, 1),
    "SRF": ("p", "vref en vdda", 1, 0.15, 1),
    "SBP": ("p", "vbp en vdda", 1, 0.15, 1),
    "SPC": ("p", "vbpc en vdda", 1, 0.15, 1),
    "MT": ("n", "tail ibias vss", 1.43, 1, 32),
    "M1": ("nl", "foldn inp tail", 5.25, 1, 8),
    "M2": ("nl", "foldp inn tail", 5.25, 1, 8),
    "MP1": ("p", "foldp cmg vdda", 20.25, 1.5, 8),
    "MP2": ("p", "foldn cmg vdda", 20.25, 1.5, 8),
    "MC1": ("p", "outp vbpc foldp", 25, 0.7, 8),
    "MC2": ("p", "outn vbpc foldn", 25, 0.7, 8),
    "MN1": ("n", "outp vbnc midp", 4.8, 1, 8),
    "MN2": ("n", "outn vbnc midn", 4.8, 1, 8),
    "MS1": ("n", "midp vbn vss", 6.3, 2, 8),
    "MS2": ("n", "midn vbn vss", 6.3, 2, 8),
}
OTA_CAP = 14  # XCCP and XCCN, w = l

# ARRAY DEVICES
TGATE = (9, 0.35)  # w, l of both tgate devices
CMFB_SWITCH = (0.42, 0.35)
ARRAY_UNIT = 12
CMFB_CAP = 8

# GEOMETRY RULES (um)
GRID = 0.005
SD = 0.29  # diffusion beyond the gate, one licon column
GAP = 0.6  # between row elements
TRACK = 0.6  # met2 track pitch
RUNNER = 1.0  # met4 runner pitch
TAP_EVERY = 10.0  # row length between taps
CAPM_TO_M3 = 1.34  # capm to unrelated met3 (Magic capm.11)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYER[layer]))


def square(cell, layer, cx, cy, size):
    box(cell, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def runner_pads(cell, rx, ys):
    """met3 pads and via3 from a met4 runner at x rx down to sorted track heights ys, merged where closer than
    the spacing rule."""
    group = []
    for ty in ys + [None]:
        if group and (ty is None or ty - group[-1] > 0.85):
            box(cell, "met3", rx - 0.25, group[0] - 0.25, rx + 0.25, group[-1] + 0.25)
            for gy in group:
                square(cell, "via3", rx, gy, 0.2)
            group = []
        if ty is not None:
            group.append(ty)


# ROW ELEMENTS
class Mos:
    def __init__(self, kind, nets, w, l, name=""):
        self.kind, self.w, self.l, self.name = kind, w, l, name
        self.drain, self.gate, self.source = nets.split()
        self.width = 2 * SD + l
        self.height = w

    def draw(self, cell, x, y, row):
        w, l = self.w, self.l
        box(cell, "diff", x, y, x + self.width, y + w)
        gx = x + SD + l / 2
        box(cell, "poly", x + SD, y - 0.3, x + SD + l, y + w + 0.13)
        pad = max(0.135, l / 2)
        box(cell, "poly", gx - pad, y - 0.58, gx + pad, y - 0.25)
        square(cell, "licon", gx, y - 0.415, 0.17)
        box(cell, "npc", gx - 0.185, y - 0.6, gx + 0.185, y - 0.23)
        box(cell, "li", gx - 0.085, y - 0.62, gx + 0.085, y - 0.25)
        square(cell, "mcon", gx, y - 0.415, 0.17)
        row.down(gx, y - 0.27, self.gate)
        count = int((w - 0.12 - 0.17) / 0.36 + 1e-6) + 1
        span = (count - 1) * 0.36 + 0.17
        y0 = snap(y + (w - span) / 2)
        for cx, net in ((x + 0.145, self.source), (x + self.width - 0.145, self.drain)):
            for i in range(count):
                square(cell, "licon", cx, y0 + 0.085 + i * 0.36, 0.17)
                square(cell, "mcon", cx, y0 + 0.085 + i * 0.36, 0.17)
            box(cell, "li", cx - 0.085, y0 - 0.08, cx + 0.085, y0 + span + 0.08)
            row.up(cx, y0 - 0.06, net)


class Tap:
    def __init__(self, kind, net):
        self.kind, self.net = kind, net
        self.width, self.height, self.w = 0.41, 1.0, 1.0
        self.l = 0

    def draw(self, cell, x, y, row):
        box(cell, "tap", x, y, x + self.width, y + self.height)
        cx = x + self.width / 2
        for i in range(2):
            square(cell, "licon", cx, y + 0.205 + i * 0.59, 0.17)
            square(cell, "mcon", cx, y + 0.205 + i * 0.59, 0.17)
        box(cell, "li", cx - 0.085, y + 0.04, cx + 0.085, y + 0.96)
        row.up(cx, y + 0.06, self.net)


def dummy(kind, w, l):
    rail = "vdda" if kind.startswith("p") else "vss"
    return Mos(kind, f"{rail} {rail} {rail}", w, l, "dummy")


# LAYOUT: ROWS, TRACKS AND RUNNERS
class Layout:
    """Rows stacked upward; every net gets met2 tracks beside its rows and one met4 runner."""

    def __init__(self, name, ports, left=(), right=(), edge=None, frame=None):
        self.cell = gdstk.Cell(name)
        self.ports = ports.split()
        self.left_first, self.right_first = list(left), list(right)
        self.edge, self.frame = edge, frame  # edge: ("bottom" or "top", shared nets)
        self.rows = []
        self.tracks = []  # (net, y, x list)
        self.lines = []  # (net, y, x list) met3 lines of capacitor rows

    def mos_row(self, elements, taps=True, tap=None):
        elements = self._with_taps(elements, taps, tap)
        width = sum(e.width for e in elements) + GAP * (len(elements) - 1)
        self.rows.append(("mos", elements, -width / 2))

    def cap_row(self, units, size=ARRAY_UNIT, pitch=None):
        pitch = pitch or size + 2.8
        width = (len(units) - 1) * pitch + size + 2.4
        self.rows.append(("cap", units, -width / 2, size, pitch))

    def up(self, x, y, net):
        self.pending_up.append((x, y, net))

    def down(self, x, y, net):
        self.pending_down.append((x, y, net))

    def _with_taps(self, elements, taps, tap=None):
        if not taps:
            return elements
        kind = "p" if elements[0].kind.startswith("p") else "n"
        tap = tap or (lambda: Tap("ntap" if kind == "p" else "ptap", "vdda" if kind == "p" else "vss"))
        out, run = [tap()], 0.0
        for element in elements:
            if run + element.width > TAP_EVERY:
                out.append(tap())
                run = 0.0
            out.append(element)
            run += element.width + GAP
        out.append(tap())
        return out

    def _draw_mos(self, elements, x0, y):
        cell = self.cell
        x = x0
        placed = []
        for element in elements:
            element.draw(cell, x, y, self)
            placed.append((element, x))
            x += element.width + GAP
        top = y + max(e.height for e in elements)
        pmos = any(e.kind.startswith("p") for e in elements if isinstance(e, Mos))

        # implants and thresholds, merged over runs of one kind
        def runs(key):
            start = 0
            for i in range(1, len(placed) + 1):
                if i == len(placed) or key(placed[i][0]) != key(placed[start][0]):
                    yield key(placed[start][0]), placed[start][1], placed[i - 1][1] + placed[i - 1][0].width
                    start = i

        def implant(e):
            if isinstance(e, Tap):
                return "nsdm" if e.kind == "ntap" else "psdm"
            return "psdm" if e.kind.startswith("p") else "nsdm"

        for layer, a, b in runs(implant):
            box(cell, layer, a - GAP / 2, y - 0.2, b + GAP / 2, top + 0.2)
        for lvt, a, b in runs(lambda e: isinstance(e, Mos) and e.kind.endswith("l")):
            if lvt:
                box(cell, "lvtn", a - GAP / 2, y - 0.35, b + GAP / 2, top + 0.3)
        if pmos:
            box(cell, "nwell", x0 - 0.5, y - 0.75, x - GAP + 0.5, top + 0.45)
        return top, x - GAP

    def _draw_cap(self, units, x0, y, size, pitch):
        """units: (top net, bottom net, tab side) or None for a gap in the row."""
        cell = self.cell
        pitch = pitch or size + 2.8
        tops = sorted({u[0] for u in units if u}, key=self._order)
        bottoms = sorted({u[1] for u in units if u}, key=self._order)
        track_y = {net: y + 0.8 + i * 0.8 for i, net in enumerate(bottoms)}
        capm_top = y + 0.2 + size
        line_y = {net: capm_top + 1.64 + i * 0.8 for i, net in enumerate(tops)}
        assert len(bottoms) * 0.8 + 0.6 < size
        for i, unit in enumerate(units):
            if not unit:
                continue
            top, bottom, side = unit
            ux = x0 + 1.2 + i * pitch
            box(cell, "capm", ux, y + 0.2, ux + size, capm_top)
            box(cell, "met4", ux, y + 0.2, ux + size, capm_top)
            n = int((size - 1.0) / 1.2) + 1
            start = (size - (n - 1) * 1.2) / 2
            for a in range(n):
                for b in range(n):
                    square(cell, "via3", ux + start + a * 1.2, y + 0.2 + start + b * 1.2, 0.2)
            tab = ux - 0.7 if side == "left" else ux + size + 0.7
            if side == "left":
                box(cell, "met3", ux - 1.2, y, ux + size + 0.2, capm_top + 0.2)
            else:
                box(cell, "met3", ux - 0.2, y, ux + size + 1.2, capm_top + 0.2)
            ty = track_y[bottom]
            for dx in (-0.25, 0.25):
                square(cell, "via2", tab + dx, ty, 0.2)
            self.tracks.append((bottom, ty, [tab - 0.25, tab + 0.25], 0.4))
            cx = ux + size / 2
            ly = line_y[top]
            box(cell, "met4", cx - 0.5, capm_top - 0.1, cx + 0.5, ly + 0.3)
            for dx in (-0.2, 0.2):
                square(cell, "via3", cx + dx, ly, 0.2)
            self.lines.append((top, ly, [cx - 0.5, cx + 0.5]))
        right = x0 + 1.2 + (len(units) - 1) * pitch + size + 1.2
        return line_y[tops[-1]] + CAPM_TO_M3 + 0.1, right

    def _order(self, net):
        return (net not in ("vss", "vdda"), net)

    def build(self):
        y = 0.0
        self.xmin, self.xmax = 1e9, -1e9
        below = []  # up terminals of the row below
        for index, row in enumerate(self.rows):
            if row[0] == "mos":
                elements = row[1]
                self.pending_up, self.pending_down = [], []
                # a throwaway drawing gives the gate nets, which set the channel below
                probe = gdstk.Cell("probe")
                keep, self.cell = self.cell, probe
                self._draw_mos(elements, row[2], 0.0)
                self.cell = keep
                down_nets = sorted({t[2] for t in self.pending_down}, key=self._order)
                up_nets = sorted({t[2] for t in below}, key=self._order)
                lower = {net: y + 0.6 + i * TRACK for i, net in enumerate(up_nets)}
                ybase = y + (len(up_nets) + len(down_nets)) * TRACK + 1.2
                if index == 0:
                    ybase = y + len(down_nets) * TRACK + 1.2
                upper = {net: ybase - 1.2 - j * TRACK for j, net in enumerate(down_nets)}
                self._straps(below, lower, +1)
                self.pending_up, self.pending_down = [], []
                top, right = self._draw_mos(elements, row[2], ybase)
                self._straps(self.pending_down, upper, -1)
                below = self.pending_up
                self.xmin, self.xmax = min(self.xmin, row[2] - 1), max(self.xmax, right + 1)
                y = top
            else:
                if below:
                    up_nets = sorted({t[2] for t in below}, key=self._order)
                    lower = {net: y + 0.6 + i * TRACK for i, net in enumerate(up_nets)}
                    self._straps(below, lower, +1)
                    y += len(up_nets) * TRACK + 0.6
                    below = []
                y += 1.0
                top, right = self._draw_cap(row[1], row[2], y, row[3], row[4])
                self.xmin, self.xmax = min(self.xmin, row[2] - 1), max(self.xmax, right + 1)
                y = top
        if below:
            up_nets = sorted({t[2] for t in below}, key=self._order)
            lower = {net: y + 0.6 + i * TRACK for i, net in enumerate(up_nets)}
            self._straps(below, lower, +1)
            y += len(up_nets) * TRACK + 1.0
        self.ymax = y
        if self.frame:
            self.xmin, self.xmax = self.frame
        self._runners()
        return self.cell

    def _straps(self, terminals, tracks, direction):
        for x, y, net in terminals:
            ty = tracks[net]
            if direction > 0:
                box(self.cell, "met1", x - 0.14, y, x + 0.14, ty + 0.16)
            else:
                box(self.cell, "met1", x - 0.14, ty - 0.16, x + 0.14, y)
            square(self.cell, "via", x, ty, 0.15)
        grouped = {}
        for x, y, net in terminals:
            grouped.setdefault(net, []).append(x)
        for net, xs in grouped.items():
            self.tracks.append((net, tracks[net], xs, 0.3))

    def _runners(self):
        nets = sorted({t[0] for t in self.tracks} | {t[0] for t in self.lines}, key=self._order)
        # listed nets keep their slot even where absent, so shared runners line up
        left = list(self.left_first)
        left += [n for n in nets if n not in left and n not in self.right_first]
        self.runner_x, self.label_at = {}, {}
        for i, net in enumerate(left):
            self.runner_x[net] = self.xmin - 2.0 - i * RUNNER
        for i, net in enumerate(self.right_first):
            self.runner_x[net] = self.xmax + 2.0 + i * RUNNER
        taps = {}
        for net, ty, xs, width in self.tracks:
            rx = self.runner_x[net]
            box(self.cell, "met2", min(xs + [rx]) - 0.2, ty - width / 2, max(xs + [rx]) + 0.2, ty + width / 2)
            square(self.cell, "via2", rx, ty, 0.2)
            taps.setdefault(net, []).append(ty)
        for net, ly, xs in self.lines:
            rx = self.runner_x[net]
            box(self.cell, "met3", min(xs + [rx]) - 0.3, ly - 0.2, max(xs + [rx]) + 0.3, ly + 0.2)
            square(self.cell, "via3", rx, ly, 0.2)
            taps.setdefault(net, []).append(ly)
        track_ys = {}
        for net, ty, xs, width in self.tracks:
            track_ys.setdefault(net, []).append(ty)
        for net, ys in taps.items():
            rx = self.runner_x[net]
            low, high = min(ys) - 0.35, max(ys) + 0.35
            if self.edge and net in self.edge[1]:
                if self.edge[0] == "bottom":
                    low = -1.0
                else:
                    high = self.ymax + 1.0
            box(self.cell, "met4", rx - 0.2, low, rx + 0.2, high)
            # met3 pads of one runner merge where they would sit closer than the spacing rule
            runner_pads(self.cell, rx, sorted(track_ys.get(net, [])))
            self.label_at[net] = (rx, (min(ys) + max(ys)) / 2)
            if net in self.ports:
                self.cell.add(gdstk.Label(net, (rx, (min(ys) + max(ys)) / 2), layer=TEXT[0], texttype=TEXT[1]))
        missing = [p for p in self.ports if p not in taps]
        if missing:
            sys.exit(f"{self.cell.name}: ports without metal: {missing}")


# CAPACITOR ARRAY ORDER
# One half of the 6 x 6 core, top row first: S is Cs, F is Cf, H is Ch, D the inner dummy.
# Cs and Ch share the centre of the half, Cf sits 0.1 unit above it.
HALF = ["HHH", "FFH", "SFS", "SDS", "HFF", "HHH"]

ARRAY_PORTS = """inp inn vrefp vrefn vcm outp outn sum_p sum_n cmfb vref smp smp_b scm scm_b stv stv_b
con con_b cso cso_b cfo cfo_b rp rp_b rn rn_b htv htv_b hts hts_b ors ors_b c1 c1_b c2 c2_b pre pre_b vdda vss"""
OTA_PORTS = "inp inn outp outn vcm cmg vref en ibias vdda vss"

# Shared runners line up in both leaves, summing nodes innermost and outputs outermost
ARRAY_LEFT = ["sum_p", "vss", "vdda", "vcm", "cmfb", "vref", "outp"]
ARRAY_RIGHT = ["sum_n", "vrefn", "inn", "outn", "top_n", "ht_n", "bs_n", "bf_n", "toprn", "botrn"]
OTA_LEFT = ["inn", "vss", "vdda", "vcm", "cmg", "vref", "outp"]
OTA_RIGHT = ["inp", "-", "-", "outn"]  # "-" holds a slot
SHARED = {"sum_p": "inn", "sum_n": "inp", "outp": "outp", "outn": "outn", "vcm": "vcm",
          "cmfb": "cmg", "vref": "vref", "vdda": "vdda", "vss": "vss"}

# SWITCHES: name, a, b, gate
SWITCHES_P = [
    ("smp_sp", "bs_p", "inp", "smp"), ("smp_fp", "bf_p", "inp", "smp"),
    ("scm_sp", "bs_p", "vcm", "scm"), ("scm_fp", "bf_p", "vcm", "scm"),
    ("rp_p", "bs_p", "vrefp", "rp"), ("rn_p", "bs_p", "vrefn", "rn"),
    ("cso_p", "bs_p", "outp", "cso"), ("cfo_p", "bf_p", "outp", "cfo"),
    ("stv_p", "top_p", "vcm", "stv"), ("con_p", "top_p", "sum_p", "con"),
    ("htv_p", "ht_p", "vcm", "htv"), ("hts_p", "ht_p", "sum_p", "hts"),
    ("ors_sp", "sum_p", "vcm", "ors"), ("ors_op", "outp", "vcm", "ors"),
    ("pop", "outp", "vcm", "pre"),
]
MIRROR = {"bs_p": "bs_n", "bf_p": "bf_n", "top_p": "top_n", "ht_p": "ht_n", "sum_p": "sum_n",
          "outp": "outn", "inp": "inn", "vrefp": "vrefn", "vrefn": "vrefp"}
SWITCHES_N = [(n, MIRROR.get(a, a), MIRROR.get(b, b), g) for n, a, b, g in SWITCHES_P]

# CMFB switches: drain gate source, the gate taken as c1, c2 or pre (n) and its complement (p)
CMFB_SWITCHES = [
    "botrp c1 cmfb", "toprp c1 outp", "botrp c2 vref", "toprp c2 vcm", "botrp pre vref", "toprp pre vcm",
    "cmfb pre vref",
    "toprn pre vcm", "botrn pre vref", "toprn c2 vcm", "botrn c2 vref", "toprn c1 outn", "botrn c1 cmfb",
]


def draw_array(frame=None):
    layout = Layout("mdac_array", ARRAY_PORTS, ARRAY_LEFT, ARRAY_RIGHT, ("bottom", SHARED), frame)
    w, l = TGATE
    cw, cl = CMFB_SWITCH
    switches = SWITCHES_P + SWITCHES_N[::-1]
    cmfb_n = [Mos("nl", f"{d} {g} {s}", cw, cl) for d, g, s in (x.split() for x in CMFB_SWITCHES)]
    cmfb_p = [Mos("pl", f"{d} {g}_b {s}", cw, cl) for d, g, s in (x.split() for x in CMFB_SWITCHES)]
    half = len(SWITCHES_P)
    n_row = [Mos("nl", f"{a} {g} {b}", w, l) for _, a, b, g in switches]
    p_row = [Mos("pl", f"{a} {g}_b {b}", w, l) for _, a, b, g in switches]
    layout.mos_row(n_row[:half] + cmfb_n + n_row[half:])
    layout.mos_row(p_row[:half] + cmfb_p + p_row[half:])

    layout.cap_row([("toprp", "botrp", "left"), ("outp", "cmfb", "left"),
                    ("outn", "cmfb", "right"), ("toprn", "botrn", "right")], size=CMFB_CAP)

    kinds = {"S": ("top_p", "bs_p"), "F": ("top_p", "bf_p"), "H": ("ht_p", "outp"), "D": ("vss", "vss")}
    ring = [("vss", "vss", "left")] * 4 + [("vss", "vss", "right")] * 4
    layout.cap_row(ring)
    for text in HALF[::-1]:
        left = [kinds[k] + ("left",) for k in text]
        right = [(MIRROR.get(t, t), MIRROR.get(b, b), "right") for t, b, _ in left[::-1]]
        layout.cap_row([ring[0]] + left + right + [ring[-1]])
    layout.cap_row(ring)
    return layout


def fingers(name, count=None):
    kind, nets, w, l, m = OTA[name]
    return [Mos(kind, nets, w, l, name) for _ in range(count or m)]


def interleave(a, b):
    return [x for pair in zip(a, b) for x in pair]


def matched(name, devices):
    kind, _, w, l, _ = OTA[name]
    return [dummy(kind, w, l)] + devices + [dummy(kind, w, l)]


class TallTap(Tap):
    """A well tap as tall as its row, contacted along its whole height."""

    def __init__(self, kind, net, height):
        super().__init__(kind, net)
        self.height = self.w = height

    def draw(self, cell, x, y, row):
        box(cell, "tap", x, y, x + self.width, y + self.height)
        cx = x + self.width / 2
        count = int((self.height - 0.12 - 0.17) / 0.36 + 1e-6) + 1
        span = (count - 1) * 0.36 + 0.17
        y0 = snap(y + (self.height - span) / 2)
        for i in range(count):
            square(cell, "licon", cx, y0 + 0.085 + i * 0.36, 0.17)
            square(cell, "mcon", cx, y0 + 0.085 + i * 0.36, 0.17)
        box(cell, "li", cx - 0.085, y0 - 0.08, cx + 0.085, y0 + span + 0.08)
        row.up(cx, y0 - 0.06, self.net)


def tall_row(layout, elements):
    """A PMOS row whose taps span its height: above a short tap, diffusion in a row this tall lies
    farther than the latch-up rule's 15 um from it."""
    height = max(e.height for e in elements)
    layout.mos_row(elements, tap=lambda: TallTap("ntap", "vdda", height))


def draw_ota(frame=None):
    layout = Layout("ota", OTA_PORTS, OTA_LEFT, OTA_RIGHT, ("top", set(SHARED.values())), frame)
    tail = fingers("MT")
    bias = fingers("MB0", 4) + fingers("MB1") + fingers("MB2") + fingers("RT") + fingers("MB0", 3)
    layout.mos_row(matched("MT", tail[:16] + bias + tail[16:]))
    layout.mos_row(matched("MS1", fingers("MNB") + fingers("RS") + interleave(fingers("MS1"), fingers("MS2"))))
    small = fingers("MNC") + fingers("SB0") + fingers("SNC") + fingers("SBN") + fingers("MEN")
    layout.mos_row(matched("MN1", fingers("MNBC") + fingers("RN") + interleave(fingers("MN1"), fingers("MN2"))) + small)
    pair = []
    for _ in range(4):
        pair += fingers("M1", 1) + fingers("M2", 2) + fingers("M1", 1)
    layout.mos_row(matched("M1", pair) + fingers("RI"))
    cascodes = fingers("MP4C") + fingers("RC") + interleave(fingers("MC1"), fingers("MC2"))
    tall_row(layout, matched("MC1", cascodes) + fingers("MPE"))
    bias_p = [d for n in ("MPD", "MP3", "MP4", "MPC", "MEP", "SRF", "SBP", "SPC") for d in fingers(n)]
    tall_row(layout, matched("MP1", fingers("RP") + interleave(fingers("MP1"), fingers("MP2"))) + bias_p)
    layout.cap_row([("outp", "vss", "left"), ("outn", "vss", "right")], size=OTA_CAP)
    return layout


# HIGH-PO RESISTOR
# The kit's 0.35 um device: the body is the poly-resistor marker and each head carries a 2 um licon slot.
# Magic extracts it as res_high_po_0p35, which the kit's models define as res_high_po at w = 0.35.
LAYER.update({"polyres": (66, 13), "rpm": (86, 20)})
HEAD = 2.08  # poly beyond the body at each end
RPM_WIDTH = 1.27


class HighPo:
    def __init__(self, nets, w, l, name=""):
        self.kind, self.w, self.l, self.name = "pr", w, l, name  # p+ poly, so the row's psdm covers it
        self.left, self.right = nets.split()
        self.margin = 0.3
        self.width = 2 * self.margin + l + 2 * HEAD
        self.height = RPM_WIDTH

    def draw(self, cell, x, y, row):
        cy = y + self.height / 2
        half = self.w / 2
        x0 = x + self.margin
        x1 = x0 + self.l + 2 * HEAD
        box(cell, "poly", x0, cy - half, x1, cy + half)
        box(cell, "polyres", x0 + HEAD, cy - half, x1 - HEAD, cy + half)
        box(cell, "rpm", x0 - 0.2, y, x1 + 0.2, y + self.height)
        box(cell, "npc", x0 - 0.095, cy - 0.27, x1 + 0.095, cy + 0.27)
        for edge, outward, net in ((x0 + HEAD, -1, self.left), (x1 - HEAD, 1, self.right)):
            end = edge + outward * HEAD
            box(cell, "licon", edge, cy - 0.095, edge + outward * 2.0, cy + 0.095)
            box(cell, "li", edge - outward * 0.08, cy - half, end, cy + half)
            for i in range(6):
                square(cell, "mcon", edge + outward * (0.095 + i * 0.36), cy, 0.17)
            box(cell, "met1", edge - outward * 0.055, cy - 0.125, end - outward * 0.03, cy + 0.125)
            row.up(edge + outward * HEAD / 2, cy - 0.125, net)


def part(table, name, flip=False):
    """flip swaps the diffusion columns, which mirrors a device of the right half."""
    kind, nets, w, l = table[name]
    if flip:
        drain, gate, source = nets.split()
        nets = f"{source} {gate} {drain}"
    return Mos(kind, nets, w, l, name)


def ptap():
    return Tap("ptap", "vss")


def ntap():
    return Tap("ntap", "vdda")


# COMPARATOR DEVICES
# name: (kind, drain gate source, w, l)
COMPARATOR = {
    "TAIL": ("n", "tail clk vss", 4, 0.15),
    "INP": ("n", "dp inp tail", 8, 0.5),
    "INN": ("n", "dn inn tail", 8, 0.5),
    "LNP": ("n", "lp ln dp", 2, 0.25),
    "LNN": ("n", "ln lp dn", 2, 0.25),
    "LPP": ("p", "lp ln vdda", 2, 0.25),
    "LPN": ("p", "ln lp vdda", 2, 0.25),
    "RLP": ("p", "lp clk vdda", 1, 0.15),
    "RLN": ("p", "ln clk vdda", 1, 0.15),
    "RDP": ("p", "dp clk vdda", 1, 0.15),
    "RDN": ("p", "dn clk vdda", 1, 0.15),
    "APP": ("p", "ap lp vdda", 0.84, 0.15),
    "APN": ("n", "ap lp vss", 0.42, 0.15),
    "ANP": ("p", "an ln vdda", 0.84, 0.15),
    "ANN": ("n", "an ln vss", 0.42, 0.15),
    "BPP": ("p", "sp ap vdda", 0.84, 0.15),
    "BPN": ("n", "sp ap vss", 0.42, 0.15),
    "BNP": ("p", "sn an vdda", 0.84, 0.15),
    "BNN": ("n", "sn an vss", 0.42, 0.15),
    "QP1": ("p", "q sp vdda", 1, 0.15),
    "QP2": ("p", "q qb vdda", 1, 0.15),
    "QN1": ("n", "q sp qs", 1, 0.15),
    "QN2": ("n", "qs qb vss", 1, 0.15),
    "BP1": ("p", "qb sn vdda", 1, 0.15),
    "BP2": ("p", "qb q vdda", 1, 0.15),
    "BN1": ("n", "qb sn bs", 1, 0.15),
    "BN2": ("n", "bs q vss", 1, 0.15),
}
COMPARATOR_PORTS = "inp inn clk q qb vdda vss"

# TWINS
# The p side is drawn on the left and the n side as its mirror image on the right. lp and q also reach the
# right half (the latch and NAND cross-coupling), and ln and qb the left half.
DEVICE_TWINS = {"INP": "INN", "LNP": "LNN", "LPP": "LPN", "RLP": "RLN", "RDP": "RDN", "APP": "ANP", "APN": "ANN",
                "BPP": "BNP", "BPN": "BNN", "QP1": "BP1", "QP2": "BP2", "QN1": "BN1", "QN2": "BN2"}
NET_TWINS = [("lp", "ln"), ("dp", "dn"), ("inp", "inn"), ("ap", "an"), ("sp", "sn"), ("q", "qb"), ("qs", "bs")]
CROSSING = [("lp", "ln"), ("q", "qb")]
CROSSOVER = 0.7  # x of the jumper ends, at the gates of the latch pairs next to the middle
COMPARATOR_SHARED = ["vss", "vdda", "tail", "clk"]


def far(net):
    return net + "_x"


class MirrorLayout(Layout):
    """Drawn about x = 0, the right half the mirror image of the left. A net and its twin share every track, the
    net's piece on the left and the twin's on the right, and their runners sit at equal distances. The piece of a
    crossing net in the far half (NAME_x) takes the track next to its own, and the two swap sides at x = 0, one
    in a met2 jog and the other in a met3 jumper. Shared nets run the whole width, with a runner on each side."""

    def __init__(self, name, ports, twins, crossing, shared):
        super().__init__(name, ports, [p for p, _ in twins] + shared, [n for _, n in twins] + ["-"] * len(shared))
        self.shared, self.crossing, self.crossovers = shared, crossing, []
        self.home = {far(net): net for pair in crossing for net in pair}
        order = []
        for p, n in twins:
            order.append((p, n))
            if (p, n) in crossing:
                order.append((far(n), far(p)))
        self.slot = {}
        for i, (p, n) in enumerate(order):
            self.slot[p] = self.slot[n] = i
        for i, net in enumerate(shared):
            self.slot[net] = len(order) + i

    def _keys(self, terminals):
        nets = {t[2] for t in terminals}
        nets |= {self.home[net] for net in nets if net in self.home}
        return sorted({self.slot[net] for net in nets})

    def _place(self, keys, place):
        tracks = {net: place(keys.index(key)) for net, key in self.slot.items() if key in keys}
        for p, n in self.crossing:
            if far(p) in tracks:
                count = sum(1 for c in self.crossovers if c[0] == p)
                self.crossovers.append((p, n, tracks[p], tracks[far(p)], 1 if count % 2 == 0 else -1))
        return tracks

    def build(self):
        y = 0.0
        self.xmin, self.xmax = 1e9, -1e9
        below = []
        for _, elements, x0 in self.rows:
            # a throwaway drawing gives the gate nets, which set the channel below
            self.pending_up, self.pending_down = [], []
            probe = gdstk.Cell("probe")
            keep, self.cell = self.cell, probe
            self._draw_mos(elements, x0, 0.0)
            self.cell = keep
            down, up = self._keys(self.pending_down), self._keys(below)
            ybase = y + (len(up) + len(down)) * TRACK + 1.2
            self._straps(below, self._place(up, lambda i: y + 0.6 + i * TRACK), +1)
            self.pending_up, self.pending_down = [], []
            top, right = self._draw_mos(elements, x0, ybase)
            self._straps(self.pending_down, self._place(down, lambda j: ybase - 1.2 - j * TRACK), -1)
            below = self.pending_up
            self.xmin, self.xmax = min(self.xmin, x0 - 1), max(self.xmax, right + 1)
            y = top
        up = self._keys(below)
        self._straps(below, self._place(up, lambda i: y + 0.6 + i * TRACK), +1)
        self.ymax = y + len(up) * TRACK + 1.0
        self._runners()
        return self.cell

    def _runners(self):
        # CROSSOVERS
        # The jumper alternates between the twins from one crossover to the next, so each carries it as often.
        pieces, kept = {}, []
        for net, ty, xs, width in self.tracks:
            if net in self.home:
                pieces[net, ty] = xs
            else:
                kept.append((net, ty, xs, width))
        self.tracks = kept
        for p, n, home, piece, sign in self.crossovers:
            jumper, jog = (p, n) if sign > 0 else (n, p)
            self.tracks += [(jumper, home, [-sign * CROSSOVER], 0.3), (jog, home, [0.0], 0.3)]
            xs = pieces[far(jumper), piece] + [sign * CROSSOVER]
            box(self.cell, "met2", min(xs) - 0.2, piece - 0.15, max(xs) + 0.2, piece + 0.15)
            xs = pieces[far(jog), piece]
            low, high = (min(xs) - 0.2, 0.15) if sign > 0 else (-0.15, max(xs) + 0.2)
            box(self.cell, "met2", low, piece - 0.15, high, piece + 0.15)
            box(self.cell, "met2", -0.15, min(home, piece) - 0.15, 0.15, max(home, piece) + 0.15)
            square(self.cell, "via2", -sign * CROSSOVER, home, 0.2)
            square(self.cell, "via2", sign * CROSSOVER, piece, 0.2)
            x = -sign * CROSSOVER
            box(self.cell, "met3", x - 0.2, min(home, piece) - 0.2, x + 0.2, max(home, piece) + 0.2)
            box(self.cell, "met3", -CROSSOVER - 0.2, piece - 0.2, CROSSOVER + 0.2, piece + 0.2)
        super()._runners()

        # MIRRORED RUNNERS OF SHARED NETS
        for net in self.shared:
            rx = -self.runner_x[net]  # rows are centred on x = 0
            ys = sorted(ty for name, ty, xs, width in self.tracks if name == net)
            for name, ty, xs, width in self.tracks:
                if name == net:
                    box(self.cell, "met2", min(xs) - 0.2, ty - width / 2, rx + 0.2, ty + width / 2)
                    square(self.cell, "via2", rx, ty, 0.2)
            box(self.cell, "met4", rx - 0.2, ys[0] - 0.35, rx + 0.2, ys[-1] + 0.35)
            runner_pads(self.cell, rx, ys)


def comparator_row(left, centre=(), inward=False):
    """left: the p side from the edge inward, device names or elements; the n side mirrors it.
    inward turns the sources of the p side to the middle."""
    away = {"left": {n: far(n) for _, n in CROSSING}, "right": {p: far(p) for p, _ in CROSSING}}

    def element(item, flip, side):
        if not isinstance(item, str):
            return item
        kind, nets, w, l = COMPARATOR[item]
        nets = " ".join(away[side].get(net, net) for net in nets.split())
        return part({item: (kind, nets, w, l)}, item, flip)

    right = [DEVICE_TWINS.get(item, item) for item in reversed(left)]
    return ([element(i, inward, "left") for i in left] + list(centre)
            + [element(i, not inward, "right") for i in right])


def draw_comparator():
    layout = MirrorLayout("comparator", COMPARATOR_PORTS, NET_TWINS, CROSSING, COMPARATOR_SHARED)

    # input pair about the tail switch
    tail = part(COMPARATOR, "TAIL")
    layout.mos_row(comparator_row([ptap(), dummy("n", 8, 0.5), "INP"], [tail], inward=True), taps=False)

    # latch n pair between the n halves of the buffers and the NAND latch
    logic = [ptap(), "QN2", "QN1", "BPN", "APN", ptap(), dummy("n", 2, 0.25), "LNP"]
    layout.mos_row(comparator_row(logic), taps=False)

    # precharge and latch p pair
    layout.mos_row(comparator_row([ntap(), "RDP", "RLP", ntap(), dummy("p", 2, 0.25), "LPP"]), taps=False)

    # p halves of the buffers and the NAND latch
    layout.mos_row(comparator_row([ntap(), "QP2", "QP1", "BPP", "APP"], [ntap()]), taps=False)
    return layout


# BIAS DEVICES
BIAS = {
    "ENBP": ("p", "en_b en vdda", 0.84, 0.15),
    "ENBN": ("n", "en_b en vss", 0.42, 0.15),
    "ENAP": ("p", "en_a en_b vdda", 0.84, 0.15),
    "ENAN": ("n", "en_a en_b vss", 0.42, 0.15),
    "N1": ("n", "vn vn vss", 8, 2),
    "N2": ("n", "vp vn nr", 8, 2),  # four fingers
    "P1": ("pl", "vn vp vdda", 10, 2),
    "P2": ("pl", "vp vp vdda", 10, 2),
    "POUT": ("pl", "ibias_ota vp vdda", 10, 2),  # four fingers
    "SUP": ("p", "start en_b vdda", 0.42, 20),
    "SDN": ("n", "start vn vss", 8, 2),
    "SCL": ("n", "start en_b vss", 0.42, 0.15),
    "KICK": ("n", "vp start vss", 1, 0.5),
    "OFFP": ("p", "vp en_a vdda", 0.84, 0.15),
    "OFFN": ("n", "vn en_b vss", 0.42, 0.15),
}
BIAS_RESISTOR = ("nr vss", 0.35, 22.5)
BIAS_PORTS = "en ibias_ota vdda vss"


def draw_bias():
    layout = Layout("bias", BIAS_PORTS)
    device = lambda name, flip=False: part(BIAS, name, flip)

    # degeneration
    layout.mos_row([ptap(), HighPo(*BIAS_RESISTOR, "R"), ptap()], taps=False)

    # n diode between two fingers of the degenerated device on each side
    left = [dummy("n", 8, 2), device("N2"), device("N2"), ptap()]
    right = [ptap(), device("N2", True), device("N2", True), dummy("n", 8, 2)]
    layout.mos_row([ptap()] + left + [device("N1")] + right + [ptap()], taps=False)

    # enable, start-up and power-down n devices
    small_n = [device(name) for name in ("ENBN", "ENAN", "OFFN", "SCL", "KICK")]
    layout.mos_row([ptap()] + small_n + [ptap(), device("SDN"), ptap()], taps=False)

    # p mirror, its diode and the output mirror
    left = [dummy("pl", 10, 2), device("POUT"), device("POUT"), ntap()]
    right = [ntap(), device("POUT", True), device("POUT", True), dummy("pl", 10, 2)]
    layout.mos_row([ntap()] + left + [device("P1"), device("P2", True)] + right + [ntap()], taps=False)

    # enable, start-up and power-down p devices
    small_p = [device(name) for name in ("ENBP", "ENAP", "OFFP")]
    layout.mos_row([ntap()] + small_p + [ntap(), device("SUP"), ntap()], taps=False)
    return layout


def write(cell, name):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    OUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT / f"{name}.gds")


if __name__ == "__main__":
    array, ota = draw_array(), draw_ota()
    array.build()
    ota.build()
    frame = (min(array.xmin, ota.xmin), max(array.xmax, ota.xmax))
    array, ota = draw_array(frame), draw_ota(frame)
    write(array.build(), "mdac_array")
    write(ota.build(), "ota")

    # abutted top cell, the array above the OTA with the shared runners meeting
    top = gdstk.Cell("mdac_core")
    top.add(gdstk.Reference(ota.cell))
    top.add(gdstk.Reference(array.cell, (0, ota.ymax + 2.0)))
    for leaf, dy, names in ((array, ota.ymax + 2.0, ARRAY_PORTS.split()), (ota, 0.0, ["en", "ibias"])):
        for net in names:
            x, y = leaf.label_at[net]
            box(top, "met4", x - 0.2, y + dy - 0.5, x + 0.2, y + dy + 0.5)
            top.add(gdstk.Label(net, (x, y + dy), layer=TEXT[0], texttype=TEXT[1]))
    write(top, "mdac_core")

    for draw in (draw_comparator, draw_bias):
        leaf = draw()
        write(leaf.build(), leaf.cell.name)
