# Comparator core of cells/comparator.sch, drawn with the SG13G2 PCells and the kit's standard cells.
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/comparator.py -rd output=FILE

import math
import os

import pya

# device sizes from cells/comparator.sch: kind, w, l, ng
SIZES = {
    "M1": ("nmos", 48, 0.42, 12), "M2": ("nmos", 48, 0.42, 12),
    "M7": ("pmos", 6, 0.35, 2), "M8": ("pmos", 6, 0.35, 2),
    "M3": ("nmos", 2, 0.13, 1), "M4": ("nmos", 2, 0.13, 1),
    "M3b": ("pmos", 1, 0.13, 1), "M4b": ("pmos", 1, 0.13, 1),
    "M5": ("nmos", 4, 0.13, 1), "M6": ("nmos", 4, 0.13, 1),
    "M5b": ("pmos", 2, 0.13, 1), "M6b": ("pmos", 2, 0.13, 1),
    "M9": ("pmos", 1, 0.13, 1), "M10": ("pmos", 1, 0.13, 1),
    "M11": ("nmos", 40, 0.5, 40), "M12": ("nmos", 12, 0.13, 2),
    "M13": ("pmos", 1.1, 0.35, 1), "M15": ("pmos", 1.1, 0.35, 1),
    "M14": ("nmos", 2, 0.5, 2), "M16": ("nmos", 2, 0.5, 2),
    "M17": ("nmos", 0.3, 0.13, 1), "M18": ("nmos", 0.3, 0.13, 1),
    "M19": ("nmos", 2, 0.13, 1), "M20": ("nmos", 2, 0.13, 1),
}

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STDCELLS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
OUTPUT = globals().get("output", "build/gds/comparator.gds")

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14, "NWell": 31, "Metal1": 8, "Via1": 19, "Metal2": 10,
    "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50, "Metal5": 67, "TopMetal1": 126,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21}

VIA = 0.19
PAD = 0.29
STRAP = 0.2
TRACK = 0.2
PITCH = 0.64
CROSS = 0.35
RING = 0.8


layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
wires = {}


