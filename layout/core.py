# ------------------------------------------------------------------------------
# core.py    EUCRAD core layout, rectifier and detector
# ------------------------------------------------------------------------------

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
os.environ["KLAYOUT_PATH"] = KIT
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python/pycell4klayout-api/source/python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
kit = db.Library.library_by_name("SG13_dev")

# ==============================================================================
# Layers
# ==============================================================================

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_LAYERS = {
    "Metal3": (30, 2), "Metal4": (50, 2), "TopMetal1": (126, 2),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pin_layer = {name: layout.layer(*number) for name, number in PIN_LAYERS.items()}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(level, x, y):
    # one cut between Metal(level) and Metal(level+1), ends enclosed by 0.05
    rect(CUTS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (METALS[level - 1], METALS[level]):
        rect(metal, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)


def place(name, x, y, **params):
    declaration = kit.layout().pcell_declaration(name)
    variant = layout.add_pcell_variant(kit, declaration.id(), params)
    top.insert(db.DCellInstArray(variant, db.DTrans(x, y)))
    return layout.cell(variant).dbbox().moved(x, y)


# ==============================================================================
# Channels and trunks
# ==============================================================================
# Each device row has a channel below it: one Metal3 track a net. Pins drop to
# their track in Metal2 (devices) or Metal4 (capacitor plates), and Metal4
# trunks join the tracks of one net in different channels. Nets that never
# share a column (the stage-local ones) may share a track.

TRACK_PITCH = 0.8
TRACK_WIDTH = 0.2
TRUNK_WIDTH = 0.2


class Channel:
    def __init__(self, y, slots):
        self.track = {}
        for index, slot in enumerate(slots):
            if slot is None:
                continue
            for net in (slot,) if isinstance(slot, str) else slot:
                self.track[net] = y + 0.4 + index * TRACK_PITCH
        self.extent = {}
        self.top = y + 0.4 + len(slots) * TRACK_PITCH

    def reach(self, net, x):
        low, high = self.extent.get(net, (x, x))
        self.extent[net] = (min(low, x), max(high, x))

    def drop(self, net, x, y, level=2):
        # vertical wire on Metal(level) from (x, y) down to the net's track
        track = self.track[net]
        rect(METALS[level - 1], x - 0.1, track - 0.15, x + 0.1, y + 0.15)
        if level == 2:
            via(2, x, track)
        else:
            via(3, x, track)
        self.reach(net, x)

    def draw(self):
        drawn = []
        for net, (low, high) in self.extent.items():
            track = self.track[net]
            for other, other_low, other_high in drawn:
                if self.track[other] == track and low < other_high + 1.0 and other_low < high + 1.0:
                    sys.exit(f"nets {net} and {other} meet on one track")
            drawn.append((net, low, high))
            rect("Metal3", low - 0.15, track - TRACK_WIDTH / 2, high + 0.15, track + TRACK_WIDTH / 2)


def trunk(net, x, channels, label=None):
    tracks = [channel.track[net] for channel in channels]
    rect("Metal4", x - TRUNK_WIDTH / 2, min(tracks) - 0.3, x + TRUNK_WIDTH / 2, max(tracks) + 0.3)
    for channel in channels:
        via(3, x, channel.track[net])
        channel.reach(net, x)
    if label:
        y = max(tracks)
        top.shapes(pin_layer["Metal4"]).insert(db.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
        top.shapes(pin_layer["Metal4"]).insert(db.DText(label, db.DTrans(x, y)))


# ==============================================================================
# Transistors
# ==============================================================================
# Strips alternate source and drain from the left. The gates join in a poly bar
# above the channel with one contact to the right of the last strip, so every
# pin drops from its own x.

def mos(kind, x, y, width, length, fingers, drain, gate, source, bulk, channel, tap=True):
    wide = kind in ("nmosHV", "pmosHV")
    bounds = place(kind, x, y, w=f"{width}u", l=f"{length}u", ng=str(fingers))
    height = width / fingers
    pitch = length + 0.38
    strips = [x + 0.15 + index * pitch for index in range(fingers + 1)]

    # source and drain strips
    for index, strip in enumerate(strips):
        rect("Metal1", strip - 0.145, y + 0.05, strip + 0.145, y + 0.35)
        via(1, strip, y + 0.2)
        channel.drop(source if index % 2 == 0 else drain, strip, y + 0.2)

    # gate bar and contact
    gate_x = strips[-1] + 0.55
    for index in range(fingers):
        left = x + 0.34 + index * pitch
        rect("GatPoly", left, y + height, left + length, y + height + 0.5)
    rect("GatPoly", x + 0.34, y + height + 0.2, gate_x + 0.15, y + height + 0.5)
    rect("GatPoly", gate_x - 0.15, y + height + 0.2, gate_x + 0.15, y + height + 0.5)
    rect("Cont", gate_x - 0.08, y + height + 0.27, gate_x + 0.08, y + height + 0.43)
    rect("Metal1", gate_x - 0.155, y + height + 0.195, gate_x + 0.155, y + height + 0.505)
    via(1, gate_x, y + height + 0.35)
    channel.drop(gate, gate_x, y + height + 0.35)

    # well or substrate tie to the left
    if tap:
        if kind.startswith("pmos"):
            rect("Activ", x - 1.2, y, x - 0.6, y + 1.0)
            for step in (0.2, 0.64):
                rect("Cont", x - 0.98, y + step, x - 0.82, y + step + 0.16)
            rect("Metal1", x - 1.05, y + 0.15, x - 0.75, y + 0.85)
            rect("NWell", x - 1.9, y - 0.7, x + 0.1, y + max(1.7, height))
            tie_x, tie_y = x - 0.9, y + 0.5
        else:
            place("ptap1", x - 1.28, y)
            tie_x, tie_y = x - 0.89, y + 0.39
        via(1, tie_x, tie_y)
        channel.drop(bulk, tie_x, tie_y)
    return bounds.right + (0.6 if wide else 0.4), gate_x


def resistor(x, y, length, bends, plus, minus, channel):
    # stripe length for a total of length, bends included as the extractor counts them
    stripe = round({1: (length - 1.18) / 2, 7: (length - 8.26) / 8}[bends], 2)
    place("rhigh", x, y, w="0.5u", l=f"{stripe:.2f}u", b=str(bends))
    ends = {1: 0.93, 7: 5.01}
    for net, offset in ((plus, 0.25), (minus, ends[bends])):
        via(1, x + offset, y - 0.28)
        channel.drop(net, x + offset, y - 0.28)
    return x + (1.38 if bends == 1 else 5.46)


# ==============================================================================
# MIM capacitors
# ==============================================================================
# Each top plate leaves on its own TopMetal1 tab towards the channel below and
# lands on Metal5 beside the bottom plate. A flipped capacitor has its top
# plate tab on the right.

def mim(x, y, size, top_net, bottom_net, channel, flip=False):
    place("cmim", x, y, w=f"{size}u", l=f"{size}u")
    tab_x = x + (size - 2.0 if flip else 2.0)
    plate_x = x + (2.0 if flip else size - 2.0)

    # top plate tab, left on TopMetal1 where the channel has no track for it
    rect("TopMetal1", tab_x - 0.82, y + 1.5, tab_x + 0.82, y - 3.6)
    if top_net in channel.track:
        rect("TopVia1", tab_x - 0.21, y - 3.0, tab_x + 0.21, y - 2.58)
        rect("Metal5", tab_x - 0.4, y - 3.2, tab_x + 0.4, y - 2.38)
        stack(tab_x, y - 2.79, 4, 5)
        channel.drop(top_net, tab_x, y - 2.79, level=4)

    # bottom plate tab
    rect("Metal5", plate_x - 0.4, y - 1.6, plate_x + 0.4, y)
    stack(plate_x, y - 1.2, 4, 5)
    channel.drop(bottom_net, plate_x, y - 1.2, level=4)


# ==============================================================================
# Rectifier
# ==============================================================================
# Three identical stage columns, so the RF path from rf through each coupling
# capacitor to its switching node has the same shape in every stage. Stage-local
# nets (s, gn, gp) use trunks inside their own column and share one track a
# kind across the columns.
# Every femtofarad on a switching node divides the RF swing, so each coupling
# capacitor sits above its own switches, beside the isolated p-well, with its
# bottom plate next to the PMOS. The s tracks lie nearest the rows, and the s
# trunk keeps 1.3 um from its neighbour. rf joins the coupling capacitors' top
# plates on TopMetal1 and never comes down.

STAGE_PITCH = 40.0
CAP = 25.0

stage_nets = [
    {"low": "gnd", "s": "s1", "gn": "gn1", "gp": "gp1", "high": "v1"},
    {"low": "v1", "s": "s2", "gn": "gn2", "gp": "gp2", "high": "v2"},
    {"low": "v2", "s": "s3", "gn": "gn3", "gp": "gp3", "high": "vstore"},
]
stage_slots = ["gnd", "vstore", "v2", "v1", ("gp1", "gp2", "gp3"), ("gn1", "gn2", "gn3"),
               ("s1", "s2", "s3")]

# Empty slots (None) double the pitch around the comparator's high-impedance
# nets and the outputs. Grounded tracks in those slots were tried and took the
# comparator nodes from about 30 to about 50 fF, so the slots are left empty.
detector_nets = ["gnd", "vstore", "vsense", "vref", "ib_det", "ref_ok", None, "det", None,
                 "det_b", None, "upper", "tap", "lower", "nbias", "common", None, "o3", None,
                 "above", None, "drain_tap", None, "drain_ref", None, "ext_t", "ext_r",
                 None, "x", None, "nsink", None, "live_b", "live", "stack1", "stack2"]

# the detector's first channel lies level with the rectifier's
detector_device_channel = Channel(0.0, detector_nets)
DEVICE_Y = detector_device_channel.top + 1.5
device_channel = Channel(DEVICE_Y - 1.9 - len(stage_slots) * TRACK_PITCH, stage_slots)
resistor_channel = Channel(DEVICE_Y + 34.0, stage_slots)
RESISTOR_Y = resistor_channel.top + 1.2
cap_rows = []
cap_y = RESISTOR_Y + 40.0
for index in range(4):
    channel = Channel(cap_y, stage_slots)
    cap_rows.append((channel, channel.top + 4.0))
    cap_y = channel.top + 4.0 + CAP + 2.0
rectifier_channels = [device_channel, resistor_channel] + [channel for channel, _ in cap_rows]
COUPLING_Y = DEVICE_Y + 7.0

for stage, nets in enumerate(stage_nets):
    x0 = 6.0 + stage * STAGE_PITCH
    isolated = stage > 0

    # switches and replica clamps, NMOS of stages 2 and 3 in an isolated p-well
    if isolated:
        place("isolbox", x0 + 1.05, DEVICE_Y - 1.0, w="30u", l="10u", cont_ring="O")
        ring_x = x0 + 1.05 - 0.54
        via(1, ring_x, DEVICE_Y + 2.0)
        device_channel.drop(nets["high"], ring_x, DEVICE_Y + 2.0)
    nx = x0 + 3.5
    mos("nmos", nx, DEVICE_Y + 1.0, 8, 0.13, 2, nets["s"], nets["gn"], nets["low"], nets["low"],
        device_channel)
    mos("nmos", nx + 3.0, DEVICE_Y + 1.0, 2, 0.13, 1, nets["gn"], nets["gn"], nets["low"],
        nets["low"], device_channel, tap=False)
    px = x0 + 16.0
    mos("pmos", px, DEVICE_Y + 1.0, 16, 0.13, 4, nets["s"], nets["gp"], nets["high"], nets["high"],
        device_channel)
    mos("pmos", px + 3.6, DEVICE_Y + 1.0, 2, 0.13, 1, nets["gp"], nets["gp"], nets["high"],
        nets["high"], device_channel, tap=False)
    rect("NWell", px - 1.9, DEVICE_Y + 0.3, px + 5.3, DEVICE_Y + 5.31)

    # gate bias dividers
    rx = x0 + 6.0
    rx = resistor(rx, RESISTOR_Y, 75, 1, nets["s"], nets["gn"], resistor_channel) + 1.0
    rx = resistor(rx, RESISTOR_Y, 300, 7, nets["high"], nets["gn"], resistor_channel) + 1.0
    rx = resistor(rx, RESISTOR_Y, 75, 1, nets["s"], nets["gp"], resistor_channel) + 1.0
    rx = resistor(rx, RESISTOR_Y, 300, 7, nets["low"], nets["gp"], resistor_channel) + 1.0

    # coupling capacitor
    mim(x0 + 13.0, COUPLING_Y, CAP, "rf", nets["s"], device_channel, flip=True)

    # gate filter capacitors
    cx = x0 + 6.0
    plates = [(nets["gn"], nets["low"]), (nets["gn"], nets["high"]),
              (nets["gp"], nets["low"]), (nets["gp"], nets["high"])]
    for (channel, y), (top_net, bottom_net) in zip(cap_rows, plates):
        mim(cx, y, CAP, top_net, bottom_net, channel)

    # stage trunks
    for key, offset in (("s", 0.5), ("gn", 2.0), ("gp", 3.0)):
        used = [channel for channel in rectifier_channels if nets[key] in channel.extent]
        trunk(nets[key], x0 + offset, used)

# rf bar across the coupling capacitors' tabs, pin at the middle stage
rf_y = COUPLING_Y - 3.6
tab_x = 6.0 + 13.0 + CAP - 2.0
rect("TopMetal1", tab_x - 0.82, rf_y, tab_x + 2 * STAGE_PITCH + 0.82, rf_y + 1.64)
pin_x, pin_y = tab_x + STAGE_PITCH, rf_y + 0.82
top.shapes(pin_layer["TopMetal1"]).insert(db.DBox(pin_x - 0.8, pin_y - 0.8, pin_x + 0.8, pin_y + 0.8))
top.shapes(pin_layer["TopMetal1"]).insert(db.DText("rf", db.DTrans(pin_x, pin_y)))

# stage storage capacitors
store_x = 6.0 + 3 * STAGE_PITCH + 6.0
for (channel, y), net in zip(cap_rows[:2], ["v1", "v2"]):
    mim(store_x, y, 20.0, net, "gnd", channel)

# shared rectifier trunks
RIGHT = store_x + 24.0
for slot, net in enumerate(["gnd", "v1", "v2", "vstore"]):
    used = [channel for channel in rectifier_channels if net in channel.extent]
    trunk(net, RIGHT + slot * 1.0, used)

# ==============================================================================
# Detector
# ==============================================================================
# Rows from the bottom: NMOS, PMOS on vstore, the input pair, the divider, then
# the capacitors and the bias resistor. The input pair is one row of 2/2 units,
# tap side 7 and reference side 4, symmetric about its centre with a shorted
# dummy at each end. The divider devices sit in one row in the same
# orientation, each in its own well, with a shorted dummy at each end.

DX = RIGHT + 8.0
TRUNK_PITCH = 0.8
row_x = DX + len(detector_nets) * TRUNK_PITCH + 3.0
detector_channels = [detector_device_channel]


def row(devices, y, channel, kind, well=None, start=None):
    x = row_x if start is None else start
    start = x
    for name, width, length, fingers, drain, gate, source, bulk in devices:
        right, _ = mos(kind, x, y, width, length, fingers, drain, gate, source, bulk, channel)
        x = right + 1.6
    if well:
        rect("NWell", start - 1.9, y - 0.7, x - 1.6, y + well)
    return x


def next_channel(y):
    channel = Channel(y, detector_nets)
    detector_channels.append(channel)
    return channel, channel.top + 1.5


# Comparator devices come first in each row, next to the trunks, so that the
# high-impedance tracks stay short.

# sinks, output gating and bias mirror
nmos_rows = [
    ("msink3", 1, 4, 1, "o3", "nbias", "gnd", "gnd"),
    ("mfn", 0.3, 0.5, 1, "vstore", "o3", "x", "gnd"),
    ("mnx", 0.5, 2, 1, "x", "nsink", "gnd", "gnd"),
    ("mnsink", 0.5, 2, 1, "nsink", "nsink", "gnd", "gnd"),
    ("msink4", 1, 4, 1, "above", "nbias", "gnd", "gnd"),
    ("mhold", 0.5, 0.5, 1, "above", "live_b", "gnd", "gnd"),
    ("mnand_na", 1, 0.5, 1, "det_b", "above", "stack1", "gnd"),
    ("mnand_nr", 1, 0.5, 1, "stack1", "ref_ok", "stack2", "gnd"),
    ("mnand_nl", 1, 0.5, 1, "stack2", "live", "gnd", "gnd"),
    ("mdet_n", 1, 0.5, 1, "det", "det_b", "gnd", "gnd"),
    ("mtail", 2, 4, 1, "common", "nbias", "gnd", "gnd"),
    ("mbias", 1, 4, 1, "ib_det", "ib_det", "gnd", "gnd"),
    ("mlive_n", 1, 4, 1, "live_b", "nbias", "gnd", "gnd"),
    ("mlive_in", 0.5, 0.5, 1, "live", "live_b", "gnd", "gnd"),
]
y = DEVICE_Y + 1.0
row(nmos_rows, y, detector_device_channel, "nmosHV")

# follower in a well of its own on o3, then loads, hysteresis, comparison
# and gating on vstore
channel, y = next_channel(y + 6.0)
right, _ = mos("pmosHV", row_x, y, 0.3, 0.5, 1, "gnd", "o3", "x", "o3", channel)
pmos_rows = [
    ("m3", 0.5, 1, 1, "o3", "x", "vstore", "vstore"),
    ("m4", 1, 1, 1, "above", "o3", "vstore", "vstore"),
    ("mnand_pa", 1, 0.5, 1, "det_b", "above", "vstore", "vstore"),
    ("mout_t", 0.5, 2, 1, "x", "drain_tap", "vstore", "vstore"),
    ("mout_r", 0.5, 2, 1, "nsink", "drain_ref", "vstore", "vstore"),
    ("mload_t", 0.5, 2, 1, "drain_tap", "drain_tap", "vstore", "vstore"),
    ("mload_r", 0.5, 2, 1, "drain_ref", "drain_ref", "vstore", "vstore"),
    ("mext_t", 1.3, 2, 1, "ext_t", "drain_tap", "vstore", "vstore"),
    ("msw_t", 0.3, 2, 1, "drain_tap", "det", "ext_t", "vstore"),
    ("mext_r", 1.3, 2, 1, "ext_r", "drain_ref", "vstore", "vstore"),
    ("msw_r", 0.3, 2, 1, "drain_ref", "det_b", "ext_r", "vstore"),
    ("mnand_pr", 1, 0.5, 1, "det_b", "ref_ok", "vstore", "vstore"),
    ("mnand_pl", 1, 0.5, 1, "det_b", "live", "vstore", "vstore"),
    ("mdet_p", 2, 0.5, 1, "det", "det_b", "vstore", "vstore"),
    ("mlive_ip", 1, 0.5, 1, "live", "live_b", "vstore", "vstore"),
]
x = row(pmos_rows, y, channel, "pmosHV", well=2.7, start=right + 4.6)

# live replica in a well of its own on vsense
mos("pmosHV", x + 3.0, y, 1, 4, 1, "live_b", "upper", "vsense", "vsense", channel)

# input pair
channel, y = next_channel(y + 6.0)
pattern = "DTTRTRTRTRTTD"
x = row_x
for unit in pattern:
    drain, gate, source = {"T": ("drain_tap", "tap", "common"),
                           "R": ("drain_ref", "vref", "common"),
                           "D": ("gnd", "gnd", "gnd")}[unit]
    right, _ = mos("nmosHV", x, y, 2, 2, 1, drain, gate, source, "gnd", channel)
    x = right + 1.6

# divider, dummies tied to the well of their neighbour
channel, y = next_channel(y + 6.0)
divider = [
    ("dummy", "vsense", "vsense", "vsense", "vsense"),
    ("mdiv1", "upper", "upper", "vsense", "vsense"),
    ("mdiv2", "tap", "tap", "upper", "upper"),
    ("mdiv3", "lower", "lower", "tap", "tap"),
    ("mdiv4", "gnd", "gnd", "lower", "lower"),
    ("dummy", "lower", "lower", "lower", "lower"),
]
x = row_x
for index, (name, drain, gate, source, bulk) in enumerate(divider):
    right, _ = mos("pmosHV", x, y, 20, 1, 2, drain, gate, source, bulk, channel)
    x = right + (2.0 if index in (0, 4) else 4.0)

# divider capacitors, bias filter
channel, y = next_channel(y + 13.0)
cap_y = channel.top + 4.0
mim(row_x, cap_y, 10.0, "vsense", "tap", channel)
mim(row_x + 14.0, cap_y, 10.0, "tap", "gnd", channel)
mim(row_x + 28.0, cap_y, 7.0, "nbias", "gnd", channel)
resistor(row_x + 40.0, cap_y, 75, 1, "ib_det", "nbias", channel)

rect("ThickGateOx", row_x - 2.5, DEVICE_Y - 0.5, row_x + 130.0, y - 2.0)

# detector trunks and ports
PORTS = ("vstore", "vsense", "vref", "ib_det", "ref_ok", "det", "det_b", "gnd")
for slot, net in enumerate(detector_nets):
    if net is None:
        continue
    x = DX + slot * TRUNK_PITCH
    used = [channel for channel in detector_channels if net in channel.extent]
    if net in ("gnd", "vstore"):
        used.append(device_channel)  # the rectifier's rails
    trunk(net, x, used, label=net if net in PORTS else None)

for channel in rectifier_channels + detector_channels:
    channel.draw()

layout.write(OUTPUT)
