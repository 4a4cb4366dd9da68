# Comparator slice layout

import argparse
import math
import os
import re
from dataclasses import dataclass, field

import klayout.db as db

from slice_netlist import Device, flatten, read_subcircuits, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLISTS = ("ip/slice.spice", "ip/trim_dac.spice", "ip/fvf_comparator.spice")
OUTPUT = os.path.join(ROOT, "build", "gds", "slice.gds")

# Lines that cross the slice on met4; the shared ones reach both edges and join by abutment
STRIPES = ("n_gate", "p_gate", "p_casc", "trim_bias", "fvf_bias", "vdd", "vss")
SLICE_OWN = ("trim_bias", "fvf_bias")
PROBED = ("x", "xcmp/a", "xcmp/b")
SPACED = ("xcmp/a", "xcmp/b", "xcmp/vb")
REPLICA_NETS = ("xcmp/vb", "xcmp/vw", "xcmp/vc", "xcmp/vwc")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Geometry in nm
LICON = 170
MCON = 170
CONTACT_PITCH = 340
MCON_PITCH = 360
STUB = 290
MET1_SPACE = 140
SHIFT_TRIES = 20
SD_EDGE = 125
STUB_PITCH = 800
GATE_CONTACT = 140
HEAD_GAP = 250
HEAD = 370
DIFF_GAP = 300
FINGER_MAX = 6000
COMPARATOR_FINGER = 9000
SHORT_CUTS = 1
PAD_SHIFT = 280
RING_TAP = 410
RING_GAP = 600
TRACK = 300
TRACK_PITCH = 600
COMPARATOR_PITCH = 450
COMPARATOR_MARGIN = 350
VIA1 = 150
VIA2 = 200
VIA3 = 200
PAD3 = 500
TRUNK = 400
TRUNK_PITCH = 900
STRIPE = 800
STRIPE_PITCH = 2000
STRIPE_GATE = 400
STRIPE_GATE_CLEAR = 5000
CHANNEL_MARGIN = 700
RES_HEAD = 2080
RES_SEGMENT_MAX = 10000
RES_PITCH = 1000
RES_JOG = 650
RES_GAP = 700
MIM_MARGIN = 500


@dataclass
class Stub:
    net: str
    x: int
    y: int
    layer: str = "met1"
    down: bool = False


@dataclass
class Row:
    name: str
    kind: str
    devices: list = field(default_factory=list)
    merge: bool = False
    finger_max: int = FINGER_MAX


# Floorplan

def classify(devices):
    """Rows by device role; unknown devices fall into the plain rows of their type."""
    rows = {name: [] for name in ("units", "cascodes", "trim", "mirror", "comparator_p", "comparator_n")}
    resistors, capacitors = [], []
    for device in devices:
        name = device.name
        rail = {"p": "vdd", "n": "vss"}.get(device.kind)
        if rail and device.nets["b"] != rail:
            raise SystemExit(f"{name}: body on {device.nets['b']}; every row well is tied to {rail}")
        if device.kind == "r":
            resistors.append(device)
        elif device.kind == "c":
            capacitors.append(device)
        elif name.startswith("xcmp/"):
            rows["comparator_p" if device.kind == "p" else "comparator_n"].append(device)
        elif device.kind == "n":
            rows["mirror"].append(device)
        elif re.fullmatch(r"xmpu\d+|xmpg\d\d+", name) or re.fullmatch(r"xdac/xmu4_\d+", name):
            rows["units"].append(device)
        elif re.fullmatch(r"xmptd\d+", name) or re.fullmatch(r"xdac/xmu[0-3]_\d+|xdac/xmh\d+", name):
            rows["trim"].append(device)
        else:
            rows["cascodes"].append(device)
    return rows, resistors, capacitors


def group_key(device):
    """Matched group of a unit: the net that its drain feeds."""
    return device.nets["d"]


def interdigitate(devices):
    """Spread each group evenly along the row."""
    groups = {}
    for device in devices:
        groups.setdefault(group_key(device), []).append(device)
    keyed = []
    for order, (key, members) in enumerate(sorted(groups.items())):
        count = len(members)
        for index, device in enumerate(members):
            keyed.append(((index + 0.5) / count, order, device))
    keyed.sort(key=lambda item: (item[0], item[1]))
    return [device for _, _, device in keyed]


def replicas_last(devices):
    """The gate-line replicas at the far end of a comparator row, in their own order."""
    def is_replica(device):
        return device.nets["d"] in REPLICA_NETS or device.nets["s"] in REPLICA_NETS
    return [device for device in devices if not is_replica(device)] + [device for device in devices if is_replica(device)]


def dummy_like(device, rail, tag):
    nets = {"d": rail, "g": rail, "s": rail, "b": rail}
    return Device(f"dummy_{tag}", device.kind, nets, device.w, device.l)


def with_dummies(devices):
    rail = "vdd" if devices[0].kind == "p" else "vss"
    return [dummy_like(devices[0], rail, "left")] + devices + [dummy_like(devices[-1], rail, "right")]


def fingers(device, finger_max=FINGER_MAX):
    """Wide devices as equal fingers on a shared diffusion."""
    count = max(1, math.ceil(device.w / finger_max))
    return Device(device.name, device.kind, device.nets, snap(device.w / count), device.l), count