def layer(name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def snap(value):
    return math.floor(value / 0.005 + 0.5) * 0.005


def rect(name, left, bottom, right, top_, net=None):
    box = pya.DBox(snap(min(left, right)), snap(min(bottom, top_)), snap(max(left, right)), snap(max(bottom, top_)))
    top.shapes(layer(name)).insert(box)
    if net:
        wires.setdefault(name, []).append((net, box))
    return box


def contact_row(left, bottom, right, top_):
    count = max(1, int((right - left - 0.3) // 0.38) + 1)
    start = (left + right - count * 0.16 - (count - 1) * 0.22) / 2
    for i in range(count):
        x = start + i * 0.38
        rect("Cont", x, (bottom + top_) / 2 - 0.08, x + 0.16, (bottom + top_) / 2 + 0.08)


def via(lower, x, y, net):
    """A via from Metal(lower) to the metal above, each with 0.05 um around the cut."""
    x, y = snap(x), snap(y)
    rect(["Via1", "Via2", "Via3"][lower - 1], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for name in METALS[lower - 1:lower + 1]:
        rect(name, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, net)


def orientation(mirror, flip):
    return pya.DTrans({(False, False): pya.DTrans.R0, (True, False): pya.DTrans.M90,
                       (False, True): pya.DTrans.M0, (True, True): pya.DTrans.R180}[mirror, flip])


def place(cell, box, x, y, mirror=False, flip=False):
    """Place a cell so that its box has its lower left corner at (x, y)."""
    turn = orientation(mirror, flip)
    moved = box.transformed(turn)
    trans = pya.DTrans(pya.DVector(x - moved.left, y - moved.bottom)) * turn
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


# transistors

class Transistor:
    """A PCell transistor whose gate, source and drain end in pads that straps can reach.

    In the cell's own frame the gate bar lies above the channel and the source bar below it. The
    drain bar runs on Metal2 across the drain strips near the end that its strap leaves from.
    Flipped, gate and source change places.
    """

    def __init__(self, name, x, y, nets, mirror=False, flip=False, fingers=None, dummy=False, share=1,
                 drain_end="gate", gate_far=False, drain_aim=None):
        kind, w, l, ng = SIZES[name]
        self.drain_end, self.gate_far = drain_end, gate_far
        self.drain_aim = drain_aim
        if fingers:
            w, ng = w * fingers / ng, fingers
        w *= share
        self.name, self.nets, self.dummy = name, nets, dummy
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        activ = cell.dbbox_per_layer(layer("Activ"))
        self.width, self.height = activ.width(), activ.height()
        self.trans = place(cell, activ, x, y, mirror, flip)
        self.box = activ.transformed(self.trans)
        if self.drain_aim is None:
            self.drain_aim = self.box.center().x

        strips = pya.Region(cell.begin_shapes_rec(layer("Metal1"))).merged()
        strips = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in strips.each()), key=lambda box: box.left)
        gates = pya.Region(cell.begin_shapes_rec(layer("GatPoly"))).merged()
        gates = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in gates.each()), key=lambda box: box.left)
        self.sources, self.drains = strips[0::2], strips[1::2]
        self.pad_x = (self.sources[0].left + self.sources[0].right) / 2 - 0.15
        self.gate_x = (self.sources[-1].left + self.sources[-1].right) / 2 + 0.15 if gate_far else self.pad_x
        self.source_x = self.pad_x
        self.draw_gate(gates)
        self.draw_source()
        if not dummy:
            self.draw_drain()

    def shape(self, name, left, bottom, right, top_, net=None):
        box = pya.DBox(left, bottom, right, top_).transformed(self.trans)
        return rect(name, box.left, box.bottom, box.right, box.top, net)

    def draw_gate(self, gates):
        h = self.height
        net = self.nets["g"]
        self.poly_bar = pya.DBox(gates[0].left - 0.1, h + 0.18, gates[-1].right + 0.1, h + 0.48).transformed(self.trans)
        self.shape("GatPoly", gates[0].left - 0.1, h + 0.18, gates[-1].right + 0.1, h + 0.48)
        centres = [(gate.left + gate.right) / 2 for gate in gates]
        kept = [centres[0]]
        for centre in centres[1:]:
            if centre - kept[-1] >= 0.38:
                kept.append(centre)
        for centre in kept:
            self.shape("Cont", centre - 0.08, h + 0.25, centre + 0.08, h + 0.41)
        self.gate_bar = self.shape("Metal1", min(kept[0] - 0.13, self.gate_x - PAD / 2), h + 0.2,
                                   max(kept[-1] + 0.13, self.gate_x + PAD / 2), h + 0.46, net)

    def draw_source(self):
        strips = self.sources + (self.drains if self.dummy else [])
        net = self.nets["s"]
        for strip in strips:
            self.shape("Metal1", strip.left, -0.36, strip.right, 0.01, net)
        left = min(min(strip.left for strip in strips), self.pad_x - PAD / 2)
        self.shape("Metal1", left, -0.62, max(strip.right for strip in strips), -0.36, net)
        if self.dummy:
            self.shape("Metal1", left, -0.62, left + 0.26, self.height + 0.46, net)

    def draw_drain(self):
        centres = [(strip.left + strip.right) / 2 for strip in self.drains]
        h = self.height
        middle = max(h / 2, h - 0.2) if self.drain_end == "gate" else min(h / 2, 0.2)
        self.drain_y = middle
        net = self.nets["d"]
        for centre in centres:
            self.shape("Via1", centre - VIA / 2, middle - VIA / 2, centre + VIA / 2, middle + VIA / 2)
            self.shape("Metal1", centre - 0.17, middle - PAD / 2, centre + 0.17, middle + PAD / 2, net)
        self.shape("Metal2", centres[0] - PAD / 2, middle - PAD / 2, centres[-1] + PAD / 2, middle + PAD / 2, net)
        self.drain_x = min(centres, key=lambda centre: abs((self.trans * pya.DPoint(centre, 0)).x - self.drain_aim))

    def pad(self, terminal):
        """Where a strap starts: a via on the gate or source bar, or the drain bar."""
        h = self.height
        x, y = {"g": (self.gate_x, h + 0.33), "s": (self.source_x, -0.49),
                "d": (getattr(self, "drain_x", 0), getattr(self, "drain_y", 0))}[terminal]
        point = self.trans * pya.DPoint(x, y)
        if terminal != "d":
            via(1, point.x, point.y, self.nets[terminal])
        return point

    def bar(self, terminal):
        """The source bar or gate bar, in the top cell."""
        if terminal == "g":
            return self.gate_bar
        left = min(self.pad_x - PAD / 2, self.sources[0].left)
        right = max(strip.right for strip in self.sources + self.drains)
        return pya.DBox(left, -0.62, right, -0.36).transformed(self.trans)


# channels of horizontal tracks on Metal3

