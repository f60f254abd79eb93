# ============================================================================
# hailin_fc.py
# Layout of the folded-cascode first stage
# ============================================================================
import os
import re
import sys

import klayout.db as db

ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST   = os.path.join(ROOT, "ip", "hailin_fc.spice")
OUTPUT    = os.path.join(ROOT, "build", "layout", "hailin_fc.gds")
TOP       = "hailin_fc"

PORTS     = ["VDD", "VSS", "VIP", "VIN", "O1P", "O1N",
             "VBP", "VBPC", "VBPT", "VBN", "VBNC", "VCMFB"]
PAIRED    = ["VIP", "VIN", "O1P", "O1N", "FP", "FN", "SP", "SN"]
EXPECTED  = ["XMT", "XM1P", "XM1N", "XMSP", "XMSN", "XMCP", "XMCN",
             "XMNP", "XMNN", "XMFP", "XMFN", "XMKP", "XMKN"]

# ---- layers (GDS layer, datatype) ------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met3_label": (70, 5), "met3_pin": (70, 16), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20),
}

# ---- rules and pitches, in nm ------------------------------------------------
GRID         = 5
CONTACT      = 170    # licon and mcon side
SOURCE_DRAIN = 300    # diffusion between gates: licon plus 65 nm each side
DIFF_END     = 80     # diffusion beyond the end licons
POLY_END     = 130    # gate endcap
GATE_LICON   = 250    # diffusion edge to the gate licon (licon.14 asks 190)
LICON_PITCH  = 340
MCON_PITCH   = 360
TAP_HEIGHT   = 410
TAP_PITCH    = 680
IMPLANT      = 125    # nsdm and psdm beyond diffusion
METAL1       = 260    # straps wide enough to hold a via1 with 55 nm
VIA1         = 150
VIA2         = 200
BUS          = 480
BUS_PITCH    = 800
SEGMENT_GAP  = 1000
ROW_GAP      = 500
WELL_MARGIN  = 500
GROUP_GAP    = 2500   # keeps the two n-wells 1.27 um apart and NMOS off the wells
RING_CLEARANCE = 800
TRUNK        = 1000
POWER_TRUNK  = 2000
TRUNK_GAP    = 400
TRUNK_MARGIN = 1500


def snap(value):
    return int(round(value / GRID)) * GRID


# ============================================================================
# Netlist
# ============================================================================
def read_devices(path):
    """Each MOS of the stage: nets, kind, finger W and L in nm, nf."""
    if not os.path.isfile(path):
        sys.exit(f"hailin_fc.py: netlist {path} not found")
    devices = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].upper().startswith("XM"):
                continue
            params = dict(re.findall(r"(\w+)=([^\s]+)", line.lower()))
            try:
                width, length = float(params["w"]), float(params["l"])
                fingers = int(params.get("nf", "1"))
            except (KeyError, ValueError):
                sys.exit(f"hailin_fc.py: no W, L or nf on {words[0]}")
            devices[words[0].upper()] = {
                "drain": words[1].upper(), "gate": words[2].upper(),
                "source": words[3].upper(), "body": words[4].upper(),
                "kind": "pfet" if "pfet" in words[5] else "nfet", "nf": fingers,
                "finger": snap(width / fingers * 1000), "length": snap(length * 1000),
            }
    missing = [name for name in EXPECTED if name not in devices]
    if missing:
        sys.exit(f"hailin_fc.py: {path} lacks {', '.join(missing)}")
    return devices


def bus_order(net, flip):
    """Buses sorted by name; the two sides of a pair swap places every other row."""
    if net[-1] in "PN" and net[:-1] + ("N" if net[-1] == "P" else "P") in PAIRED:
        side = (net[-1] == "N") != flip
        return (net[:-1], side)
    return (net, False)


def need(condition, message):
    if not condition:
        sys.exit(f"hailin_fc.py: {message}")