def parallel_groups(devices, finger_max):
    """Parallel copies of one size drawn as fingers of one diffusion, each finger as wide as a
    copy's own fingers, so that the extracted devices keep the schematic's widths."""
    groups = {}
    for device in devices:
        key = (device.kind, device.w, device.l, tuple(sorted(device.nets.items())))
        groups.setdefault(key, []).append(device)
    merged = []
    for members in groups.values():
        finger, count = fingers(members[0], finger_max)
        merged.append((finger, count * len(members)))
    return merged


# Drawing

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("slice")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.label_index = {name: self.layout.layer(*pair) for name, pair in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def centred(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def shapes(self, layer, region):
        self.top.shapes(self.index[layer]).insert(region)

    def label(self, layer, text, x, y):
        self.top.shapes(self.label_index[layer]).insert(db.Text(text, db.Trans(db.Point(snap(x), snap(y)))))


def contact_positions(low, high, size, pitch, enclosure):
    """Centres of a column of cuts between low and high."""
    room = high - low - 2 * enclosure
    count = max(1, (room - size) // pitch + 1)
    span = (count - 1) * pitch
    start = (low + high) / 2 - span / 2
    return [snap(start + index * pitch) for index in range(count)]


def draw_mosfet(canvas, device, x0, y0, count=1, swap=False, rail=None, rail_y=None, short=False):
    """Fingers on one diffusion, joined by a poly strap with one gate contact above it.
    Returns the right edge, the stubs and the net of the last contact column."""
    w, l = device.w, device.l
    offset = snap(max(GATE_CONTACT, STUB_PITCH - l // 2))
    columns = [x0 + SD_EDGE + index * (2 * offset + l) for index in range(count + 1)]
    right = columns[-1] + SD_EDGE
    canvas.box("diff", x0, y0, right, y0 + w)

    # gates, strap and head contact on the first finger
    head_y = y0 + w + HEAD_GAP + HEAD // 2
    gate_lefts = [x + offset for x in columns[:-1]]
    for left in gate_lefts:
        canvas.box("poly", left, y0 - 150, left + l, head_y)
    if count > 1:
        canvas.box("poly", gate_lefts[0], head_y - HEAD / 2, gate_lefts[-1] + l, head_y + HEAD / 2)
    gate_x = gate_lefts[0] + l / 2
    canvas.centred("poly", gate_x, head_y, max(HEAD, l), HEAD)
    canvas.centred("npc", gate_x, head_y, max(HEAD, l), HEAD)
    canvas.centred("licon", gate_x, head_y, LICON)
    canvas.centred("li", gate_x, head_y, 330)
    canvas.centred("mcon", gate_x, head_y, MCON)
    canvas.centred("met1", gate_x, head_y, STUB, MCON + 120)
    stubs = [Stub(device.nets["g"], snap(gate_x), head_y - 145)]

    # source and drain contact columns, alternating
    order = ("d", "s") if swap else ("s", "d")
    for index, x in enumerate(columns):
        terminal = order[index % 2]
        cuts = contact_positions(y0, y0 + w, LICON, CONTACT_PITCH, 60)
        if short and terminal == "d" and device.nets["d"] not in (rail, device.nets["s"]):
            # contact a drain column only near its via: a li1 strip along the gates adds more
            # capacitance than the few kilohms of diffusion in series with a saturated drain
            # cost. Sources keep every contact, because series resistance there degenerates.
            cuts = cuts[-SHORT_CUTS:]
        for y in cuts:
            canvas.centred("licon", x, y, LICON)
        # li1 carries the column, so that no met1 lies along the gates; one via at the end.
        # Columns on the row's rail run straight down into the guard ring instead.
        li_bottom, li_top = cuts[0] - 85 - 85, cuts[-1] + 85 + 85
        if rail is not None and device.nets[terminal] == rail:
            canvas.box("li", x - 85, rail_y, x + 85, li_top)
            continue
        canvas.box("li", x - 85, li_bottom, x + 85, li_top)
        canvas.centred("mcon", x, cuts[-1], MCON)
        canvas.box("met1", x - STUB / 2, cuts[-1] - 145, x + STUB / 2, cuts[-1] + 145)
        stubs.append(Stub(device.nets[terminal], x, cuts[-1] - 145))
    return right, stubs, device.nets[order[count % 2]]


def mosfet_height(device):
    return device.w + HEAD_GAP + HEAD


def draw_ring(canvas, kind, left, bottom, right, top):
    """Tap ring under li1, contacted along its length; returns the stub for its rail."""
    implant = "nsdm" if kind == "p" else "psdm"
    rail = "vdd" if kind == "p" else "vss"
    outer = (left - RING_TAP, bottom - RING_TAP, right + RING_TAP, top + RING_TAP)
    sides = [
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
        (outer[0], bottom, left, top),
        (right, bottom, outer[2], top),
    ]
    frame = db.Region(db.Box(*outer)) - db.Region(db.Box(left, bottom, right, top))
    canvas.shapes("tap", frame)
    canvas.shapes(implant, frame.sized(125))
    canvas.shapes("li", frame.sized(-60))
    for x1, y1, x2, y2 in sides:
        horizontal = (x2 - x1) > (y2 - y1)
        if horizontal:
            for x in contact_positions(x1, x2, LICON, 500, 200):
                canvas.centred("licon", x, (y1 + y2) / 2, LICON)
        else:
            for y in contact_positions(y1 + RING_TAP, y2 - RING_TAP, LICON, 500, 200):
                canvas.centred("licon", (x1 + x2) / 2, y, LICON)
    if kind == "p":
        canvas.box("nwell", outer[0] - 200, outer[1] - 200, outer[2] + 200, outer[3] + 200)

    # rail contact at the top left corner
    x, y = outer[0] + RING_TAP / 2, (top + outer[3]) / 2
    canvas.centred("mcon", x, y, MCON)
    canvas.centred("met1", x, y, STUB, MCON + 120)
    return Stub(rail, snap(x), snap(y - 145))


def draw_transistor_row(canvas, row, x0, y0):
    """Fingers side by side in a guard ring; returns the bounding box and the stubs."""
    if row.merge:
        items = parallel_groups(row.devices, row.finger_max)
    else:
        items = [fingers(device, row.finger_max) for device in row.devices]
    height = max(mosfet_height(device) for device, _ in items)
    inner_left = x0 + RING_TAP + RING_GAP
    inner_bottom = y0 + RING_TAP + RING_GAP
    x = inner_left + STUB_PITCH
    stubs = []
    previous = None
    rail = "vdd" if row.kind == "p" else "vss"
    widest = max(device.w for device, _ in items)
    for device, count in items:
        # face a neighbour with the same net where the device allows it
        swap = device.nets["d"] == previous and device.nets["s"] != previous
        # align the diffusion tops, so that every contact sits close to the channel
        bottom = inner_bottom + 150 + widest - device.w
        right, device_stubs, previous = draw_mosfet(canvas, device, x, bottom, count, swap,
                                                    rail, inner_bottom - RING_GAP - 200, row.merge)
        stubs += device_stubs
        x = right + DIFF_GAP
    canvas.box("psdm" if row.kind == "p" else "nsdm", inner_left + STUB_PITCH - 125, inner_bottom + 25,
               x - DIFF_GAP + 125, inner_bottom + 150 + widest + 125)
    inner_right = x - DIFF_GAP + RING_GAP
    inner_top = inner_bottom + 150 + height + RING_GAP
    stubs.insert(0, draw_ring(canvas, row.kind, inner_left - RING_GAP, inner_bottom - RING_GAP, inner_right, inner_top))
    return (x0, y0, inner_right + RING_TAP, inner_top + RING_TAP), stubs


def inverter_pairs(devices):
    """PMOS and NMOS that share gate and drain between the rails, ordered along the chain with
    any replica (input tied to output) last."""
    def output(device, rail):
        if device.nets["s"] == rail:
            return device.nets["d"]
        if device.nets["d"] == rail:
            return device.nets["s"]
        return None

    pairs, used = [], set()
    for pmos in (device for device in devices if device.kind == "p" and output(device, "vdd")):
        for nmos in (device for device in devices if device.kind == "n" and output(device, "vss")):
            if (nmos.name not in used and nmos.nets["g"] == pmos.nets["g"]
                    and output(nmos, "vss") == output(pmos, "vdd")
                    and max(pmos.w, nmos.w) <= FINGER_MAX):
                pairs.append((pmos, nmos, pmos.nets["g"], output(pmos, "vdd")))
                used.add(nmos.name)
                break
    replicas = [pair for pair in pairs if pair[2] == pair[3]]
    stages = [pair for pair in pairs if pair[2] != pair[3]]
    outputs = {pair[3] for pair in stages}
    chain = [pair for pair in stages if pair[2] not in outputs][:1]
    while chain and len(chain) < len(stages):
        following = [pair for pair in stages if pair[2] == chain[-1][3] and pair not in chain]
        if not following:
            break
        chain.append(following[0])
    chain += [pair for pair in stages if pair not in chain]
    return chain + replicas


def draw_inverters(canvas, pairs, external, x0, y0):
    """Inverters as columns, NMOS under PMOS on one gate, each output on li1 into the next
    gate between the diffusions; rails are taps along the bottom and top."""
    if not pairs:
        return (x0, y0, x0, y0), []
    n_width = max(nmos.w for _, nmos, _, _ in pairs)
    p_width = max(pmos.w for pmos, _, _, _ in pairs)
    rail_low = y0 + 300
    n_bottom = rail_low + RING_TAP + 400
    middle = n_bottom + n_width + 350
    p_bottom = n_bottom + n_width + 700
    rail_high = p_bottom + p_width + 400

    stubs = []
    x = x0 + 1200
    columns = []
    for pmos, nmos, gate, out in pairs:
        l = max(pmos.l, nmos.l)
        offset = GATE_CONTACT
        source_x = x + SD_EDGE
        gate_x = source_x + offset + l / 2
        drain_x = snap(source_x + 2 * offset + l)
        right = drain_x + SD_EDGE
        for device, bottom, rail_side in ((nmos, n_bottom, "low"), (pmos, p_bottom, "high")):
            canvas.box("diff", x, bottom, right, bottom + device.w)
            cuts = contact_positions(bottom, bottom + device.w, LICON, CONTACT_PITCH, 60)
            for column in (source_x, drain_x):
                for y in cuts:
                    canvas.centred("licon", column, y, LICON)
            # sources run out to their rail, drains in to the output
            if rail_side == "low":
                canvas.box("li", source_x - 85, rail_low + 60, source_x + 85, cuts[-1] + 170)
                canvas.box("li", drain_x - 85, cuts[0] - 170, drain_x + 85, middle + 85)
                canvas.box("poly", gate_x - device.l / 2, bottom - 150, gate_x + device.l / 2, middle)
            else:
                canvas.box("li", source_x - 85, cuts[0] - 170, source_x + 85, rail_high + RING_TAP - 60)
                canvas.box("li", drain_x - 85, middle - 85, drain_x + 85, cuts[-1] + 170)
                canvas.box("poly", gate_x - device.l / 2, middle, gate_x + device.l / 2, bottom + device.w + 150)

        # gate contact set off towards the source, so that the drains stay at minimum size
        pad_x = snap(gate_x - PAD_SHIFT)
        canvas.box("poly", pad_x - HEAD / 2, middle - HEAD / 2, gate_x + l / 2, middle + HEAD / 2)
        canvas.centred("npc", pad_x, middle, HEAD)
        canvas.centred("licon", pad_x, middle, LICON)
        canvas.centred("li", pad_x, middle, 330)
        columns.append((gate, out, pad_x, drain_x))
        x = right + DIFF_GAP

    # outputs into the next gate on li1, or back to the replica's own gate
    drains = {}
    for gate, out, pad_x, drain_x in columns:
        source = drains.get(gate)
        if gate == out:
            canvas.box("li", pad_x, middle - 85, drain_x, middle + 85)
        elif source is not None and source < pad_x:
            canvas.box("li", source, middle - 85, pad_x, middle + 85)
        else:
            canvas.centred("mcon", pad_x, middle, MCON)
            canvas.centred("met1", pad_x, middle, STUB, MCON + 120)
            stubs.append(Stub(gate, pad_x, middle - 145))
        drains[out] = drain_x
    inputs = {gate for gate, _, _, _ in columns}
    for gate, out, pad_x, drain_x in columns:
        if out not in inputs or gate == out or out in external:
            canvas.centred("mcon", drain_x, middle, MCON)
            canvas.centred("met1", drain_x, middle, STUB, MCON + 120)
            stubs.append(Stub(out, drain_x, middle - 145))
    right = x - DIFF_GAP

    # implants, well and rails
    first = x0 + 1200
    canvas.box("nsdm", first - 125, n_bottom - 125, right + 125, n_bottom + n_width + 125)
    canvas.box("psdm", first - 125, p_bottom - 125, right + 125, p_bottom + p_width + 125)
    canvas.box("nwell", x0 - 300, p_bottom - 250, right + 600, rail_high + RING_TAP + 300)
    for bottom, implant, net, stub_x in ((rail_low, "psdm", "vss", x0 + 300), (rail_high, "nsdm", "vdd", x0 + 800)):
        canvas.box("tap", x0, bottom, right + 300, bottom + RING_TAP)
        canvas.box(implant, x0 - 125, bottom - 125, right + 425, bottom + RING_TAP + 125)
        canvas.box("li", x0 + 60, bottom + 60, right + 240, bottom + RING_TAP - 60)
        for cut_x in contact_positions(x0, right + 300, LICON, 500, 200):
            canvas.centred("licon", cut_x, bottom + RING_TAP / 2, LICON)
        canvas.centred("mcon", stub_x, bottom + RING_TAP / 2, MCON)
        canvas.centred("met1", stub_x, bottom + RING_TAP / 2, STUB, MCON + 120)
        stubs.append(Stub(net, stub_x, snap(bottom + RING_TAP / 2 - 145)))
    return (x0, y0, right + 1000, rail_high + RING_TAP + 900), stubs


def draw_flipped(canvas, draw, x0, y0, *args):
    """A block drawn upside down, so that its stubs point down into the channel below it."""
    scratch = Canvas()
    bbox, stubs = draw(scratch, *args, x0, 0)
    height = bbox[3] - bbox[1]
    mirror = db.Trans(db.Trans.M0, db.Vector(0, y0 + height))
    for name, index in scratch.index.items():
        canvas.shapes(name, db.Region(scratch.top.shapes(index)).transformed(mirror))
    flipped = [Stub(stub.net, stub.x, y0 + height - stub.y, stub.layer, True) for stub in stubs]
    return (bbox[0], y0, bbox[2], y0 + height), flipped


def resistor_segments(device):
    count = max(1, math.ceil(device.l / RES_SEGMENT_MAX))
    return count, snap(device.l / count)


def draw_resistors(canvas, resistors, x0, y0):
    """Poly segments under one implant window, joined in series by met1 at alternate ends."""
    if not resistors:
        return (x0, y0, x0, y0), []
    longest = max(resistor_segments(device)[1] for device in resistors)
    bottom = y0 + 1500
    stubs = []
    x = x0 + 1500
    first = last = x
    for device in resistors:
        count, length = resistor_segments(device)
        width = device.w
        heads = []
        for index in range(count):
            body_bottom = bottom + RES_HEAD
            body_top = body_bottom + length
            canvas.box("poly", x - width / 2, bottom, x + width / 2, body_top + RES_HEAD)
            canvas.box("polyres", x - width / 2, body_bottom, x + width / 2, body_top)
            canvas.box("licon", x - 95, bottom + 80, x + 95, body_bottom)
            canvas.box("licon", x - 95, body_top, x + 95, body_top + RES_HEAD - 80)
            for head_low, head_high in ((bottom, body_bottom), (body_top, body_top + RES_HEAD)):
                canvas.box("li", x - width / 2, head_low, x + width / 2, head_high)
                for y in contact_positions(head_low, head_high, MCON, MCON_PITCH, 60):
                    canvas.centred("mcon", x, y, MCON)
                canvas.box("met1", x - STUB / 2, head_low + 30, x + STUB / 2, head_high - 30)
            heads.append((x, bottom + 30, body_top + RES_HEAD - 30))
            x += RES_PITCH

        # series joins: bottom ends after even segments, top ends after odd ones
        for index in range(count - 1):
            left_x, low, high = heads[index]
            right_x = heads[index + 1][0]
            y = low if index % 2 == 0 else high - STUB
            canvas.box("met1", left_x - STUB / 2, y, right_x + STUB / 2, y + STUB)

        # ends: the first segment's top, and the last segment's free end
        first_x, low, high = heads[0]
        stubs.append(Stub(device.nets["a"], snap(first_x), high - STUB))
        last_x, low, high = heads[-1]
        last = last_x
        if count % 2 == 0:
            stubs.append(Stub(device.nets["b"], snap(last_x), high - STUB))
        else:
            jog = last_x + RES_JOG
            canvas.box("met1", last_x - STUB / 2, low, jog + STUB / 2, low + STUB)
            canvas.box("met1", jog - STUB / 2, low, jog + STUB / 2, high)
            stubs.append(Stub(device.nets["b"], snap(jog), high - STUB))
            x += RES_JOG
        x += RES_GAP
    top = bottom + 2 * RES_HEAD + longest
    canvas.box("rpm", first - 635, bottom - 200, last + 635, top + 200)
    canvas.box("psdm", first - 285, bottom - 110, last + 285, top + 110)
    canvas.box("npc", first - 270, bottom - 95, last + 270, top + 95)
    return (x0, y0, last + 1500, top + 1500), stubs


def draw_capacitors(canvas, capacitors, x0, y0):
    """MIM plates on met3 with the top plate brought out on met4."""
    stubs = []
    x = x0 + MIM_MARGIN + 1000
    top_edge = y0
    for device in capacitors:
        w, l = device.w, device.l
        bottom = y0 + MIM_MARGIN + 1000
        canvas.box("capm", x, bottom, x + w, bottom + l)
        canvas.box("met3", x - 140 - 160, bottom - 300, x + w + 300, bottom + l + 300)
        for vx in contact_positions(x, x + w, VIA3, 2 * VIA3, 140):
            for vy in contact_positions(bottom, bottom + l, VIA3, 2 * VIA3, 140):
                canvas.centred("via3", vx, vy, VIA3)
        canvas.box("met4", x + 100, bottom + 100, x + w - 100, bottom + l - 100)
        # top plate rises on met4, the bottom plate on met3 at the far side
        top_x = x + w / 2
        canvas.box("met4", top_x - 400, bottom + l - 100, top_x + 400, bottom + l + 1500)
        stubs.append(Stub(device.nets["top"], snap(top_x), bottom + l, "met4"))
        bottom_x = x + w + 300 - 250
        canvas.box("met3", bottom_x - 250, bottom + l, bottom_x + 250, bottom + l + 300)
        stubs.append(Stub(device.nets["bottom"], snap(bottom_x), bottom + l, "met3"))
        x += w + 3000
        top_edge = max(top_edge, bottom + l + 1500)
    return (x0, y0, x, top_edge + 500), stubs


# Routing

def track_order(stubs, apart=frozenset()):
    """Nets from the lowest track up, so that a stub from below ends under any stub from above
    that it would meet; None where those needs form a cycle."""
    nets, first_x = [], {}
    for stub in sorted(stubs, key=lambda item: item.x):
        if stub.net not in nets:
            nets.append(stub.net)
            first_x[stub.net] = stub.x
    below = {net: set() for net in nets}
    ups = [stub for stub in stubs if not stub.down and stub.layer == "met1"]
    downs = [stub for stub in stubs if stub.down]
    for up in ups:
        for down in downs:
            if up.net != down.net and abs(up.x - down.x) < STUB + 150:
                below[down.net].add(up.net)
    # nets fed mostly from below go low and those fed from above go high, to keep stubs short
    lean = {net: 0 for net in nets}
    for stub in stubs:
        lean[stub.net] += 1 if stub.down else -1
    order, placed = [], set()
    while len(order) < len(nets):
        ready = [net for net in nets if net not in placed and below[net] <= placed]
        if not ready:
            return None
        last = order[-1] if order else None
        chosen = min(ready, key=lambda net: (frozenset((net, last)) in apart,
                                             lean[net] / max(1, sum(1 for stub in stubs if stub.net == net)),
                                             first_x[net]))
        order.append(chosen)
        placed.add(chosen)
    return order


class Router:
    """Channels of met2 tracks above each row, met3 trunks between channels, met4 stripes."""

    def __init__(self, canvas, stripe_x, left_limit):
        self.canvas = canvas
        self.stripe_x = stripe_x
        self.left_limit = left_limit
        self.channels = []
        self.trunks = {}
        self.spans = {}

    def plan(self, channel_stubs, keepouts):
        """A trunk for every net seen in more than one channel, placed near the net's own stubs.
        Trunks that share a channel keep their pitch, and none crosses a keepout (x1, x2, first
        channel) that its channels reach."""
        seen = {}
        for index, stubs in enumerate(channel_stubs):
            for stub in stubs:
                seen.setdefault(stub.net, {}).setdefault(index, []).append(stub.x)
        nets = [net for net, where in seen.items() if len(where) > 1 and net not in STRIPES]
        nets.sort(key=lambda net: (-len(seen[net]), net))
        placed = []
        for net in nets:
            xs = sorted(x for column in seen[net].values() for x in column)
            low, high = min(seen[net]), max(seen[net])
            wanted = xs[len(xs) // 2]
            blocked = [(other - TRUNK_PITCH, other + TRUNK_PITCH) for other, lo, hi in placed
                       if lo <= high and low <= hi]
            blocked += [(x1 - 1500, x2 + 1500) for x1, x2, reach in keepouts if high >= reach]
            x = self.free_spot(wanted, blocked)
            self.trunks[net] = x
            placed.append((x, low, high))
        return len(nets)

    def free_spot(self, wanted, blocked):
        for offset in range(0, 1000000, 100):
            for x in (wanted - offset, wanted + offset):
                if x < self.left_limit:
                    continue
                if all(not (x1 < x < x2) for x1, x2 in blocked):
                    return snap(x)
        raise SystemExit("no room for a trunk")

    def channel(self, stubs, base, pitch=TRACK_PITCH, apart=frozenset(), margin=CHANNEL_MARGIN):
        """Tracks for the stubs of the rows on either side, starting at base; returns the top."""
        nets = track_order(stubs, apart)
        if nets is None:
            raise SystemExit("stubs from above and below cross in a cycle; shift the upper row")
        tracks = {}
        position = 0
        for net in nets:
            # the comparator's high-impedance nodes and the follower's gate keep an empty track
            # on either side
            wide = net in SPACED
            position += wide and position > 0
            tracks[net] = snap(base + margin + position * pitch + TRACK / 2)
            position += 1 + wide
        vias = {}
        for stub in sorted(stubs, key=lambda item: item.x):
            y = tracks[stub.net]
            near = [x for x in vias.get(stub.net, []) if abs(x - stub.x) < STUB + 150]
            self.hook(stub, y, via=not near or stub.layer != "met1")
            if near and stub.layer == "met1":
                # a stub from above meets one from below on the same track: bridge them on met1
                left, right = min(near + [stub.x]), max(near + [stub.x])
                self.canvas.box("met1", left - STUB / 2, y - VIA1 / 2 - 90, right + STUB / 2, y + VIA1 / 2 + 90)
            vias.setdefault(stub.net, []).append(stub.x)
        for net, y in tracks.items():
            xs = [stub.x for stub in stubs if stub.net == net]
            if net in STRIPES:
                xs.append(self.stripe_x[net])
                self.stack(self.stripe_x[net], y)
            elif net in self.trunks:
                xs.append(self.trunks[net])
                self.canvas.centred("via2", self.trunks[net], y, VIA2)
                low, high = self.spans.get(net, (y, y))
                self.spans[net] = (min(low, y), max(high, y))
            left, right = min(xs), max(xs)
            self.canvas.box("met2", left - 250, y - TRACK / 2, right + 250, y + TRACK / 2)
            self.channels.append((net, y, left, right))
        return snap(base + 2 * margin + position * pitch)

    def channel_height(self, stubs, base, pitch=TRACK_PITCH, margin=CHANNEL_MARGIN):
        nets = {stub.net for stub in stubs}
        return snap(base + 2 * margin + (len(nets) + 2 * len(nets & set(SPACED))) * pitch)

    def hook(self, stub, y, via=True):
        canvas = self.canvas
        if stub.layer == "met1":
            if stub.down:
                canvas.box("met1", stub.x - STUB / 2, y - VIA1 / 2 - 90, stub.x + STUB / 2, stub.y)
            else:
                canvas.box("met1", stub.x - STUB / 2, stub.y, stub.x + STUB / 2, y + VIA1 / 2 + 90)
            if via:
                canvas.centred("via1", stub.x, y, VIA1)
        elif stub.layer == "met3":
            canvas.box("met3", stub.x - 250, stub.y, stub.x + 250, y + 250)
            canvas.centred("via2", stub.x, y, VIA2)
        elif stub.layer == "met4":
            canvas.box("met4", stub.x - 400, stub.y, stub.x + 400, y + 400)
            canvas.centred("via3", stub.x, y, VIA3)
            canvas.centred("met3", stub.x, y, PAD3 + 100)
            canvas.centred("via2", stub.x, y, VIA2)

    def stack(self, x, y):
        self.canvas.centred("via2", x, y, VIA2)
        self.canvas.centred("met3", x, y, PAD3, PAD3 + 100)
        self.canvas.centred("via3", x, y, VIA3)

    def draw_trunks(self):
        for net, (low, high) in self.spans.items():
            x = self.trunks[net]
            self.canvas.box("met3", x - TRUNK / 2, low - 300, x + TRUNK / 2, high + 300)


def gain_pairs(devices):
    """Gate and drain nets of each amplifying device, kept off neighbouring tracks because the
    coupling between them is multiplied by the stage's gain."""
    quiet = set(STRIPES)
    return frozenset(frozenset((device.nets["g"], device.nets[end])) for device in devices
                     for end in ("d", "s")
                     if device.nets["g"] not in quiet and device.nets[end] not in quiet
                     and device.nets["g"] != device.nets[end])


def facing_row(resistors, row_devices, chain_devices):
    """Resistors that reach the inverters go between them and the NMOS row, the rest between
    the row and the MIM; each is turned so that its end on a row net lies next to the row."""
    row_nets = {net for device in row_devices for net in device.nets.values()}
    chain_nets = {net for device in chain_devices for net in device.nets.values()}
    before, after = [], []
    for device in resistors:
        a, b = device.nets["a"], device.nets["b"]
        leading = a in chain_nets or b in chain_nets
        row_end_first = not leading
        if (a in row_nets) != row_end_first and (b in row_nets) == row_end_first:
            device = Device(device.name, device.kind, {"a": b, "b": a}, device.w, device.l)
        (before if leading else after).append(device)
    return before, after


def comparator_band(canvas, chain, lower, upper, resistors, capacitors, x0, y0, router=None, offset=None, skip=0):
    """NMOS row, resistors and MIM top-aligned under a shared channel, PMOS row flipped above.
    Without a router it only plans: it returns the channel's stubs, the upper row's shift and
    the MIM keepouts. With one it draws, and returns the band's top and right edge."""
    pairs, external = chain
    before, after = facing_row(resistors, lower.devices, [device for pair in pairs for device in pair[:2]])
    scratch = Canvas()
    chain_box, _ = draw_inverters(scratch, pairs, external, x0, 0)
    res_box, _ = draw_resistors(scratch, before, x0, 0)
    res_after_box, _ = draw_resistors(scratch, after, x0, 0)
    box, _ = draw_transistor_row(scratch, lower, x0, 0)
    cap_box, _ = draw_capacitors(scratch, capacitors, x0, 0)
    height = max(chain_box[3], box[3], res_box[3], res_after_box[3], cap_box[3])

    # inverters, resistors, NMOS row, resistors, then the MIM at the far end, all top-aligned
    def lower_half(target):
        chain_drawn, chain_stubs = draw_inverters(target, pairs, external, x0, y0 + height - chain_box[3])
        res_drawn, res_stubs = draw_resistors(target, before, chain_drawn[2], y0 + height - res_box[3])
        row_box, row_stubs = draw_transistor_row(target, lower, res_drawn[2], y0 + height - box[3])
        after_drawn, after_stubs = draw_resistors(target, after, row_box[2], y0 + height - res_after_box[3])
        cap_drawn, cap_stubs = draw_capacitors(target, capacitors, after_drawn[2], y0 + height - cap_box[3])
        stubs = chain_stubs + res_stubs + row_stubs + after_stubs + cap_stubs
        return stubs, (cap_drawn[0], cap_drawn[2]), cap_drawn[2]

    if router is None:
        lower_stubs, mim, _ = lower_half(Canvas())
        for shift in range(0, 5000, 50):
            _, upper_stubs = draw_flipped(Canvas(), draw_transistor_row, x0 + shift, 0, upper)
            if track_order(lower_stubs + upper_stubs) is not None:
                if skip == 0:
                    return lower_stubs + upper_stubs, shift, [mim] if capacitors else []
                skip -= 1
        raise SystemExit("no shift of the comparator's upper row untangles its channel")

    lower_stubs, _, right = lower_half(canvas)
    upper_box, upper_stubs = draw_flipped(Canvas(), draw_transistor_row, x0 + offset, 0, upper)
    stubs = lower_stubs + upper_stubs
    channel_top = router.channel_height(stubs, y0 + height, COMPARATOR_PITCH, COMPARATOR_MARGIN)
    upper_box, upper_stubs = draw_flipped(canvas, draw_transistor_row, x0 + offset, channel_top, upper)
    router.channel(lower_stubs + upper_stubs, y0 + height, COMPARATOR_PITCH,
                   gain_pairs(lower.devices + upper.devices), COMPARATOR_MARGIN)
    return upper_box[3], max(right, upper_box[2])


def stripe_positions():
    """Stripe centres across the band. The gate line is narrow and kept clear of its neighbour,
    because its load over seven slices sets how fast a column step reaches the comparators."""
    positions, x = {}, STRIPE_PITCH / 2
    for net in STRIPES:
        positions[net] = snap(x)
        x += STRIPE_GATE_CLEAR if net == "n_gate" else STRIPE_PITCH
    return positions


def place(plan, chain, lower, upper, resistors, capacitors, stripe_x, band, x0, skip):
    """Rows, channels and the comparator band, drawn with the comparator's skip-th untangled shift."""
    scratch = Canvas()
    channel_stubs = []
    for row in plan:
        _, stubs = draw_transistor_row(scratch, row, x0, 0)
        channel_stubs.append(stubs)
    comparator_stubs, offset, keepouts = comparator_band(Canvas(), chain, lower, upper, resistors, capacitors, x0, 0, skip=skip)
    channel_stubs.append(comparator_stubs)
    keepouts = [(x1, x2, len(plan)) for x1, x2 in keepouts]

    canvas = Canvas()
    router = Router(canvas, stripe_x, band + 1000)
    trunk_count = router.plan(channel_stubs, keepouts)
    print(f"{trunk_count} trunks between channels", flush=True)

    y = 1000
    right_edge = x0
    for row in plan:
        bbox, stubs = draw_transistor_row(canvas, row, x0, y)
        print(f"row {row.name}: {len(row.devices)} devices, {(bbox[2] - bbox[0]) / 1000:.1f} um wide", flush=True)
        y = router.channel(stubs, bbox[3])
        right_edge = max(right_edge, bbox[2])
    y, right = comparator_band(canvas, chain, lower, upper, resistors, capacitors, x0, y, router, offset)
    print(f"comparator: upper row shifted by {offset / 1000:.2f} um", flush=True)
    right_edge = max(right_edge, right)
    router.draw_trunks()

    return canvas, router, y, right_edge


def met1_clear(canvas):
    """No metal 1 spacing below the rule between separate shapes."""
    metal = db.Region(canvas.top.shapes(canvas.index["met1"])).merged()
    return metal.space_check(MET1_SPACE).is_empty()


def build(netlists=NETLISTS, output=OUTPUT):
    subcircuits = read_subcircuits([os.path.join(ROOT, path) for path in netlists])
    devices = flatten(subcircuits, "slice")
    print(f"slice: {len(devices)} devices from {', '.join(netlists)}", flush=True)
    rows, resistors, capacitors = classify(devices)

    # order the rows from the bottom up; x meets the DAC, the mirror leg and the comparator in
    # neighbouring rows
    plan = [
        Row("trim", "p", with_dummies(interdigitate(rows["trim"]))),
        Row("units", "p", with_dummies(interdigitate(rows["units"]))),
        Row("cascodes", "p", rows["cascodes"]),
        Row("mirror", "n", rows["mirror"]),
    ]
    plan = [row for row in plan if row.devices]

    # the comparator's two rows face each other across one channel, both starting with the
    # inverter chain, so that each of its nets is a single short track
    pairs = inverter_pairs(rows["comparator_p"] + rows["comparator_n"])
    paired = {device.name for pair in pairs for device in pair[:2]}
    # put the gate-line replicas at the far end of both rows, so that b's tracks stay clear of
    # the follower's gate vb; coupling from b into vb closes a second loop round the follower
    lower = Row("comparator_n", "n",
                replicas_last([device for device in rows["comparator_n"][::-1] if device.name not in paired]),
                True, COMPARATOR_FINGER)
    upper = Row("comparator_p", "p",
                replicas_last([device for device in rows["comparator_p"][::-1] if device.name not in paired]),
                True, COMPARATOR_FINGER)
    others = [device for device in devices if device.name not in paired]
    external = {net for device in others for net in device.nets.values()} | set(subcircuits["slice"]["ports"])
    chain = (pairs, external)
    print(f"inverters: {', '.join(pmos.name + '/' + nmos.name for pmos, nmos, _, _ in pairs)}", flush=True)

    stripe_x = stripe_positions()
    band = snap(max(stripe_x.values()) + STRIPE_PITCH / 2)
    x0 = band + 1500

    # draw every block once to learn the nets of each channel, then place for real; where
    # two stubs of the comparator's facing rows end on neighbouring tracks too close for
    # metal 1, take the next shift of the upper row that untangles the channel
    for skip in range(SHIFT_TRIES):
        placed = place(plan, chain, lower, upper, resistors, capacitors, stripe_x, band, x0, skip)
        if met1_clear(placed[0]):
            break
    else:
        raise SystemExit(f"no metal-1-clear comparator channel in {SHIFT_TRIES} shifts")
    canvas, router, y, right_edge = placed

    # stripes and labels
    height = y + 1000
    width = right_edge + 1000
    for net, x in stripe_x.items():
        inset = 500 if net in SLICE_OWN else 0
        stripe = STRIPE_GATE if net == "n_gate" else STRIPE
        canvas.box("met4", x - stripe / 2, inset, x + stripe / 2, height - inset)
        canvas.label("met4", net, x, height / 2)
    ports = subcircuits["slice"]["ports"]
    wanted = (set(ports) | set(PROBED)) - set(STRIPES)
    labelled = set(STRIPES)
    for net, y_track, left, right in router.channels:
        if net not in wanted or net in labelled:
            continue
        text = net.replace("/", "_")
        if net in router.trunks:
            canvas.label("met3", text, router.trunks[net], y_track)
        else:
            canvas.label("met2", text, (left + right) / 2, y_track)
        labelled.add(net)
    missing = [net for net in sorted(wanted | set(STRIPES)) if net not in labelled]
    if missing:
        raise SystemExit("no label for " + ", ".join(missing))
    canvas.box("boundary", 0, 0, width, height)

    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    canvas.layout.write(output)
    print(f"wrote {output}: {width / 1000:.1f} x {height / 1000:.1f} um", flush=True)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw the comparator slice from its netlists.")
    parser.add_argument("--netlists", nargs=3, default=NETLISTS, metavar="SPICE",
                        help="slice, trim DAC and comparator netlists (default: the ones in ip/)")
    parser.add_argument("--output", default=OUTPUT, help="GDS to write (default: build/gds/slice.gds)")
    arguments = parser.parse_args()
    build(arguments.netlists, arguments.output)