class Channel:
    """Horizontal tracks on Metal3, listed from the top down.

    An entry is a net, None for an empty track, or a pair (left net, right net) that share a track
    as mirror images. Nets in a matched group span the same length, so they carry the same load.
    Two nets listed in two pairs, each on the left of one, swap tracks at the centre (a twisted
    pair). The upper-left net jogs on Metal3 at -CROSS, the other bridges on Metal4 through the
    empty tracks between them, so no strap may land within 3 CROSS of the centre.
    """

    def __init__(self, name, entries, matched=()):
        self.name, self.entries, self.matched = name, entries, matched
        self.landings = {}

    def set_bottom(self, bottom):
        self.bottom = bottom
        self.top = bottom + len(self.entries) * PITCH + 0.3

    def slots(self, net):
        return [slot for slot, entry in enumerate(self.entries)
                if net == entry or (isinstance(entry, tuple) and net in entry)]

    def slot(self, net, x=0):
        slots = self.slots(net)
        if not slots:
            raise ValueError(f"{net} has no track in channel {self.name}")
        if len(slots) == 1:
            return slots[0]
        left = next(slot for slot in slots if self.entries[slot][0] == net)
        return left if x < 0 else next(slot for slot in slots if slot != left)

    def level(self, slot):
        return self.top - 0.15 - (slot + 0.5) * PITCH

    def y(self, net, x=0):
        return self.level(self.slot(net, x))

    def land(self, net, x):
        self.landings.setdefault(net, []).append(x)
        return self.y(net, x)

    def draw(self):
        twisted = {net for net in self.landings if len(self.slots(net)) == 2}
        spans = {net: [min(xs), max(xs)] for net, xs in self.landings.items() if net not in twisted}
        for entry in self.entries:
            if isinstance(entry, tuple) and all(net in spans for net in entry):
                left, right = spans[entry[0]], spans[entry[1]]
                outer = max(-left[0], right[1])
                inner = min(-left[1], right[0])
                if inner < (PAD + 0.21) / 2:
                    raise ValueError(f"{entry} meet at the centre of channel {self.name}")
                spans[entry[0]], spans[entry[1]] = [-outer, -inner], [inner, outer]
        for group in self.matched:
            if all(net in spans for net in group):
                span = [min(spans[net][0] for net in group), max(spans[net][1] for net in group)]
                for net in group:
                    spans[net] = span
        for net, (left, right) in spans.items():
            y = self.y(net)
            grow = max(0, 0.6 - (right - left + PAD)) / 2
            rect("Metal3", left - PAD / 2 - grow, y - TRACK / 2, right + PAD / 2 + grow, y + TRACK / 2, net)
        # via pads closer than the Metal3 space would leave a notch in the narrower track, so they are joined
        for net, xs in self.landings.items():
            xs = sorted(set(xs))
            for first, second in zip(xs, xs[1:]):
                if 0.01 < second - first < PAD + 0.21 and self.slot(net, first) == self.slot(net, second):
                    y = self.y(net, first)
                    rect("Metal3", first, y - PAD / 2, second, y + PAD / 2, net)
        if twisted:
            self.draw_twist(twisted)

    def draw_twist(self, nets):
        # each side ends at its own last landing, or at the farthest of its matched group, since the
        # two nets of a pair see the same neighbours only where their ends mirror
        sides, ends = {}, {}
        for net in nets:
            lefts = [x for x in self.landings[net] if x < 0]
            rights = [x for x in self.landings[net] if x >= 0]
            sides[net] = lefts, rights
            ends[net] = (min(lefts) - PAD / 2, max(rights) + PAD / 2)
        for group in self.matched:
            if all(net in ends for net in group):
                reach = max(max(-ends[net][0], ends[net][1]) for net in group)
                for net in group:
                    ends[net] = (-reach, reach)
        for net in nets:
            left_slot, right_slot = self.slot(net, -1), self.slot(net, 1)
            y_left, y_right = self.level(left_slot), self.level(right_slot)
            lefts, rights = sides[net]
            left_end, right_end = ends[net]
            if left_slot < right_slot:
                reach = -CROSS
                if any(x > reach - PAD / 2 for x in lefts):
                    raise ValueError(f"{net} lands inside its jog in channel {self.name}")
                rect("Metal3", left_end, y_left - TRACK / 2, reach + TRACK / 2, y_left + TRACK / 2, net)
                rect("Metal3", reach - TRACK / 2, y_right - TRACK / 2, reach + TRACK / 2, y_left + TRACK / 2, net)
                rect("Metal3", reach - TRACK / 2, y_right - TRACK / 2, right_end, y_right + TRACK / 2, net)
            else:
                reach = 3 * CROSS
                if any(x > -reach - PAD for x in lefts) or any(x < reach + PAD for x in rights):
                    raise ValueError(f"{net} lands inside its bridge in channel {self.name}")
                middle = (y_left + y_right) / 2
                rect("Metal3", left_end, y_left - TRACK / 2, -reach, y_left + TRACK / 2, net)
                via(3, -reach, y_left, net)
                rect("Metal4", -reach - STRAP / 2, y_left, -reach + STRAP / 2, middle, net)
                rect("Metal4", -reach - STRAP / 2, middle - STRAP / 2, reach + STRAP / 2, middle + STRAP / 2, net)
                rect("Metal4", reach - STRAP / 2, middle, reach + STRAP / 2, y_right, net)
                via(3, reach, y_right, net)
                rect("Metal3", reach, y_right - TRACK / 2, right_end, y_right + TRACK / 2, net)