# ============================================================================
# Finger plans
# ============================================================================
# A segment is one diffusion strip: terminal nets and the gate net of each
# finger between them. A row is a list of segments side by side.
def units(order, devices):
    """Two-finger units (source, gate, drain, gate, source) in the order given."""
    terminals, gates = [devices[order[0]]["source"]], []
    for name in order:
        device = devices[name]
        need(device["source"] == terminals[-1], f"{name} cannot share a source here")
        terminals += [device["drain"], device["source"]]
        gates += [device["gate"], device["gate"]]
    return terminals, gates


def strip(device, fingers):
    """One device's fingers in one strip, source at both ends."""
    terminals, gates = [device["source"]], []
    for index in range(fingers):
        terminals.append(device["drain"] if index % 2 == 0 else device["source"])
        gates.append(device["gate"])
    return terminals, gates


def with_dummies(segment, dummy):
    """A dummy finger at each end, every terminal on one net."""
    terminals, gates = segment
    if not dummy:
        return segment
    return [dummy] + terminals + [dummy], [dummy] + gates + [dummy]


def centroid_rows(first, second, devices, dummy=None):
    """Two rows of ABBA / BAAB two-finger units; optional dummy at each end."""
    fingers = devices[first]["nf"]
    need(fingers == devices[second]["nf"], f"{first} and {second} differ in nf")
    need(fingers % 8 == 0, f"{first}: nf {fingers} is not a multiple of 8 for the ABBA rows")
    groups = fingers // 8
    rows = []
    for pattern in ([first, second, second, first], [second, first, first, second]):
        rows.append([with_dummies(units(pattern * groups, devices), dummy)])
    return rows


