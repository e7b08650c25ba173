# ===========================================================================
# main_ota.py    layout of the main OTA core with its CMFB
# ===========================================================================

import argparse
import math
from collections import defaultdict
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# ---------------------------------------------------------------------------
# Rules, um
# ---------------------------------------------------------------------------

CONTACT   = 0.17
STRIP     = 0.29    # contacted diffusion between gates
ENDCAP    = 0.13
STRAP_GAP = 0.34    # diffusion to gate strap: end cap plus poly spacing
STRAP     = 0.33
TAP       = 0.47
M1_STRAP  = 0.26
BALANCE   = 11.0    # length of inn's apron under its vss plate
APRON     = 0.2     # height of that apron
HEAD      = 2.08    # res_high_po poly beyond its body: 2.0 um contact slot, 0.08 surround

# cut size, spacing, (lower enclosure, its long side), (upper enclosure, its long side)
VIAS = {
    ("m1", "m2"): ("via1", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    ("m2", "m3"): ("via2", 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    ("m3", "m4"): ("via3", 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}


def nm(value):
    return int(round(value * 1000))


# ---------------------------------------------------------------------------
# Drawing with nets on the routing layers
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.plain = defaultdict(db.Region)
        self.nets = defaultdict(lambda: defaultdict(db.Region))
        self.labels = []
        self.missed = []
        self.keepout = defaultdict(db.Region)
        self.ndiff, self.pdiff, self.lvt = db.Region(), db.Region(), db.Region()
        self.ntap, self.ptap, self.nwell_boxes = db.Region(), db.Region(), db.Region()

    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        if net is None:
            self.plain[layer].insert(shape)
        else:
            self.nets[layer][net].insert(shape)
        return shape

    def label(self, layer, net, x, y):
        self.labels.append((layer, net, x, y))

    def region(self, layer):
        merged = self.plain[layer].dup()
        for region in self.nets[layer].values():
            merged += region
        return merged.merged()

    def shorts(self):
        """Pairs of nets that touch on one routing layer."""
        found = []
        for layer, nets in self.nets.items():
            names = sorted(nets)
            for i, a in enumerate(names):
                for b in names[i + 1:]:
                    if not (nets[a].merged() & nets[b].merged()).is_empty() or nets[a].merged().interacting(nets[b].merged()).count():
                        found.append((layer, a, b))
        return found


def cut_array(drawing, layer, box, size, space, enclose):
    """Cuts of one size centred in box, each enclosed as given (x, y)."""
    ex, ey = enclose
    x1, y1, x2, y2 = box
    pitch = size + space
    columns = math.floor((x2 - x1 - 2 * ex - size) / pitch + 1e-9) + 1
    rows = math.floor((y2 - y1 - 2 * ey - size) / pitch + 1e-9) + 1
    if columns < 1 or rows < 1:
        return 0
    start_x = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
    start_y = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
    start_x, start_y = round(start_x * 200) / 200, round(start_y * 200) / 200
    for i in range(columns):
        for j in range(rows):
            x, y = start_x + i * pitch, start_y + j * pitch
            drawing.box(layer, x, y, x + size, y + size)
    return columns * rows


def vias(drawing):
    """A via array wherever two routing layers of one net cross, outside the keep-outs."""
    for (low, high), (cut, size, space, (low_short, low_long), (high_short, high_long)) in VIAS.items():
        for net in sorted(set(drawing.nets[low]) & set(drawing.nets[high])):
            crossing = (drawing.nets[low][net].merged() & drawing.nets[high][net].merged()) - drawing.keepout[cut]
            for polygon in crossing.merged().each():
                parts = [part for part in db.Region(polygon).decompose_convex_to_region().each() if part.is_box()]
                box = max(parts, key=lambda part: part.area()).bbox()
                bounds = tuple(value / 1000 for value in (box.left, box.bottom, box.right, box.top))
                short, long = max(low_short, high_short), max(low_long, high_long)
                wide = bounds[2] - bounds[0] >= bounds[3] - bounds[1]
                if not cut_array(drawing, cut, bounds, size, space, (long, short) if wide else (short, long)):
                    drawing.missed.append((cut, net, bounds))


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

class Island:
    """One diffusion with its fingers: strip j lies left of finger j."""

    def __init__(self, x, y, w, l, gates, strips, strip):
        self.x, self.y, self.w, self.l, self.strip = x, y, w, l, strip
        self.gates, self.strips = gates, strips
        self.pitch = l + strip
        self.width = len(gates) * self.pitch + strip
        self.right = x + self.width
        self.top = y + w
        self.groups = []

    def strip_x(self, j):
        return self.x + self.strip / 2 + j * self.pitch

    def finger_x(self, i):
        return self.x + self.strip + i * self.pitch + self.l / 2

    def xs(self, net):
        return [self.strip_x(j) for j, name in enumerate(self.strips) if name == net]


def contact_column(drawing, x, y1, y2):
    """Licons, local interconnect and mcons on a diffusion strip; returns the span of its metal-1 strap."""
    count = int((y2 - y1 - 0.12 - CONTACT) / (2 * CONTACT) + 1e-9) + 1
    span = (count - 1) * 2 * CONTACT + CONTACT
    start = round(((y1 + y2) / 2 - span / 2) * 200) / 200
    for k in range(count):
        drawing.box("licon", x - CONTACT / 2, start + k * 2 * CONTACT, x + CONTACT / 2, start + k * 2 * CONTACT + CONTACT)
    li_low, li_high = start - 0.08, start + span + 0.08
    count = int((y2 - y1 - 0.12 - CONTACT) / 0.36 + 1e-9) + 1
    span = (count - 1) * 0.36 + CONTACT
    start = round(((y1 + y2) / 2 - span / 2) * 200) / 200
    for k in range(count):
        drawing.box("mcon", x - CONTACT / 2, start + k * 0.36, x + CONTACT / 2, start + k * 0.36 + CONTACT)
    li_low, li_high = min(li_low, start), max(li_high, start + span)
    if li_high - li_low < 0.35:
        li_low, li_high = (li_low + li_high) / 2 - 0.175, (li_low + li_high) / 2 + 0.175
    drawing.box("li", x - CONTACT / 2, li_low, x + CONTACT / 2, li_high)
    low, high = start - 0.06, start + span + 0.06
    if high - low < 0.4:
        low, high = (low + high) / 2 - 0.2, (low + high) / 2 + 0.2
    return low, high


def mos(drawing, kind, x, y, w, l, gates, strips, sides=None, reach=None, lvt=False, strip=STRIP):
    """A multi-finger MOS. sides: gate net to 'top' or 'bottom' (default bottom).
    reach: strip or gate net to (low, high), how far its metal-1 straps run."""
    assert len(strips) == len(gates) + 1
    sides, reach = sides or {}, reach or {}
    island = Island(x, y, w, l, gates, strips, strip)
    drawing.box("diff", x, y, island.right, y + w)
    (drawing.ndiff if kind == "n" else drawing.pdiff).insert(db.Box(nm(x), nm(y), nm(island.right), nm(y + w)))
    straps = {j: contact_column(drawing, island.strip_x(j), y, y + w) for j in range(len(strips))}

    for i in range(len(gates)):
        fx = x + strip + i * island.pitch
        drawing.box("poly", fx, y - ENDCAP, fx + l, y + w + ENDCAP)
        if lvt:
            drawing.lvt.insert(db.Box(nm(fx), nm(y), nm(fx + l), nm(y + w)))

    # gate straps: runs of one net among the fingers strapped on one side
    runs = []
    for side in ("top", "bottom"):
        for i, net in enumerate(gates):
            if sides.get(net, "bottom") != side:
                continue
            if runs and runs[-1][1] == side and runs[-1][0] == net:
                runs[-1][2].append(i)
            else:
                runs.append((net, side, [i]))

    for net, side, fingers in runs:
        first, last = min(fingers), max(fingers)
        if side == "top":
            s1, s2 = y + w + STRAP_GAP, y + w + STRAP_GAP + STRAP
        else:
            s1, s2 = y - STRAP_GAP - STRAP, y - STRAP_GAP
        centre = (s1 + s2) / 2
        centres = [island.finger_x(i) for i in fingers]
        left = min(x + strip + first * island.pitch, centres[0] - CONTACT / 2 - 0.05)
        right = max(x + strip + last * island.pitch + l, centres[-1] + CONTACT / 2 + 0.05)
        drawing.box("poly", left, s1, right, s2)
        for i in fingers:
            fx = x + strip + i * island.pitch
            drawing.box("poly", fx, min(s1, y), fx + l, max(s2, y + w))
        for cx in centres:
            drawing.box("licon", cx - CONTACT / 2, centre - CONTACT / 2, cx + CONTACT / 2, centre + CONTACT / 2)
            drawing.box("mcon", cx - CONTACT / 2, centre - CONTACT / 2, cx + CONTACT / 2, centre + CONTACT / 2)
        drawing.box("npc", left - 0.05, centre - 0.185, right + 0.05, centre + 0.185)
        drawing.box("li", centres[0] - CONTACT / 2 - 0.08, centre - CONTACT / 2, centres[-1] + CONTACT / 2 + 0.08, centre + CONTACT / 2)
        m1_left, m1_right = centres[0] - CONTACT / 2 - 0.06, centres[-1] + CONTACT / 2 + 0.06

        # diode and dummy ties: strips of the gate's own net join its strap
        for j in range(first, last + 2):
            if strips[j] == net:
                low, high = straps[j]
                straps[j] = (min(low, centre - 0.16), max(high, centre + 0.16))
                m1_left = min(m1_left, island.strip_x(j) - M1_STRAP / 2)
                m1_right = max(m1_right, island.strip_x(j) + M1_STRAP / 2)
        drawing.box("m1", m1_left, centre - 0.16, m1_right, centre + 0.16, net)
        if net in reach and net not in strips:
            middle = (centres[0] + centres[-1]) / 2
            drawing.box("m1", middle - M1_STRAP / 2, min(centre, reach[net][0]), middle + M1_STRAP / 2, max(centre, reach[net][1]), net)
        island.groups.append((net, side, fingers, centre, m1_left, m1_right))

    for j, net in enumerate(strips):
        low, high = straps[j]
        if net in reach:
            low, high = min(low, reach[net][0]), max(high, reach[net][1])
        cx = island.strip_x(j)
        drawing.box("m1", cx - M1_STRAP / 2, low, cx + M1_STRAP / 2, high, net)
    return island


# ---------------------------------------------------------------------------
# Taps, rings, capacitors and resistors
# ---------------------------------------------------------------------------

def tap_strip(drawing, kind, x1, y1, x2, y2, net):
    drawing.box("tap", x1, y1, x2, y2)
    (drawing.ntap if kind == "n" else drawing.ptap).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    vertical = y2 - y1 > x2 - x1
    along = (y1, y2) if vertical else (x1, x2)
    centre = (x1 + x2) / 2 if vertical else (y1 + y2) / 2
    count = int((along[1] - along[0] - 0.24 - CONTACT) / (2 * CONTACT) + 1e-9) + 1
    span = (count - 1) * 2 * CONTACT + CONTACT
    start = round(((along[0] + along[1]) / 2 - span / 2) * 200) / 200
    for k in range(count):
        a = start + k * 2 * CONTACT
        if vertical:
            drawing.box("licon", centre - CONTACT / 2, a, centre + CONTACT / 2, a + CONTACT)
        else:
            drawing.box("licon", a, centre - CONTACT / 2, a + CONTACT, centre + CONTACT / 2)
    count = int((along[1] - along[0] - 0.24 - CONTACT) / 0.36 + 1e-9) + 1
    span_m = (count - 1) * 0.36 + CONTACT
    start_m = round(((along[0] + along[1]) / 2 - span_m / 2) * 200) / 200
    for k in range(count):
        a = start_m + k * 0.36
        if vertical:
            drawing.box("mcon", centre - CONTACT / 2, a, centre + CONTACT / 2, a + CONTACT)
        else:
            drawing.box("mcon", a, centre - CONTACT / 2, a + CONTACT, centre + CONTACT / 2)
    low, high = min(start, start_m) - 0.08, max(start + span, start_m + span_m) + 0.08
    if vertical:
        drawing.box("li", centre - CONTACT / 2, low, centre + CONTACT / 2, high)
    else:
        drawing.box("li", low, centre - CONTACT / 2, high, centre + CONTACT / 2)
    drawing.box("m1", x1, y1, x2, y2, net)


def ladder(drawing, kind, x1, x2, rungs, net):
    """Guard ring with rungs: tap strips along each y in rungs (bottom edges) and at both sides."""
    rungs = sorted(rungs)
    for y in rungs:
        tap_strip(drawing, kind, x1, y, x2, y + TAP, net)
    for low, high in zip(rungs, rungs[1:]):
        tap_strip(drawing, kind, x1, low + TAP, x1 + TAP, high, net)
        tap_strip(drawing, kind, x2 - TAP, low + TAP, x2, high, net)
    if kind == "n":
        drawing.nwell_boxes.insert(db.Box(nm(x1 - 0.2), nm(rungs[0] - 0.2), nm(x2 + 0.2), nm(rungs[-1] + TAP + 0.2)))


def mim(drawing, x, y, size, top, bottom, plate=(0.3, 0.3, 0.3, 0.3)):
    """A square cap_mim_m3_1 of side size, lower left corner at (x, y): capm with its via3 array
    under a met4 top plate, on a met3 bottom plate that reaches plate (left, bottom, right, top) beyond it."""
    drawing.box("capm", x, y, x + size, y + size)
    cut_array(drawing, "via3", (x, y, x + size, y + size), 0.2, 0.2, (0.14, 0.14))
    drawing.box("m4", x, y, x + size, y + size, top)
    drawing.box("m3", x - plate[0], y - plate[1], x + size + plate[2], y + size + plate[3], bottom)
    drawing.keepout["via2"].insert(db.Box(nm(x - 0.2), nm(y - 0.2), nm(x + size + 0.2), nm(y + size + 0.2)))
    drawing.keepout["via3"].insert(db.Box(nm(x - 0.3), nm(y - 0.3), nm(x + size + 0.3), nm(y + size + 0.3)))


def high_po(drawing, x, y, length, nets, width=1.41):
    """A straight res_high_po along x, its poly's lower left corner at (x, y); nets name the metal 1
    on the left and right heads."""
    right, top = x + length + 2 * HEAD, y + width
    drawing.box("poly", x, y, right, top)
    drawing.box("polyres", x + HEAD, y, right - HEAD, top)
    for layer, margin in (("npc", 0.095), ("psdm", 0.11), ("rpm", 0.2)):
        drawing.box(layer, x - margin, y - margin, right + margin, top + margin)

    # heads: 0.19 x 2.0 slots 0.52 apart, as the kit's own cell draws them
    slots = int((width - 0.35) / 0.71 + 1e-9) + 1
    first = y + width / 2 - (slots - 1) * 0.71 / 2
    for outer, inner, net in ((x, x + HEAD, nets[0]), (right, right - HEAD, nets[1])):
        inward = 1 if inner > outer else -1
        for k in range(slots):
            centre = first + k * 0.71
            drawing.box("licon", outer + 0.08 * inward, centre - 0.095, inner, centre + 0.095)
        drawing.box("li", outer, y, inner + 0.08 * inward, top)
        head = (outer + 0.03 * inward, y + 0.05, inner + 0.055 * inward, top - 0.05)
        cut_array(drawing, "mcon", (min(head[0], head[2]), head[1], max(head[0], head[2]), head[3]), CONTACT, 0.19, (0.065, 0.03))
        drawing.box("m1", *head, net)


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

def units(pattern, source, drains):
    """Strips and gates of two-finger units sharing a drain, e.g. 'ABBA'."""
    strips, gates = [source], []
    for unit in pattern:
        strips += [drains[unit], source]
        gates += [unit, unit]
    return gates, strips


def span(fingers, length, strip=STRIP):
    return fingers * (length + strip) + strip


def bus(drawing, net, y, x1, x2, height=0.4):
    """Metal-2 line through x1 and x2, reaching a wire's half width beyond both."""
    drawing.box("m2", min(x1, x2) - 0.2, y - height / 2, max(x1, x2) + 0.2, y + height / 2, net)


def trunk(drawing, net, x, y1, y2, width=0.4, layer="m3"):
    drawing.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2, net)


def pad(drawing, net, x, y, layers=("m2",), size=0.4):
    for layer in layers:
        drawing.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def build(drawing):
    islands = {}

    def place(name, kind, x, y, w, l, gates, strips, **kwargs):
        islands[name] = mos(drawing, kind, x, y, w, l, gates, strips, **kwargs)
        return islands[name]

    # =======================================================================
    # PMOS: folding sources and bias (PA), cascodes and replicas (PB)
    # =======================================================================

    half = span(18, 1) / 2
    top_rung = 16.625 + STRAP_GAP + STRAP + 0.4
    vdd_up = {"vdd": (0, top_rung + TAP / 2)}
    gates, strips = units("ABBAABBA", "vdd", {"A": "foldn", "B": "foldp"})
    gates, strips = ["vdd"] + ["pbias"] * 16 + ["vdd"], ["vdd"] + strips + ["vdd"]
    sources = place("sources", "p", -half, 0, 16.625, 1, gates, strips, sides={"vdd": "top"}, reach=vdd_up)
    pref = place("pref", "p", -half - 1 - span(2, 1), 0, 7, 1, ["pbias"] * 2, ["pref", "vdd", "pncas"], reach=vdd_up)
    rsrc = place("rsrc", "p", half + 1, 0, 16.625, 1, ["pbias"], ["vdd", "rfold"], reach=vdd_up)
    middle_rung = -(STRAP_GAP + STRAP + 0.365 + TAP)

    top = middle_rung - 0.35 - STRAP - STRAP_GAP
    vdd_mid = {"vdd": (top, middle_rung + TAP / 2)}
    # The folding nodes take the inner strips of the cascodes: they cost phase margin.
    cascode = span(8, 0.35)
    place("cascode_pn", "p", -0.5 - cascode, top - 4.375, 4.375, 0.35, ["gaten"] * 8, ["outn", "foldn"] * 4 + ["outn"], lvt=True)
    place("cascode_pp", "p", 0.5, top - 4.375, 4.375, 0.35, ["gatep"] * 8, ["outp", "foldp"] * 4 + ["outp"], lvt=True)
    x = -0.5 - cascode - 1
    for name, w, l, strips in (("psrcnc", 3.5, 0.35, ["pncas", "ncas", "pncas"]), ("pcasd", 3.5, 0.35, ["pmid", "pcas", "pmid"]),
                               ("prefc", 3.5, 0.35, ["pref", "pbias", "pref"]), ("pmid", 1.5, 1, ["vdd", "pmid"])):
        fingers = len(strips) - 1
        x -= span(fingers, l)
        place(name, "p", x, top - w, w, l, ["pcas"] * fingers, strips, sides={"pcas": "top"}, reach=vdd_mid, lvt=True)
        x -= 1
    x -= span(2, 1)
    gate_line = top - 4.375 - STRAP_GAP - STRAP / 2
    place("boost_load_n", "p", x, top - 4, 4, 1, ["bmirn"] * 2, ["gaten", "vdd", "bmirn"], reach={**vdd_mid, "gaten": (gate_line - 0.2, top)}, lvt=True)
    place("boost_load_p", "p", -x - span(2, 1), top - 4, 4, 1, ["bmirp"] * 2, ["bmirp", "vdd", "gatep"], reach={**vdd_mid, "gatep": (gate_line - 0.2, top)}, lvt=True)
    place("rpc", "p", 0.5 + cascode + 1, top - 4.375, 4.375, 0.35, ["pcas"], ["rfold", "cmref"], sides={"pcas": "top"}, lvt=True)
    bottom_rung = gate_line - 0.16 - 0.4 - TAP
    ladder(drawing, "n", -21, 21, [bottom_rung, middle_rung, top_rung], "vdd")
    nwell_bottom = bottom_rung - 0.2

    # =======================================================================
    # NMOS: input pair and boosters (NA), tail (NB), cascodes (NC), sinks (ND)
    # =======================================================================

    rungs = [nwell_bottom - 0.6 - TAP]
    na = rungs[-1] - 0.4 - STRAP_GAP - STRAP
    # The dummies' gates join their tail strips, so that LVS drops them as shorted.
    gates, strips = units("ABBAABBA", "tail", {"A": "foldn", "B": "foldp"})
    gates = ["tail"] + [{"A": "inp", "B": "inn"}[gate] for gate in gates] + ["tail"]
    half = span(18, 0.5) / 2
    place("input", "n", -half, na - 10, 10, 0.5, gates, ["tail"] + strips + ["tail"], sides={"inp": "top"}, lvt=True)
    # inp's strap runs 0.4 um under the rung above and meets more wiring than
    # inn's, 2.1 fF in all. inn's strap gets a metal-1 apron under a vss plate
    # of metal 2, over a tap strip, which brings both inputs within 0.1 fF.
    strap_low = na - 10 - STRAP_GAP - STRAP
    drawing.box("m1", -BALANCE / 2, strap_low - APRON, BALANCE / 2, strap_low + 0.1, "inn")
    under = strap_low - APRON - 0.2
    tap_strip(drawing, "p", -half, under - TAP, half, under, "vss")
    drawing.box("m2", -half, under - TAP, half, na - 10 - 0.15, "vss")
    boost = span(2, 2)
    boost_bus = [na - 1.6, na - 2.2, na - 2.8]
    reach = dict(zip(("bmirn", "btailn", "gaten", "bmirp", "btailp", "gatep"), [(y - 0.2, na) for y in boost_bus * 2]))
    place("boost_in_n", "n", -half - 1 - boost, na - 1, 1, 2, ["pmid", "foldn"], ["bmirn", "btailn", "gaten"],
          sides={"foldn": "top", "pmid": "top"}, reach=reach)
    place("boost_in_p", "n", half + 1, na - 1, 1, 2, ["foldp", "pmid"], ["gatep", "btailp", "bmirp"],
          sides={"foldp": "top", "pmid": "top"}, reach=reach)
    tail = span(1, 2)
    na_bottom = na - 16 - STRAP_GAP - STRAP - 0.4 - TAP
    vss_up = {"vss": (na - 16, rungs[0] + TAP / 2)}
    place("boost_tail_n", "n", -half - 2 - boost - tail, na - 16, 16, 2, ["ibias"], ["btailn", "vss"], reach=vss_up)
    place("boost_tail_p", "n", half + 2 + boost, na - 16, 16, 2, ["ibias"], ["vss", "btailp"], reach=vss_up)
    place("rin", "n", half + 3 + boost + tail, na - 10, 10, 0.5, ["vcm"], ["rfold", "rtail"], sides={"vcm": "top"}, lvt=True)
    vss_down = {"vss": (na_bottom + TAP / 2, na - 8)}
    place("mirrors", "n", -half - 1 - boost, na - 16, 8, 2, ["ibias"] * 2, ["pbias", "vss", "pcas"], sides={"ibias": "top"}, reach=vss_down)
    place("bias", "n", half + 1 + boost - span(1, 2), na - 16, 8, 2, ["ibias"], ["vss", "ibias"], sides={"ibias": "top"}, reach=vss_down)
    rungs.append(na_bottom)

    nb = rungs[-1] - 0.4 - STRAP_GAP - STRAP
    gates, strips = units("T" * 8, "vss", {"T": "tail"})
    place("tail", "n", -span(17, 2) / 2, nb - 14, 14, 2, ["ibias"] * 17, strips + ["rtail"], sides={"ibias": "top"},
          reach={"vss": (nb - 14 - 0.4 - TAP / 2, nb)})
    rungs.append(nb - 14 - 0.4 - TAP)

    nc = rungs[-1] - 0.4 - 2.5
    cascode = span(8, 0.5)
    vss_up = {"vss": (nc, rungs[-1] + TAP / 2)}
    place("cascode_nn", "n", -0.5 - cascode, nc, 2.5, 0.5, ["ncas"] * 8, ["sinkn", "outn"] * 4 + ["sinkn"], lvt=True)
    place("cascode_np", "n", 0.5, nc, 2.5, 0.5, ["ncas"] * 8, ["sinkp", "outp"] * 4 + ["sinkp"], lvt=True)
    place("ncasd", "n", -1.5 - cascode - span(2, 0.5), nc, 2, 0.5, ["ncas"] * 2, ["nmid", "ncas", "nmid"], lvt=True)
    place("nmid", "n", -2.5 - cascode - span(2, 0.5) - span(1, 1), nc, 1, 1, ["ncas"], ["vss", "nmid"], reach=vss_up)
    place("rnc", "n", 1.5 + cascode, nc, 2.5, 0.5, ["ncas"], ["cmmid", "cmref"], lvt=True)
    rungs.append(nc - STRAP_GAP - STRAP - 0.4 - TAP)

    nd = rungs[-1] - 0.4 - 3.125
    gates, strips = units("ABBAABBA", "vss", {"A": "sinkn", "B": "sinkp"})
    place("sinks", "n", -span(16, 1) / 2, nd, 3.125, 1, ["cmfb"] * 16 + ["cmref"], strips + ["cmmid"],
          reach={"vss": (nd, rungs[-1] + TAP / 2)})
    rungs.append(nd - STRAP_GAP - STRAP - 0.4 - TAP)

    # =======================================================================
    # CMFB switches, PMOS in their own well
    # =======================================================================

    ne = rungs[-1] - 4.6
    lines = ["outp", "cbotp", "vcm", "cbotn", "outn", "ctopp", "cmfb", "cmref", "ctopn"]
    line_y = {net: ne - 0.6 * (k + 1) for k, net in enumerate(lines)}
    gate_y = {"p1": ne + 0.42 + 1.2, "p2": ne + 0.42 + 1.8, "rst": ne + 0.42 + 2.4,
              "p1b": ne + 0.42 + 1.2, "p2b": ne + 0.42 + 1.8, "rstb": ne + 0.42 + 2.4}
    switch_reach = {net: (y - 0.2, ne + 0.42) for net, y in line_y.items()}
    switch_reach.update({net: (ne + 0.42 + STRAP_GAP + STRAP / 2, y + 0.2) for net, y in gate_y.items()})
    x = 2.0
    for name, gates, strips in (("switch_out_n", ["p1", "p2", "p2", "p1"], ["outp", "cbotp", "vcm", "cbotn", "outn"]),
                                ("switch_p1_n", ["p1", "p1"], ["ctopp", "cmfb", "ctopn"]),
                                ("switch_p2_n", ["p2", "p2"], ["ctopp", "cmref", "ctopn"]),
                                ("switch_rst_n", ["rst"], ["cmref", "cmfb"])):
        island = place(name, "n", x, ne, 0.42, 0.15, gates, strips, sides={net: "top" for net in gates},
                       reach=switch_reach, lvt=True, strip=0.35)
        x = island.right + 1
    switch_right = x - 1
    x = -2.0
    for name, gates, strips in (("switch_rst_p", ["rstb"], ["cmref", "cmfb"]),
                                ("switch_out_p", ["p1b", "p2b", "p2b", "p1b"], ["outp", "cbotp", "vcm", "cbotn", "outn"])):
        x -= span(len(gates), 0.35) + (1.2 if name == "switch_rst_p" else 1)
        island = place(name, "p", x, ne, 0.42, 0.35, gates, strips, sides={net: "top" for net in gates},
                       reach=switch_reach, lvt=True)
    switch_left = x
    for net, y in gate_y.items():
        xs = [(left + right) / 2 for island in islands.values() if island.gates[0] in ("p1", "p2", "rst", "p1b", "p2b", "rstb")
              for name, side, fingers, yy, left, right in island.groups if name == net]
        if xs:
            bus(drawing, net, y, min(xs) - 0.2, max(xs) + 0.2)
            drawing.label("m2", net, min(xs), y)

    # n-well around the PMOS switches
    well = (switch_left - 1.0, ne - 0.6 * len(lines) - 1.0, -1.2, gate_y["rstb"] + 0.6 + TAP)
    tap_strip(drawing, "n", well[0], well[1], well[2], well[1] + TAP, "vdd")
    tap_strip(drawing, "n", well[0], well[3] - TAP, well[2], well[3], "vdd")
    tap_strip(drawing, "n", well[0], well[1] + TAP, well[0] + TAP, well[3] - TAP, "vdd")
    tap_strip(drawing, "n", well[2] - TAP, well[1] + TAP, well[2], well[3] - TAP, "vdd")
    drawing.nwell_boxes.insert(db.Box(nm(well[0] - 0.2), nm(well[1] - 0.2), nm(well[2] + 0.2), nm(well[3] + 0.2)))
    rungs.append(well[1] - 0.2 - 0.6 - TAP)

    # =======================================================================
    # Capacitors: CMFB pairs about one centre, compensation and gate caps
    # =======================================================================

    c1 = rungs[-1] - 2.4
    mim(drawing, -14.7, c1 - 5, 5, "ctopn", "cbotn")
    mim(drawing, -7.9, c1 - 7, 7, "cmfb", "outn")
    mim(drawing, 0.9, c1 - 7, 7, "cmfb", "outp")
    mim(drawing, 9.7, c1 - 5, 5, "ctopp", "cbotp")
    c2 = c1 - 7 - 0.3 - 1.2 - 0.3
    mim(drawing, -20.7, c2 - 7, 7, "gaten", "vdd")
    mim(drawing, -11.9, c2 - 11, 11, "outn", "leadn")
    mim(drawing, 0.9, c2 - 11, 11, "outp", "leadp")
    mim(drawing, 13.7, c2 - 7, 7, "gatep", "vdd")
    drawing.box("m4", -7.9, c1 - 7, 7.9, c1, "cmfb")

    # lead resistors under the gate caps, 0.5 um from the ring
    lead_y = c2 - 10.3
    lead_x = 20.03
    high_po(drawing, -lead_x, lead_y, 4, ("vss", "leadn"))
    high_po(drawing, lead_x - 4 - 2 * HEAD, lead_y, 4, ("leadp", "vss"))
    rungs.append(c2 - 11 - 0.3 - 0.6 - TAP)
    ladder(drawing, "p", -21, 21, rungs, "vss")

    # =======================================================================
    # Wiring
    # =======================================================================

    na_gate = na + STRAP_GAP + STRAP / 2
    pmid_line = rungs[0] + TAP / 2

    # folding nodes, outputs, tail
    for sign, fold, out, sink, cascode_p, cascode_n in ((-1, "foldn", "outn", "sinkn", "cascode_pn", "cascode_nn"),
                                                      (1, "foldp", "outp", "sinkp", "cascode_pp", "cascode_np")):
        pc, nc_island = islands[cascode_p], islands[cascode_n]
        bus(drawing, fold, 0.6 if sign < 0 else 2.0, -11.755, 11.755)
        bus(drawing, fold, pc.top - 0.6, pc.x, pc.right)
        bus(drawing, out, pc.y + 0.9, pc.x, pc.right)
        bus(drawing, fold, na - 0.8 if sign < 0 else na - 2.0, -7.255, 7.255)
        trunk(drawing, fold, 3.2 * sign, 0.6 if sign < 0 else 2.0, na - 0.8 if sign < 0 else na - 2.0)
        bus(drawing, fold, na_gate, 3.2 * sign, 9.545 * sign)
        bus(drawing, out, nc_island.y + 1.9, nc_island.x, nc_island.right)
        bus(drawing, sink, nc_island.y + 0.6, nc_island.x, nc_island.right)
        bus(drawing, sink, nd + (0.6 if sign < 0 else 1.5), islands["sinks"].x, islands["sinks"].right)
        trunk(drawing, sink, 3.2 * sign, nc_island.y + 0.6, nd + (0.6 if sign < 0 else 1.5))
        trunk(drawing, out, 5.2 * sign, pc.y + 0.9, c1 - 3)
        trunk(drawing, out, 5.2 * sign, c1 + 1.3, c1 + 1.3, layer="m4")
        drawing.box("m4", 5.0 * sign, c1 + 1.1, 8.8 * sign, c1 + 1.5, out)
        trunk(drawing, out, 8.8 * sign, c1 + 1.3, c2 - 2, layer="m4")
        drawing.label("m3", out, 5.2 * sign, c1 + 3)
    bus(drawing, "tail", na - 9.1, -7.255, 7.255)
    bus(drawing, "tail", nb - 1.0, -19.61, 19.61)
    trunk(drawing, "tail", 0, na - 9.1, nb - 1.0, width=0.6)
    drawing.label("m3", "tail", 0, na - 12)
    drawing.label("m1", "inp", 0, na_gate)
    drawing.label("m1", "inn", 0, na - 10 - STRAP_GAP - STRAP / 2)

    # bias lines from the PMOS reference
    bus(drawing, "pbias", -0.505, -15.0, 13.75)
    bus(drawing, "pref", 2.5, islands["pref"].x, islands["pref"].right)
    bus(drawing, "pncas", 3.5, islands["pref"].x, -11.4)
    bus(drawing, "rfold", 2.5, islands["rsrc"].x, 14.6)
    bus(drawing, "pcas", -2.02, -15.7, 7.6)
    bus(drawing, "pbias", -2.95, islands["prefc"].x, islands["prefc"].right)
    bus(drawing, "pref", -4.9, islands["prefc"].x, islands["prefc"].right)
    bus(drawing, "pmid", -3.6, islands["pmid"].x, islands["pcasd"].right)
    bus(drawing, "pncas", -5.6, -11.8, islands["psrcnc"].right)
    bus(drawing, "ncas", -4.3, islands["psrcnc"].x, islands["psrcnc"].right)
    bus(drawing, "rfold", -4.0, islands["rpc"].x, 14.6)
    bus(drawing, "cmref", -5.0, islands["rpc"].x, 8.8)
    trunk(drawing, "pref", -13.4, 2.5, -4.9)
    trunk(drawing, "pncas", -11.6, 3.5, -5.6)
    trunk(drawing, "pbias", -12.5, -0.505, na - 11)
    trunk(drawing, "pmid", -10.3, -3.6, na_gate)
    trunk(drawing, "pcas", -8.9, -2.02, na - 12)
    trunk(drawing, "ncas", -7.7, -4.3, nc - 0.505)
    trunk(drawing, "rfold", 14.4, 2.5, na - 4.2)
    trunk(drawing, "cmref", 8.6, -5.0, line_y["cmref"])

    # boosters
    for sign, gate, mirror, tail_net in ((-1, "gaten", "bmirn", "btailn"), (1, "gatep", "bmirp", "btailp")):
        load = islands["boost_load_n" if sign < 0 else "boost_load_p"]
        bus(drawing, gate, gate_line, 0.82 * sign, 20.2 * sign)
        bus(drawing, mirror, load.y + 2.0, load.x, load.right)
        trunk(drawing, mirror, 17.6 * sign, load.y + 2.0, boost_bus[0])
        bus(drawing, mirror, boost_bus[0], 12.98 * sign, 17.8 * sign)
        bus(drawing, tail_net, boost_bus[1], 10.69 * sign, 16.56 * sign)
        bus(drawing, gate, boost_bus[2], 8.4 * sign, 20.2 * sign)
        trunk(drawing, gate, 20.0 * sign, gate_line, c1 + 2.5)
        trunk(drawing, gate, 20.0 * sign, c1 + 2.5, c1 + 2.5, layer="m4")
        trunk(drawing, gate, 20.0 * sign, c1 + 2.5, c2 - 2, layer="m4")
        bus(drawing, "pmid", na_gate, 10.3 * sign, 11.835 * sign)
        trunk(drawing, "pmid", 10.3 * sign, pmid_line, na_gate)
    bus(drawing, "pmid", pmid_line, -10.3, 10.3)

    # mirrors, tail gate and replicas
    bus(drawing, "pbias", na - 11, islands["mirrors"].x, islands["mirrors"].right)
    bus(drawing, "pcas", na - 12, islands["mirrors"].x, islands["mirrors"].right)
    bus(drawing, "ibias", nb + STRAP_GAP + STRAP / 2, -18.5, 18.5)
    drawing.label("m1", "ibias", 0, nb + STRAP_GAP + STRAP / 2)
    for x, y in ((-15.415, na - 16 - STRAP_GAP - STRAP / 2), (15.415, na - 16 - STRAP_GAP - STRAP / 2),
                 (-10.2, na - 8 + STRAP_GAP + STRAP / 2), (12.0, na - 8 + STRAP_GAP + STRAP / 2)):
        pad(drawing, "ibias", x, y)
        trunk(drawing, "ibias", x, y, nb + STRAP_GAP + STRAP / 2)
    bus(drawing, "rfold", na - 4.2, 14.2, islands["rin"].right)
    bus(drawing, "rtail", na - 5.2, islands["rin"].x, 19.3)
    trunk(drawing, "rtail", 19.1, na - 5.2, nb - 2.0)
    bus(drawing, "rtail", nb - 2.0, 18.9, 19.6)
    drawing.box("m2", 18.045, na_gate - 0.2, 18.6, na_gate + 0.2, "vcm")
    trunk(drawing, "vcm", 18.4, na_gate, line_y["vcm"])
    rnc = islands["rnc"]
    bus(drawing, "ncas", nc - 0.505, -12.0, 9.0)
    bus(drawing, "nmid", nc + 0.5, -11.3, islands["ncasd"].right)
    bus(drawing, "cmmid", nc + 0.6, rnc.x, 10.1)
    bus(drawing, "cmref", nc + 1.9, rnc.x, rnc.right)
    bus(drawing, "cmmid", nd + 2.4, 9.7, islands["sinks"].right)
    trunk(drawing, "cmmid", 9.9, nc + 0.6, nd + 2.4)
    bus(drawing, "cmref", nd - STRAP_GAP - STRAP / 2, 8.4, 11.1)
    drawing.label("m3", "cmref", 8.6, nd - 3)

    # CMFB: switches to capacitors
    for net, y in line_y.items():
        xs = [x for island in islands.values() if island.gates[0] in ("p1", "p2", "rst", "p1b", "p2b", "rstb") for x in island.xs(net)]
        extra = {"outp": [5.4], "outn": [-5.4], "cmfb": [0], "cmref": [8.6], "vcm": [18.6], "ctopn": [-12.2],
                 "cbotn": [-10.0], "ctopp": [12.2], "cbotp": [10.0]}.get(net, [])
        bus(drawing, net, y, min(xs + extra) - 0.2, max(xs + extra) + 0.2)
    drawing.label("m2", "vcm", 18.4, line_y["vcm"])
    pad(drawing, "cmfb", 0, nd - STRAP_GAP - STRAP / 2)
    trunk(drawing, "cmfb", 0, nd - STRAP_GAP - STRAP / 2, c1 + 1.8)
    drawing.box("m4", -0.3, c1 - 0.5, 0.3, c1 + 2.0, "cmfb")
    drawing.label("m3", "cmfb", 0, nd - 3)
    for sign, top, bottom in ((-1, "ctopn", "cbotn"), (1, "ctopp", "cbotp")):
        trunk(drawing, top, 12.2 * sign, line_y[top], c1 + 1.8)
        drawing.box("m4", 12.2 * sign - 0.3, c1 - 1, 12.2 * sign + 0.3, c1 + 2.0, top)
        trunk(drawing, bottom, 10.0 * sign, line_y[bottom], c1)

    # supplies to the capacitors and the switch well
    for sign in (-1, 1):
        pad(drawing, "vdd", 20.765 * sign, bottom_rung + TAP / 2)
        trunk(drawing, "vdd", 20.765 * sign, bottom_rung + TAP / 2, c2 - 4)
    bus(drawing, "vdd", (well[1] + well[3]) / 2, -20.965, well[0] + TAP)

    # lead resistors: vss heads onto the ring, lead heads up into the plates
    for sign, lead in ((-1, "leadn"), (1, "leadp")):
        low, high = lead_y + 0.05, lead_y + 1.41 - 0.05
        drawing.box("m1", 20.6 * sign, low, (lead_x - 0.1) * sign, high, "vss")
        head = lead_x - HEAD - 4 + 0.055
        drawing.box("m2", head * sign, low, 12.35 * sign, high, lead)
        drawing.box("m3", head * sign, low, 12.2 * sign, high, lead)

    drawing.label("m1", "vdd", 0, top_rung + TAP / 2)
    drawing.label("m1", "vss", 0, rungs[-1] + TAP / 2)
    return islands


def write(drawing, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("main_ota")
    for name, number in LAYERS.items():
        region = drawing.region(name)
        if name == "nsdm":
            region = ((drawing.ndiff + drawing.ntap).sized(125) + region).merged().sized(190).sized(-190)
        elif name == "psdm":
            region = ((drawing.pdiff + drawing.ptap).sized(125) + region).merged().sized(190).sized(-190)
        elif name == "lvtn":
            region = (drawing.lvt.sized(180) + region).merged().sized(190).sized(-190)
        elif name == "nwell":
            region = (drawing.nwell_boxes + region).merged()
        elif name == "npc":
            region = region.sized(135).sized(-135)
        if not region.is_empty():
            top.shapes(layout.layer(*number)).insert(region)
    for layer, net, x, y in drawing.labels:
        top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(net, nm(x), nm(y)))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return top.bbox()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path("build/layout/main_ota.gds"))
    args = parser.parse_args()
    drawing = Drawing()
    build(drawing)
    vias(drawing)
    # own checks: a crossing too small for its via is an open
    if drawing.missed:
        raise SystemExit("no room for a via: " + ", ".join(f"{cut} of {net} at {bounds}" for cut, net, bounds in drawing.missed))
    shorts = drawing.shorts()
    if shorts:
        raise SystemExit("shorted nets: " + ", ".join(f"{a}/{b} on {layer}" for layer, a, b in shorts))
    box = write(drawing, args.out)
    print(f"main_ota: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


if __name__ == "__main__":
    main()