def strap(net, start, channel):
    """A vertical strap on Metal2 from a pad at start to the net's track."""
    y = channel.y(net, start.x)
    near = [x for x in channel.landings.get(net, []) if abs(x - start.x) < 0.7 and (x < 0) == (start.x < 0)]
    channel.land(net, start.x)
    rect("Metal2", start.x - STRAP / 2, min(start.y, y), start.x + STRAP / 2, max(start.y, y), net)
    if near:
        # a second via this close would break the via spacing, so the strap joins the first one's pad
        rect("Metal2", min(start.x, near[0]) - PAD / 2, y - PAD / 2, max(start.x, near[0]) + PAD / 2, y + PAD / 2, net)
    else:
        via(2, start.x, y, net)


def trunk(net, x, channels):
    """A vertical Metal4 line joining the net's tracks in several channels."""
    ys = [channel.land(net, x) for channel in channels]
    rect("Metal4", x - STRAP / 2, min(ys), x + STRAP / 2, max(ys), net)
    for y in ys:
        via(3, x, y, net)


def riser(net, start, channel):
    """A vertical Metal4 line from a pad straight up to the net's track, over a stack of vias."""
    via(2, start.x, start.y, net)
    via(3, start.x, start.y, net)
    # the stacked pads alone are under the minimum area of Metal2 and Metal3
    for name in ("Metal2", "Metal3"):
        rect(name, start.x - PAD / 2, start.y - PAD / 2, start.x + PAD / 2, start.y + 0.4, net)
    y = channel.land(net, start.x)
    rect("Metal4", start.x - STRAP / 2, start.y, start.x + STRAP / 2, y, net)
    via(3, start.x, y, net)


def check_spacing():
    """Stop where wires of two nets on one metal come closer than its spacing."""
    faults = []
    for name, pieces in wires.items():
        by_net = {}
        for net, box in pieces:
            by_net.setdefault(net, pya.Region()).insert(box.to_itype(layout.dbu))
        nets = sorted(by_net)
        for i, first in enumerate(nets):
            grown = by_net[first].sized(round(SPACE[name] / layout.dbu) - 1)
            for second in nets[i + 1:]:
                touching = grown & by_net[second]
                if not touching.is_empty():
                    faults.append(f"{name}: {first} and {second} at {touching.bbox().to_dtype(layout.dbu)}")
    if faults:
        raise ValueError("wires too close:\n  " + "\n  ".join(faults))



def finger(name):
    kind, w, l, ng = SIZES[name]
    return w / ng


def width(name, fingers=None, share=1):
    kind, w, l, ng = SIZES[name]
    if fingers:
        w, ng = w * fingers / ng, fingers
    w *= share
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
    return cell.dbbox_per_layer(layer("Activ")).width()


def halves(entries, y, start, flip=False):
    """Mirror-image pairs from the centre outwards: (size, left nets, right nets, fingers, gap before) each."""
    placed = []
    edge = start
    for name, left_nets, right_nets, fingers, gap in entries:
        edge += gap
        size = width(name, fingers)
        dummy = left_nets["d"] == left_nets["s"]
        end = "source" if name in DRAINS_DOWN else "gate"
        aim = 0 if name in ("M1", "M2") else None
        placed.append((Transistor(name, -edge - size, y, left_nets, flip=flip, fingers=fingers, dummy=dummy,
                                  drain_end=end, drain_aim=aim),
                       Transistor(name, edge, y, right_nets, mirror=True, flip=flip, fingers=fingers, dummy=dummy,
                                  drain_end=end, drain_aim=aim)))
        edge += size
    return placed, edge


# drains taken near the source bar
DRAINS_DOWN = {"M12", "M16", "M18", "M20"}


def nets(gate, source, drain):
    return {"g": gate, "s": source, "d": drain}


def top_aligned(name, top_):
    return top_ - finger(name)


# channels from the bottom up
tail_channel = Channel("tail", ["vss", "tail", "tail_mid", "tail_gate"])
# The inputs float on the arrays' top plates, so a coupling that differs between them stays as an
# input step. They are twisted between the core tracks, so each sees core_n along one half and core_p
# along the other, and tail_enable rises from M12 on lines of its own outside the channel.
pair_channel = Channel("pair", ["core_n", None, ("inp", "inn"), None, ("inn", "inp"), None, "core_p"],
                       [("core_n", "core_p"), ("inp", "inn")])
switch_channel = Channel("switch", ["reset_b", None, ("core_n", "core_p"), None, ("load_gate_n", "load_gate_p"), None,
                                    "amplify", None, "amplify_b"])
logic_channel = Channel("logic", [("outn", "outp"), None, ("outp", "outn"), None, "reset_b", "amplify_b", "tail_enable", None, ("core_p", "core_n"),
                                  None, None, ("core_n", "core_p"), None])
output_channel = Channel("output", [("sense_n", "sense_p")])
top_channel = Channel("top", ["tail_gate", ("sink_n_on", "sink_p_on"), None, "amplify"])