def sink_rows(fixed_p, fixed_n, cm_p, cm_n, devices, dummy=None):
    """Four sinks in rows of two units each, mirrored row to row."""
    fingers = devices[fixed_p]["nf"]
    for name in (fixed_n, cm_p, cm_n):
        need(devices[name]["nf"] == fingers, f"{name} differs from {fixed_p} in nf")
    need(fingers % 4 == 0, f"{fixed_p}: nf {fingers} is not a multiple of 4")
    rows = []
    for index in range(fingers // 4):
        half = [fixed_p, fixed_n, cm_p, cm_n] if index % 2 == 0 else [cm_n, cm_p, fixed_n, fixed_p]
        rows.append([with_dummies(units(half + half[::-1], devices), dummy)])
    return rows


def pair_strips(first, second, devices, rows):
    """Two devices in separate strips, swapped side to side each row."""
    fingers = devices[first]["nf"]
    need(fingers == devices[second]["nf"], f"{first} and {second} differ in nf")
    need(fingers % (2 * rows) == 0, f"{first}: nf {fingers} does not split evenly over {rows} rows")
    per_row = fingers // rows
    plan = []
    for index in range(rows):
        left, right = (first, second) if index % 2 == 0 else (second, first)
        plan.append([strip(devices[left], per_row), strip(devices[right], per_row)])
    return plan


def single_rows(name, devices, rows):
    fingers = devices[name]["nf"]
    need(fingers % (2 * rows) == 0, f"{name}: nf {fingers} does not split into {rows} even rows")
    return [[strip(devices[name], fingers // rows)] for _ in range(rows)]


# ============================================================================
# Drawing
# ============================================================================
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.buses = []       # (net, y centre, x left, x right)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(snap(left), snap(bottom), snap(right), snap(top)))

    def square(self, layer, x, y, side):
        half = side // 2
        self.box(layer, x - half, y - half, x - half + side, y - half + side)

    def column(self, layer, x, bottom, top, side, pitch):
        """Cuts in a column, centred within bottom..top."""
        count = max(1, (top - bottom - side) // pitch + 1)
        start = snap((bottom + top - (count - 1) * pitch) / 2)
        for k in range(count):
            self.square(layer, x, start + k * pitch, side)

    def line(self, layer, y, left, right, side, pitch):
        count = max(1, (right - left - side) // pitch + 1)
        start = snap((left + right - (count - 1) * pitch) / 2)
        for k in range(count):
            self.square(layer, start + k * pitch, y, side)

    def row(self, segments, kind, body, y, device_width, length, flip):
        """One row of fingers with its tap, buses below and gate buses above."""
        drain_nets = []
        for terminals, _ in segments:
            for net in terminals:
                if net != body and net not in drain_nets:
                    drain_nets.append(net)
        gate_nets = []
        for _, gates in segments:
            for net in gates:
                if net not in gate_nets:
                    gate_nets.append(net)
        bus_y = {body: y + TAP_HEIGHT // 2}
        for k, net in enumerate(sorted(drain_nets, key=lambda net: bus_order(net, flip))):
            bus_y[net] = y + TAP_HEIGHT // 2 + (k + 1) * BUS_PITCH
        diff_bottom = y + TAP_HEIGHT // 2 + len(drain_nets) * BUS_PITCH + BUS // 2 + 600
        diff_top = diff_bottom + device_width
        licon_bottom = diff_top + GATE_LICON
        gate_first = licon_bottom + CONTACT + 500
        # the body's gate bus (dummies) goes on top, shielding the next row
        gate_nets.sort(key=lambda net: (net == body, bus_order(net, flip)))
        gate_y = {net: gate_first + k * BUS_PITCH for k, net in enumerate(gate_nets)}

        pitch = SOURCE_DRAIN + length
        widths = [len(gates) * pitch + SOURCE_DRAIN for _, gates in segments]
        total = sum(widths) + SEGMENT_GAP * (len(segments) - 1)
        left = snap(-total / 2)
        implant, tap_implant = ("psdm", "nsdm") if kind == "pfet" else ("nsdm", "psdm")

        # ---- tap ----
        self.box("tap", left, y, left + total, y + TAP_HEIGHT)
        self.box(tap_implant, left - IMPLANT, y - IMPLANT, left + total + IMPLANT, y + TAP_HEIGHT + IMPLANT)
        middle = y + TAP_HEIGHT // 2
        self.line("licon", middle, left + 200, left + total - 200, CONTACT, TAP_PITCH)
        self.box("li", left, middle - 165, left + total, middle + 165)
        self.line("mcon", middle, left + 200, left + total - 200, CONTACT, TAP_PITCH)
        self.box("met1", left, middle - 165, left + total, middle + 165)
        self.line("via1", middle, left + 200, left + total - 200, VIA1, 1000)

        # ---- fingers ----
        x = left
        for (terminals, gates), width in zip(segments, widths):
            self.box("diff", x, diff_bottom, x + width, diff_top)
            self.box(implant, x - IMPLANT, diff_bottom - IMPLANT, x + width + IMPLANT, diff_top + IMPLANT)
            for k, net in enumerate(terminals):
                centre = x + k * pitch + SOURCE_DRAIN // 2
                self.column("licon", centre, diff_bottom + DIFF_END, diff_top - DIFF_END, CONTACT, LICON_PITCH)
                self.box("li", centre - 85, diff_bottom + DIFF_END - 80, centre + 85, diff_top - DIFF_END + 80)
                self.column("mcon", centre, diff_bottom + 100, diff_top - 100, CONTACT, MCON_PITCH)
                target = bus_y[net]
                self.box("met1", centre - METAL1 // 2, target - 160, centre + METAL1 // 2, diff_top - 40)
                if net != body:
                    self.square("via1", centre, target, VIA1)
            for k, net in enumerate(gates):
                gate_left = x + k * pitch + SOURCE_DRAIN
                centre = gate_left + length // 2
                self.box("poly", gate_left, diff_bottom - POLY_END, gate_left + length, licon_bottom + CONTACT + 80)
                licon_y = licon_bottom + CONTACT // 2
                self.square("licon", centre, licon_y, CONTACT)
                self.square("li", centre, licon_y, CONTACT + 160)
                self.square("mcon", centre, licon_y, CONTACT)
                target = gate_y[net]
                self.box("met1", centre - METAL1 // 2, licon_y - 145, centre + METAL1 // 2, target + 160)
                self.square("via1", centre, target, VIA1)
            x += width + SEGMENT_GAP
        self.box("npc", left, licon_bottom - 100, left + total, licon_bottom + CONTACT + 100)

        for net, centre in list(bus_y.items()) + list(gate_y.items()):
            self.buses.append((net, centre, left, left + total))
        top = max(gate_y.values()) + BUS // 2
        return (left, y - IMPLANT, left + total, diff_top + IMPLANT), top

    def ring(self, net, left, bottom, right, top):
        """p+ guard ring on the substrate, joined to its net by a bus below."""
        side = TAP_HEIGHT
        sides = [(left, bottom, right, bottom + side), (left, top - side, right, top),
                 (left, bottom, left + side, top), (right - side, bottom, right, top)]
        for a, b, c, d in sides:
            self.box("tap", a, b, c, d)
            self.box("psdm", a - IMPLANT, b - IMPLANT, c + IMPLANT, d + IMPLANT)
            self.box("li", a + 40, b + 40, c - 40, d - 40)
            self.box("met1", a + 40, b + 40, c - 40, d - 40)
        for y in (bottom + side // 2, top - side // 2):
            self.line("licon", y, left + 120, right - 120, CONTACT, TAP_PITCH)
            self.line("mcon", y, left + 120, right - 120, CONTACT, TAP_PITCH)
        for x in (left + side // 2, right - side // 2):
            self.column("licon", x, bottom + side + 300, top - side - 300, CONTACT, TAP_PITCH)
            self.column("mcon", x, bottom + side + 300, top - side - 300, CONTACT, TAP_PITCH)
        middle = bottom + side // 2
        self.line("via1", middle, left + 200, right - 200, VIA1, 1000)
        self.buses.append((net, middle, left, right))

    def group(self, rows, kind, body, y, well=False, ring=None):
        """Rows stacked from y; an n-well or a guard ring around them."""
        extent = None
        first = y
        if ring:
            y += RING_CLEARANCE + TAP_HEIGHT
            first = y
        for index, (segments, device_width, length) in enumerate(rows):
            box, top = self.row(segments, kind, body, y, device_width, length, index % 2 == 1)
            extent = box if extent is None else (
                min(extent[0], box[0]), min(extent[1], box[1]),
                max(extent[2], box[2]), max(extent[3], box[3]))
            y = top + ROW_GAP + BUS // 2 + IMPLANT
        if ring:
            ring_top = top + RING_CLEARANCE + TAP_HEIGHT
            self.ring(ring, extent[0] - RING_CLEARANCE - TAP_HEIGHT, first - IMPLANT - RING_CLEARANCE - TAP_HEIGHT,
                      extent[2] + RING_CLEARANCE + TAP_HEIGHT, ring_top)
            y = ring_top + ROW_GAP + BUS // 2 + IMPLANT
        if well:
            self.box("nwell", extent[0] - WELL_MARGIN, extent[1] - WELL_MARGIN + IMPLANT,
                     extent[2] + WELL_MARGIN, extent[3] + WELL_MARGIN - IMPLANT)
        return y

    def trunks(self, left_nets, right_nets):
        """Vertical met3 trunks at both sides; each bus joins its own.

        A net listed on both sides gets a trunk on each, so that a lone net
        such as TAIL crosses the two halves of the stage alike.
        """
        edge = max(max(abs(a), abs(b)) for _, _, a, b in self.buses) + TRUNK_MARGIN
        place = {}
        for side, nets in ((-1, left_nets), (1, right_nets)):
            offset = edge
            for net in nets:
                width = POWER_TRUNK if net in ("VDD", "VSS") else TRUNK
                place.setdefault(net, []).append((side * (offset + width // 2), width))
                offset += width + TRUNK_GAP
        for net, trunks in place.items():
            spans = [centre for name, centre, _, _ in self.buses if name == net]
            need(spans, f"net {net} has no bus")
            bottom, top = min(spans) - 1000, max(spans) + 1000
            for x, width in trunks:
                self.box("met3", x - width // 2, bottom, x + width // 2, top)
            x, width = trunks[0]
            label_y = (bottom + top) // 2
            if net in PORTS:
                self.box("met3_pin", x - width // 2, label_y - 500, x + width // 2, label_y + 500)
                self.cell.shapes(self.index["met3_pin"]).insert(db.Text(net, db.Trans(x, label_y)))
            self.cell.shapes(self.index["met3_label"]).insert(db.Text(net, db.Trans(x, label_y)))
        for net, centre, a, b in self.buses:
            need(net in place, f"net {net} has no trunk")
            left = min([a] + [x - width // 2 for x, width in place[net]])
            right = max([b] + [x + width // 2 for x, width in place[net]])
            self.box("met2", left, centre - BUS // 2, right, centre + BUS // 2)
            for x, width in place[net]:
                self.line("via2", centre, x - width // 2 + 100, x + width // 2 - 100, VIA2, 400)


# ============================================================================
# Floorplan
# ============================================================================
def main():
    devices = read_devices(NETLIST)

    def size(name):
        return devices[name]["finger"], devices[name]["length"]

    drawing = Drawing()
    y = 0

    # ---- NMOS: sinks, then cascodes ----
    sink_plan = sink_rows("XMFP", "XMFN", "XMKP", "XMKN", devices, dummy=devices["XMFP"]["source"])
    ncasc_plan = pair_strips("XMNP", "XMNN", devices, 1)
    rows = [(segments,) + size("XMFP") for segments in sink_plan]
    rows += [(segments,) + size("XMNP") for segments in ncasc_plan]
    y = drawing.group(rows, devices["XMFP"]["kind"], devices["XMFP"]["body"], y,
                      ring=devices["XMFP"]["body"])

    # ---- input pair in its own well ----
    tail = devices["XM1P"]["body"]
    pair_plan = centroid_rows("XM1P", "XM1N", devices, dummy=tail)
    y = drawing.group([(segments,) + size("XM1P") for segments in pair_plan],
                      devices["XM1P"]["kind"], tail, y + GROUP_GAP, well=True)

    # ---- VDD well: tail, fold sources, cascodes ----
    rows = [(segments,) + size("XMT") for segments in single_rows("XMT", devices, 2)]
    rows += [(segments,) + size("XMSP") for segments in centroid_rows("XMSP", "XMSN", devices,
                                                                     dummy=devices["XMSP"]["source"])]
    rows += [(segments,) + size("XMCP") for segments in pair_strips("XMCP", "XMCN", devices, 2)]
    drawing.group(rows, devices["XMT"]["kind"], devices["XMT"]["body"], y + GROUP_GAP, well=True)

    # ---- trunks: pair halves mirrored, innermost first ----
    drawing.trunks(["VDD", "TAIL", "VBN", "VBPT", "SP", "O1P", "FP", "VIP", "VBPC", "VBNC"],
                   ["VSS", "TAIL", "VCMFB", "VBP", "SN", "O1N", "FN", "VIN", "VBPC", "VBNC"])

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    print(f"hailin_fc.py: wrote {OUTPUT}")
    if len(sys.argv) == 3 and sys.argv[1] == "--png":
        picture(OUTPUT, sys.argv[2])


def picture(gds, png):
    """A small picture of the cell in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech",
                              "klayout", "tech", "sky130A.lyp")
    need(os.path.isfile(properties), f"layer properties {properties} not found")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 700, 1100)
    print(f"hailin_fc.py: wrote {png}")


if __name__ == "__main__":
    main()