# tail
ring_inner = RING
tail_y = ring_inner + 1.02
# M11 upside down, so its source (tail_mid) and drain (tail) both rise to the tail channel; its gate
# is taken at the far end, clear of the source strap
tail = Transistor("M11", -width("M11") / 2, tail_y, nets("tail_gate", "tail_mid", "tail"), flip=True,
                  drain_end="source", gate_far=True)
tail.source_x = min(((strip.left + strip.right) / 2 for strip in tail.sources),
                    key=lambda centre: abs(centre - (tail.drain_x - 1.3)))
tail_channel.set_bottom(tail_y + finger("M11") + 0.92)

# Input pair, a common-centroid ABBA row with a dummy at each end. The tail switch M12 is split into
# two halves beyond the dummies, because in the middle its gate sat next to the inner M2 drains only,
# and the rising tail_enable kicked core_p by about a millivolt more than core_n.
pair_y = tail_channel.top + 0.72
half = SIZES["M1"][3] // 2
pair, pair_edge = halves([
    ("M2", nets("inn", "tail", "core_p"), nets("inn", "tail", "core_p"), half, 0),
    ("M1", nets("inp", "tail", "core_n"), nets("inp", "tail", "core_n"), half, 0.6),
    ("M1", nets("vss", "vss", "vss"), nets("vss", "vss", "vss"), 1, 0.6),
    ("M12", nets("tail_enable", "vss", "tail_mid"), nets("tail_enable", "vss", "tail_mid"), 1, 0.8),
], pair_y, 0.45)
pair_top = pair_y + max(finger("M1"), finger("M12")) + 0.48
pair_channel.set_bottom(pair_top + 0.3)

# switches of the diode and cross-coupled connections
switch_y = pair_channel.top + 0.72
switches, switch_edge = halves([
    ("M3", nets("amplify", "core_n", "load_gate_n"), nets("amplify", "core_p", "load_gate_p"), None, 0),
    ("M5", nets("amplify_b", "core_p", "load_gate_n"), nets("amplify_b", "core_n", "load_gate_p"), None, 0.95),
], switch_y, 1.0)
switch_names = ["M3", "M5"]
switch_top = switch_y + max(finger(name) for name in switch_names) + 0.48
switch_channel.set_bottom(switch_top + 0.3)

# PMOS row, upside down so the sources face the well tap
pmos_names = ["M7", "M3b", "M5b", "M9", "M10"]
pmos_top = switch_channel.top + 0.58 + max(finger(name) for name in pmos_names)
# M10 sits alone in the middle with load_gate_n on its left strip and load_gate_p on its right, so
# the load gates never leave the switch channel. Its gate is taken at both ends of the gate bar.
size = width("M10")
middle = Transistor("M10", -size / 2, top_aligned("M10", pmos_top), nets("reset_b", "load_gate_n", "load_gate_p"),
                    flip=True)
middle_pads = []
for strip, net in [(middle.sources[0], "load_gate_n"), (middle.drains[0], "load_gate_p")]:
    centre = (strip.left + strip.right) / 2
    middle.shape("Via1", centre - VIA / 2, middle.drain_y - VIA / 2, centre + VIA / 2, middle.drain_y + VIA / 2)
    middle.shape("Metal1", centre - 0.105, middle.drain_y - PAD / 2, centre + 0.105, middle.drain_y + PAD / 2, net)
    middle.shape("Metal2", centre - PAD / 2, middle.drain_y - PAD / 2, centre + PAD / 2, middle.drain_y + PAD / 2, net)
    middle_pads.append((net, middle.trans * pya.DPoint(centre, middle.drain_y)))
GATE_REACH = 0.75
bar = middle.gate_bar
rect("Metal1", -GATE_REACH - PAD / 2, bar.bottom, GATE_REACH + PAD / 2, bar.top, "reset_b")
for x in (-GATE_REACH, GATE_REACH):
    via(1, x, bar.center().y, "reset_b")
    middle_pads.append(("reset_b", pya.DPoint(x, bar.center().y)))

# M9 joins the core nodes, which must reach the logic channel anyway, so it is drawn as two mirrored
# halves with source and drain swapped
equalizers = []
edge = size / 2 + 1.0
for name, near, far in [("M9", "core_n", "core_p")]:
    y = top_aligned(name, pmos_top)
    size = width(name, share=0.5)
    equalizers += [Transistor(name, -edge - size, y, nets("reset_b", far, near), flip=True, share=0.5),
                   Transistor(name, edge, y, nets("reset_b", near, far), mirror=True, flip=True, share=0.5)]
    edge += size + 0.6
loads = []
edge += 0.3
for name, left_nets, right_nets, gap in [
        ("M3b", nets("amplify_b", "core_n", "load_gate_n"), nets("amplify_b", "core_p", "load_gate_p"), 0.9),
        ("M5b", nets("amplify", "core_p", "load_gate_n"), nets("amplify", "core_n", "load_gate_p"), 0.9),
        ("M7", nets("load_gate_n", "vdd", "core_n"), nets("load_gate_p", "vdd", "core_p"), 0.9)]:
    size = width(name)
    y = top_aligned(name, pmos_top)
    loads.append((Transistor(name, -edge - size, y, left_nets, flip=True),
                  Transistor(name, edge, y, right_nets, mirror=True, flip=True)))
    edge += size + gap
pmos_edge = edge - 0.9

# well tap over the PMOS row
tap_bottom = pmos_top + 0.95
tap_top = tap_bottom + 0.6
rect("Activ", -pmos_edge, tap_bottom, pmos_edge, tap_top)
contact_row(-pmos_edge, tap_bottom, pmos_edge, tap_top)
rect("Metal1", -pmos_edge, tap_bottom, pmos_edge, tap_top, "vdd")
shortest = min(finger(name) for name in pmos_names)
rect("pSD", -pmos_edge - 0.18, pmos_top - shortest - 0.3, pmos_edge + 0.18, pmos_top + 0.3)
rect("NWell", -pmos_edge - 0.6, pmos_top - max(finger(name) for name in pmos_names) - 0.6, pmos_edge + 0.6, tap_top + 0.4)
for left, right in loads:
    for device in (left, right):
        if device.nets["s"] == "vdd":
            bar = device.bar("s")
            rect("Metal1", bar.left, bar.bottom, bar.right, tap_bottom + 0.1, "vdd")
logic_channel.set_bottom(tap_top + 0.3)

# standard cells, upside down so their VSS rail meets the ring
library = pya.Layout()
library.read(STDCELLS)


def standard_cell(name):
    cell = layout.create_cell(name)
    cell.copy_tree(library.cell(name))
    return cell, cell.dbbox_per_layer(layout.layer(189, 4))


PINS = {"sg13g2_xor2_1": {"A": (0.51, 1.69), "B": (2.255, 1.69), "X": (3.58, 2.6)},
        "sg13g2_nor2b_1": {"A": (1.895, 1.685), "B_N": (0.445, 1.685), "Y": (1.895, 2.7)},
        "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 2.6)},
        "sg13g2_nand2b_1": {"A_N": (0.45, 1.685), "B": (1.02, 1.685), "Y": (1.95, 0.96)}}
logic_y = logic_channel.top + 0.5
xor, xor_box = standard_cell("sg13g2_xor2_1")
nor, nor_box = standard_cell("sg13g2_nor2b_1")
nand, nand_box = standard_cell("sg13g2_nand2_1")
cut, cut_box = standard_cell("sg13g2_nand2b_1")
logic_edge = (2 * nand_box.width() + 2 * cut_box.width() + xor_box.width() + nor_box.width()) / 2
inner_edge = logic_edge - nand_box.width() - cut_box.width()
gates = [
    ("sg13g2_nand2_1", place(nand, nand_box, -logic_edge, logic_y, mirror=True, flip=True),
     {"A": "sense_n", "B": "amplify_b", "Y": "outn"}),
    ("sg13g2_nand2b_1", place(cut, cut_box, -logic_edge + nand_box.width(), logic_y, flip=True),
     {"A_N": "outn", "B": "outp", "Y": "sink_n_on"}),
    ("sg13g2_xor2_1", place(xor, xor_box, -inner_edge, logic_y, flip=True),
     {"A": "outp", "B": "outn", "X": "decided"}),
    ("sg13g2_nor2b_1", place(nor, nor_box, inner_edge - nor_box.width(), logic_y, flip=True),
     {"A": "decided", "B_N": "reset_b", "Y": "tail_enable"}),
    ("sg13g2_nand2b_1", place(cut, cut_box, inner_edge, logic_y, mirror=True, flip=True),
     {"A_N": "outp", "B": "outn", "Y": "sink_p_on"}),
    ("sg13g2_nand2_1", place(nand, nand_box, logic_edge - nand_box.width(), logic_y, flip=True),
     {"A": "sense_p", "B": "amplify_b", "Y": "outp"}),
]
logic_top = logic_y + nand_box.height()

# The output stages sit beside their NAND gates, whose A pins face them, so sense_n and sense_p stay
# short: the decision time at ss_cold grows by about 0.05 ns for each 0.5 fF on a sense node. The
# pull-up shares the standard cells' well and VDD rail. The NMOS sit above it with their drains down
# to a channel of the sense nodes alone, and their gates up to a channel under the ring.
stage_edge = logic_edge + 0.6
pull_ups = halves([("M15", nets("core_n", "vdd", "sense_n"), nets("core_p", "vdd", "sense_p"), None, 0)],
                  logic_y + 0.45, stage_edge)[0]
rect("NWell", -stage_edge - width("M15") - 0.6, logic_y - 0.39, -logic_edge, logic_y + 2.03)
rect("NWell", logic_edge, logic_y - 0.39, stage_edge + width("M15") + 0.6, logic_y + 2.03)
output_channel.set_bottom(logic_y + 0.45 + finger("M15") + 0.78)
stage_y = output_channel.top + 0.85
stage, stage_outer = halves([
    ("M18", nets("amplify", "vss", "sense_n"), nets("amplify", "vss", "sense_p"), None, 0),
    ("M16", nets("tail_gate", "sink_n", "sense_n"), nets("tail_gate", "sink_p", "sense_p"), None, 0.9),
    ("M20", nets("sink_n_on", "vss", "sink_n"), nets("sink_p_on", "vss", "sink_p"), None, 0.9),
], stage_y, stage_edge)
top_channel.set_bottom(stage_y + max(finger(name) for name in ["M16", "M18", "M20"]) + 0.78)
stage_top = top_channel.top

# substrate ring
# room beyond M12 for the tail_gate line, which must clear the tail_enable line above M12's gate
half_width = max(tail.box.right, pair_edge + 0.6, stage_outer) + 1.0
ring_top = max(logic_top, stage_top) + 0.6
for left, bottom, right, top_ in [(-half_width - RING, 0, half_width + RING, RING),
                                  (-half_width - RING, ring_top, half_width + RING, ring_top + RING),
                                  (-half_width - RING, 0, -half_width, ring_top + RING),
                                  (half_width, 0, half_width + RING, ring_top + RING)]:
    rect("Activ", left, bottom, right, top_)
    rect("pSD", left - 0.03, bottom - 0.03, right + 0.03, top_ + 0.03)
    rect("Metal1", left, bottom, right, top_, "vss")
    if right - left > top_ - bottom:
        contact_row(left, bottom, right, top_)
    else:
        for i in range(int((top_ - bottom - 2 * RING - 0.4) / 0.38)):
            y = bottom + RING + 0.2 + i * 0.38
            rect("Cont", (left + right) / 2 - 0.08, y, (left + right) / 2 + 0.08, y + 0.16)

# wiring: gates and drains leave a normal row upwards, sources downwards
strap("tail_gate", tail.pad("g"), tail_channel)
strap("tail", tail.pad("d"), tail_channel)
strap("tail_mid", tail.pad("s"), tail_channel)

for left, right in pair:
    for device in (left, right):
        if device.dummy:
            strap("vss", device.pad("s"), tail_channel)
            continue
        if device.name == "M12":
            riser("tail_enable", device.pad("g"), logic_channel)
            strap("vss", device.pad("s"), tail_channel)
            strap("tail_mid", device.pad("d"), tail_channel)
            continue
        strap(device.nets["g"], device.pad("g"), pair_channel)
        strap(device.nets["d"], device.pad("d"), pair_channel)
        strap("tail", device.pad("s"), tail_channel)
for x in (-half_width - RING / 2, half_width + RING / 2):
    y = tail_channel.land("vss", x)
    via(1, x, y, "vss")
    via(2, x, y, "vss")
    rect("Metal2", x - PAD / 2, y - 0.3, x + PAD / 2, y + 0.3, "vss")

for left, right in switches:
    for device in (left, right):
        strap(device.nets["g"], device.pad("g"), switch_channel)
        strap(device.nets["d"], device.pad("d"), pair_channel if device.drain_end == "source" else switch_channel)
        if device.nets["s"] == "vss":
            bar = device.bar("s")
            if device.box.left < 0:
                rect("Metal1", -half_width - 0.1, bar.bottom, bar.left + 0.05, bar.top, "vss")
            else:
                rect("Metal1", bar.right - 0.05, bar.bottom, half_width + 0.1, bar.top, "vss")
        else:
            strap(device.nets["s"], device.pad("s"), pair_channel)

# the upside-down PMOS row: gates and drains down, sources up
for net, point in middle_pads:
    strap(net, point, switch_channel)
for device in equalizers + [device for pair_ in loads for device in pair_]:
    strap(device.nets["g"], device.pad("g"), switch_channel)
    strap(device.nets["d"], device.pad("d"), switch_channel)
    if device.nets["s"] != "vdd":
        strap(device.nets["s"], device.pad("s"), logic_channel)

for name, trans, pins in gates:
    for pin, net in pins.items():
        point = trans * pya.DPoint(*PINS[name][pin])
        via(1, point.x, point.y, net)
        if net == "decided":
            continue
        channel = output_channel if net.startswith("sense") else top_channel if net.startswith("sink") else logic_channel
        strap(net, point, channel)

# decided, from the XOR over the NOR's B_N pin to its A pin
ends = [trans * pya.DPoint(*PINS[name][pin]) for name, trans, pins in gates for pin, net in pins.items()
        if net == "decided"]
over = max(end.y for end in ends) + 0.5
for end in ends:
    rect("Metal2", end.x - STRAP / 2, end.y, end.x + STRAP / 2, over, "decided")
rect("Metal2", min(end.x for end in ends) - STRAP / 2, over - STRAP / 2, max(end.x for end in ends) + STRAP / 2,
     over + STRAP / 2, "decided")

for left, right in pull_ups:
    for device in (left, right):
        strap(device.nets["g"], device.pad("g"), logic_channel)
        strap(device.nets["d"], device.pad("d"), output_channel)

sink_points = {}

# the output NMOS: gates up, sense drains down, the sources of M18 in to the standard cells' VSS
# and those of M20 out to the ring
(reset_left, reset_right), (sink_left, sink_right), (ground_left, ground_right) = stage
for left, right in stage:
    for device in (left, right):
        strap(device.nets["g"], device.pad("g"), top_channel)
        if device.nets["d"].startswith("sense"):
            strap(device.nets["d"], device.pad("d"), output_channel)
bar = ground_left.bar("s")
rect("Metal1", -half_width - 0.1, bar.bottom, bar.right, bar.top, "vss")
bar = ground_right.bar("s")
rect("Metal1", bar.left, bar.bottom, half_width + 0.1, bar.top, "vss")
bar = reset_left.bar("s")
rect("Metal1", bar.left, bar.bottom, -logic_edge + 0.1, bar.top, "vss")
bar = reset_right.bar("s")
rect("Metal1", logic_edge - 0.1, bar.bottom, bar.right, bar.top, "vss")
for sink, ground in [(sink_left, ground_left), (sink_right, ground_right)]:
    start, end = sink.pad("s"), ground.pad("d")
    net = sink.nets["s"]
    sink_points[net] = end
    rect("Metal2", start.x - PAD / 2, min(start.y, end.y), start.x + PAD / 2, max(start.y, end.y) + PAD / 2, net)
    rect("Metal2", min(start.x, end.x) - PAD / 2, end.y - PAD / 2, max(start.x, end.x) + PAD / 2, end.y + PAD / 2, net)

# supplies of the standard cells
rail = 0.22
for side in (-1, 1):
    rect("Metal1", side * (logic_edge - 0.1), logic_y - rail, side * (stage_edge + width("M15")), logic_y + rail, "vdd")
    rect("Metal1", side * (logic_edge + 0.1), tap_bottom, side * (logic_edge + 0.6), logic_y + rail, "vdd")
rect("Metal1", -logic_edge, logic_top - rail, logic_edge, ring_top + 0.1, "vss")

# vertical lines on Metal4 between the channels
for net, x, channels in [
        ("core_n", -2.7, [pair_channel, switch_channel, logic_channel]),
        ("core_p", 2.7, [pair_channel, switch_channel, logic_channel]),
        ("amplify", -4.3, [switch_channel, top_channel]),
        ("amplify", 4.3, [switch_channel, top_channel]),
        ("amplify_b", -5.1, [switch_channel, logic_channel]),
        ("amplify_b", 5.1, [switch_channel, logic_channel]),
        # tail_gate rises near the right side of the ring, clear of every other channel
        ("tail_gate", half_width - 1.0, [tail_channel, top_channel]),
        # reset_b runs next to the core lines, since it holds still while the comparator regenerates
        ("reset_b", -3.5, [switch_channel, logic_channel]),
        ("reset_b", 3.5, [switch_channel, logic_channel])]:
    trunk(net, x, channels)

for channel in (tail_channel, pair_channel, switch_channel, logic_channel, output_channel, top_channel):
    channel.draw()
check_spacing()

# port labels on the top cell's metal
for net, channel in [("inp", pair_channel), ("inn", pair_channel), ("tail_gate", tail_channel),
                     ("amplify", switch_channel), ("amplify_b", switch_channel), ("reset_b", switch_channel),
                     ("outp", logic_channel), ("outn", logic_channel)]:
    xs = sorted(channel.landings[net])
    x = xs[len(xs) // 2]
    top.shapes(layout.layer(LAYERS["Metal3"], 25)).insert(pya.DText(net, x, channel.y(net, x)))
top.shapes(layout.layer(LAYERS["Metal1"], 25)).insert(pya.DText("vdd", 0, (tap_bottom + tap_top) / 2))

# Inner nets that the benches probe are labelled too, so the extracted netlist keeps their names.
for net, channel in [("core_n", switch_channel), ("core_p", switch_channel), ("load_gate_n", switch_channel),
                     ("load_gate_p", switch_channel), ("tail", tail_channel), ("sense_n", output_channel),
                     ("sense_p", output_channel)]:
    xs = sorted(channel.landings[net])
    top.shapes(layout.layer(LAYERS["Metal3"], 25)).insert(pya.DText(net, xs[len(xs) // 2], channel.y(net, xs[0])))
for net, point in sink_points.items():
    top.shapes(layout.layer(LAYERS["Metal2"], 25)).insert(pya.DText(net, point.x, point.y))
top.shapes(layout.layer(LAYERS["Metal1"], 25)).insert(pya.DText("vss", 0, RING / 2))

os.makedirs(os.path.dirname(os.path.abspath(OUTPUT)), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
