# Comparator layout, drawn from spice/pleta_comparator.spice with the SG13_dev PCells
#
# From the project root: klayout -zz -r layout/pleta_comparator.py
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

import os
import re
import sys

import pya

NETLIST = "spice/pleta_comparator.spice"
OUTPUT = "build/layout/pleta_comparator.gds"
CELL = "pleta_comparator"

QUAD = ("XMPAIRP", "XMPAIRN")

# Trim rows from the top down: the element on FN, its partner on FP, and the inverter of
# the row (NMOS, PMOS)
TRIM_ROWS = (
    ("XMTRIMN7", "XMTRIMP7", ("XMTINVN7", "XMTINVP7")),
    ("XMTRIMN6", "XMTRIMP6", ("XMTINVN6", "XMTINVP6")),
    ("XMTRIMN5", "XMTRIMP5", ("XMTINVN5", "XMTINVP5")),
    ("XMTRIMN4", "XMTRIMP4", ("XMTINVN4", "XMTINVP4")),
    ("XMTRIMN3", "XMTRIMP3", ("XMTINVN3", "XMTINVP3")),
    ("XMTRIMN2", "XMTRIMP2", ("XMTINVN2", "XMTINVP2")),
    ("XMTRIMN1W", "XMTRIMP1W", ("XMTINVN1", "XMTINVP1")),
    ("XMTRIMN1N", "XMTRIMP1N", ("XMTINVN1C", "XMTINVP1C")),
    ("XMTRIMN0W", "XMTRIMP0W", ("XMTINVN0", "XMTINVP0")),
    ("XMTRIMN0N", "XMTRIMP0N", ("XMTINVN0C", "XMTINVP0C")),
    ("XMTRIMNHW", "XMTRIMPHW", ("XMTINVNH", "XMTINVPH")),
    ("XMTRIMNHN", "XMTRIMPHN", ("XMTINVNHC", "XMTINVPHC")),
)

# Devices that share one diffusion, with the nets of their strips from left to right
CHAINS = {
    "RESET_F": (["XMRSTFP", "XMRSTFN"], ["FP", "VDDA", "FN"]),
    "RESET_LN": (["XMRSTLN", "XMINVNP"], ["LN", "VDDA", "LNB"]),
    "RESET_LP": (["XMINVPP", "XMRSTLP"], ["LPB", "VDDA", "LP"]),
    "NOR_Q_N": (["XMQN1", "XMQN2"], ["VSS", "Q", "VSS"]),
    "NOR_Q_P": (["XMQP1", "XMQP2"], ["VDDA", "QPS", "Q"]),
    "NOR_QB_N": (["XMQBN2", "XMQBN1"], ["VSS", "QB", "VSS"]),
    "NOR_QB_P": (["XMQBP2", "XMQBP1"], ["QB", "QBPS", "VDDA"]),
    "NAND_N": (["XMCKNA", "XMCKNB", "XMCKIN"], ["CLKIB", "CKS", "VSS", "CLKI"]),
    "NAND_P": (["XMCKPA", "XMCKPB"], ["VDDA", "CLKIB", "VDDA"]),
    "CLEAR_N": (["XMCKBN", "XMCLR"], ["CLKCB", "VSS", "DEC"]),
}

# Layers (number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
PSD = (14, 0)
NWELL = (31, 0)
PIN = 2
LABEL = 25

# Dimensions in nm
DUMMY_GAP = 250
TAP_SIZE = "1u"
VIA = 190
CONT_SIZE = 160
POLY_PAD = 300
M1_PAD = 310
STACK_PAD = 380
GATE_DROP = 420
WIDTH = {METAL1: 160, METAL2: 200, METAL3: 200, METAL4: 200, GATPOLY: 130}
WELL_ENCLOSURE = 310
PSD_MARGIN = 180


def fail(message):
    sys.stderr.write(f"pleta_comparator layout: {message}\n")
    sys.exit(1)


def length(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([munp]?)", text.strip().lower())
    if not match:
        fail(f"cannot read the size {text}")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match.group(2)]
    return float(match.group(1)) * scale * 1e9


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".") + "u"


# Netlist

def read_netlist(path):
    if not os.path.exists(path):
        fail(f"{path} is missing")
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == CELL:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside and words[0][0] in "xX":
            params = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            plain = [word for word in words[1:] if "=" not in word]
            model = plain[-1]
            if model == "cparasitic":
                continue
            if model not in ("sg13_lv_nmos", "sg13_lv_pmos") or len(plain) != 5 or not {"w", "l"} <= set(params):
                fail(f"{words[0]} ({model}) is no MOS device that this script can draw")
            if "m" in params and params["m"] != "1":
                fail(f"{words[0]} has m={params['m']}, which the placement does not repeat")
            drain, gate, source, bulk = plain[:4]
            devices[words[0].upper()] = {
                "kind": model[-4:], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                "w": length(params["w"]), "l": length(params["l"]), "ng": int(params.get("ng", "1"))}
        elif inside:
            fail(f"cannot read this line of {CELL}: {line}")
    if ports is None:
        fail(f"no .subckt {CELL} in {path}")
    return ports, devices


# Drawing

class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(CELL)
        if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
            fail("the SG13_dev PCell library is not loaded (is KLAYOUT_PATH set?)")
        self.pcells = {}

    def layer(self, spec):
        return self.layout.layer(spec[0], spec[1])

    def box(self, spec, left, bottom, right, top):
        self.top.shapes(self.layer(spec)).insert(
            pya.Box(int(round(min(left, right))), int(round(min(bottom, top))),
                    int(round(max(left, right))), int(round(max(bottom, top)))))

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, spec, points, width=None):
        """A path of horizontal and vertical segments, each end grown by half the width."""
        half = (width or WIDTH[spec]) / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                fail(f"a wire on {spec} from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
            self.box(spec, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def landing(self, spec, x, y, vertical):
        side = VIA / 2 + (10 if spec == METAL1 else 5)
        end = VIA / 2 + 50
        if vertical:
            self.box(spec, x - side, y - end, x + side, y + end)
        else:
            self.box(spec, x - end, y - side, x + end, y + side)

    def via1(self, x, y, m1_vertical=True, m2_vertical=False):
        self.square(VIA1, x, y, VIA)
        self.landing(METAL1, x, y, m1_vertical)
        self.landing(METAL2, x, y, m2_vertical)

    def via2(self, x, y, m2_vertical=False, m3_vertical=True):
        self.square(VIA2, x, y, VIA)
        self.landing(METAL2, x, y, m2_vertical)
        self.landing(METAL3, x, y, m3_vertical)

    def strip_via(self, x, y):
        """Via on a short strip, with enough Metal1 around it for the area rule."""
        self.via1(x, y)
        self.box(METAL1, x - 165, y - VIA / 2 - 50, x + 165, y + VIA / 2 + 50)

    def via3(self, x, y):
        """Metal3 to Metal4 at one spot, with a Metal3 pad large enough on its own."""
        self.square(VIA3, x, y, VIA)
        self.square(METAL3, x, y, STACK_PAD)
        self.landing(METAL4, x, y, True)

    def bar_stack(self, x, y):
        """Metal1 to Metal3 at one spot, on a flat Metal2 bar that fits between two levels."""
        self.via1(x, y)
        self.via2(x, y)
        self.box(METAL2, x - 360, y - 100, x + 360, y + 100)

    def stack(self, x, y):
        """Metal1 to Metal3 at one spot, with a Metal2 pad large enough on its own."""
        self.via1(x, y)
        self.via2(x, y)
        self.square(METAL2, x, y, STACK_PAD)

    def contact(self, x, y):
        """Poly contact with its Metal1 pad."""
        self.square(GATPOLY, x, y, POLY_PAD)
        self.square(CONT, x, y, CONT_SIZE)
        self.square(METAL1, x, y, M1_PAD)

    def label(self, spec, text, x, y):
        self.top.shapes(self.layer(spec)).insert(pya.Text(text, pya.Trans(int(round(x)), int(round(y)))))

    def pin(self, spec, text, x, y, half_width, half_height):
        self.box((spec[0], PIN), x - half_width, y - half_height, x + half_width, y + half_height)
        self.label((spec[0], PIN), text, x, y)
        self.label((spec[0], LABEL), text, x, y)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                fail(f"the PCell {name} {params} could not be made")
            self.pcells[key] = cell
        return self.pcells[key]


class Part:
    """One PCell, with the nets of its strips and gates in the PCell's own order."""

    def __init__(self, drawing, name, kind, params, strip_nets, gate_nets, dummy=False, tie=False):
        self.name, self.kind, self.dummy, self.tie = name, kind, dummy, tie
        self.drawing = drawing
        self.cell = drawing.pcell(kind, params)
        self.active = pya.Region(self.cell.begin_shapes_rec(drawing.layer(ACTIV))).bbox()
        self.implant = self.cell.bbox_per_layer(drawing.layer(PSD))
        metal = pya.Region(self.cell.begin_shapes_rec(drawing.layer(METAL1))).merged()
        poly = pya.Region(self.cell.begin_shapes_rec(drawing.layer(GATPOLY))).merged()
        strips = sorted((polygon.bbox() for polygon in metal.each()), key=lambda box: box.left)
        gates = sorted((polygon.bbox() for polygon in poly.each()), key=lambda box: box.left)
        if len(strips) != len(strip_nets) or len(gates) != len(gate_nets):
            fail(f"{name}: the PCell has {len(strips)} strips and {len(gates)} gates, "
                 f"not {len(strip_nets)} and {len(gate_nets)}")
        self.strips = list(zip(strips, strip_nets))
        self.gates = list(zip(gates, gate_nets))
        self.width = self.active.width()
        self.height = self.active.height()
        self.orientation = pya.Trans.R0
        self.x, self.y = 0, 0

    def base(self):
        return pya.Trans(self.orientation, 0, 0)

    def trans(self):
        box = self.base() * self.active
        return pya.Trans(self.x - box.left, self.y - box.bottom) * self.base()

    def place(self, x, y, mirrored=False, orientation=None):
        """Puts the lower left corner of the active area at (x, y)."""
        self.orientation = orientation if orientation is not None else (pya.Trans.M90 if mirrored else pya.Trans.R0)
        box = self.base() * self.active
        self.x, self.y = round(x), round(y)
        self.drawing.top.insert(pya.CellInstArray(self.cell.cell_index(), self.trans()))
        self.box = pya.Box(self.x, self.y, self.x + box.width(), self.y + box.height())
        return self

    def placed(self, box):
        return self.trans() * box

    def strip(self, net, index=0):
        """Placed Metal1 strip of a net, the index-th from the left."""
        boxes = sorted((self.placed(box) for box, strip_net in self.strips if strip_net == net), key=lambda b: b.left)
        if len(boxes) <= index:
            fail(f"{self.name} has no strip {index} on {net}")
        return boxes[index]

    def sx(self, net, index=0):
        return self.strip(net, index).center().x

    def gate(self, index):
        """Placed poly of the index-th gate from the left."""
        return sorted((self.placed(box) for box, _ in self.gates), key=lambda b: b.left)[index]

    def gx(self, index):
        return self.gate(index).center().x

    def gate_of(self, net):
        """Placed poly of the only gate on a net."""
        boxes = [self.placed(box) for box, gate_net in self.gates if gate_net == net]
        if len(boxes) != 1:
            fail(f"{self.name} has {len(boxes)} gates on {net}")
        return boxes[0]


def device_part(drawing, name, device):
    ng = device["ng"]
    strips = [device["source"] if index % 2 == 0 else device["drain"] for index in range(ng + 1)]
    params = {"w": um(device["w"]), "l": um(device["l"]), "ng": str(ng)}
    return Part(drawing, name, device["kind"], params, strips, [device["gate"]] * ng)


def chain_part(drawing, name, devices):
    names, strips = CHAINS[name]
    first = devices[names[0]]
    for device_name in names:
        device = devices[device_name]
        for key in ("kind", "w", "l", "bulk"):
            if device[key] != first[key]:
                fail(f"{device_name} and {names[0]} differ in {key}, so they cannot share a diffusion ({name})")
        if device["ng"] != 1:
            fail(f"{device_name} has ng={device['ng']}, which the chain {name} does not draw")
    for index, device_name in enumerate(names):
        device = devices[device_name]
        if {device["source"], device["drain"]} != {strips[index], strips[index + 1]}:
            fail(f"{device_name} does not join {strips[index]} and {strips[index + 1]} ({name})")
    params = {"w": um(first["w"] * len(names)), "l": um(first["l"]), "ng": str(len(names))}
    return Part(drawing, name, first["kind"], params, strips, [devices[device_name]["gate"] for device_name in names])


def quad_parts(drawing, devices):
    first, second = (devices[name] for name in QUAD)
    for key in ("kind", "w", "l", "ng", "source", "bulk"):
        if first[key] != second[key]:
            fail(f"{QUAD[0]} and {QUAD[1]} differ in {key}, so they cannot share a cross-quad")
    finger = round(first["w"] / 4 / 5) * 5
    if abs(4 * finger - first["w"]) > 0.01 * first["w"]:
        fail(f"a quarter of {QUAD[0]} ({first['w'] / 4:.1f} nm) is off the 5 nm grid by more than 1 %")
    if finger < 300 and finger % 10:
        fail(f"a quarter of {QUAD[0]} is under 0.3 um and no multiple of 10 nm")
    tail, bulk = first["source"], first["bulk"]

    # AABB in the lower row and BBAA in the upper one: common centroid, and each row is its
    # own mirror image with the partners swapped, so FN and FP are drawn alike. The end
    # devices are dummies on their own diffusion, gates and both strips on the bulk.
    params = {"w": um(4 * finger), "l": um(first["l"]), "ng": "4"}
    single = {"w": um(finger), "l": um(first["l"]), "ng": "1"}
    rows = {}
    for row, (left, right) in (("QUAD_LOWER", (first, second)), ("QUAD_UPPER", (second, first))):
        main = Part(drawing, row, first["kind"], params,
                    [tail, left["drain"], tail, right["drain"], tail],
                    [left["gate"], left["gate"], right["gate"], right["gate"]])
        ends = [Part(drawing, f"{row}_DUMMY{side}", first["kind"], single, [bulk, bulk], [bulk], dummy=True)
                for side in "LR"]
        rows[row] = [ends[0], main, ends[1]]
    return rows


def tie_part(drawing, kind, net, name):
    tap = "ptap1" if kind == "nmos" else "ntap1"
    return Part(drawing, name, tap, {"w": TAP_SIZE, "l": TAP_SIZE}, [net], [], tie=True)


# Placement and routing
#
# The cell is drawn about the axis x = 0. Partners stand at mirrored places, so the
# right-hand half (FN, LN, LNB, QB) and the left-hand half (FP, LP, LPB, Q) are wired
# alike, and every track that joins the halves is one of a pair. From the bottom up:
# the trim array, the tail device and the input crossings, the cross-quad, the latch
# NMOS, the latch PMOS with the resets and detectors, the loads, and the logic (an NMOS
# and a PMOS row).

LATCH_GATE_X = 1360     # latch gate columns at +-LATCH_GATE_X
PAD_X = 1360            # input pads on the cross-quad bars
INPUT_X = 3900          # input risers
CHANNEL_GAP = 420       # from an active edge to the first level
LOGIC_LEVEL = 600       # pitch of the levels between the logic rows


def draw(drawing, ports, devices):
    d = drawing
    used = set()

    def single(name):
        if name not in devices:
            fail(f"the netlist has no {name}")
        used.add(name)
        return device_part(d, name, devices[name])

    def chain(name):
        for device_name in CHAINS[name][0]:
            if device_name not in devices:
                fail(f"the netlist has no {device_name}")
        used.update(CHAINS[name][0])
        return chain_part(d, name, devices)

    def gate_offset(part, index=0):
        return part.gates[index][0].center().x - part.active.left

    def both(function):
        for side in (1, -1):
            function(side)

    vss = next(iter({device["bulk"] for device in devices.values() if device["kind"] == "nmos"}))
    vdd = next(iter({device["bulk"] for device in devices.values() if device["kind"] == "pmos"}))

    # cross-quad
    quads = quad_parts(d, devices)
    used.update(QUAD)
    lower = quads["QUAD_LOWER"][1]
    upper = quads["QUAD_UPPER"][1]
    quad_height = lower.height
    half = round(lower.width / 2)

    def place_quad(row, y):
        left, main, right = quads[row]
        main.place(-half, y)
        right.place(half + DUMMY_GAP, y)
        left.place(-half - DUMMY_GAP - left.width, y)

    # Both drain crossings run between the rows, each net on its own level. On the
    # side where a net comes down from the upper row to the lower level, it steps out
    # by JOG first, so that it clears the other net rising from the lower row.
    JOG = 420
    fp_level = quad_height + 400
    fn_level = fp_level + 450
    jog_level = fn_level + 420
    upper_y = jog_level + 150
    place_quad("QUAD_LOWER", 0)
    place_quad("QUAD_UPPER", upper_y)
    quad_top = upper_y + quad_height
    xs = sorted(lower.placed(box).center().x for box, _ in lower.strips)
    fn_net, fp_net = devices[QUAD[0]]["drain"], devices[QUAD[1]]["drain"]
    tail_net = devices[QUAD[0]]["source"]
    inp_net, inn_net = devices[QUAD[0]]["gate"], devices[QUAD[1]]["gate"]

    # drains: every drain strip rises or falls to the level of its net, and one that comes
    # down from the upper row steps outward first
    levels = {fn_net: fn_level, fp_net: fp_level}
    ends = {fn_net: [], fp_net: []}
    for row, from_above in ((lower, False), (upper, True)):
        for box, net in row.strips:
            if net not in levels:
                continue
            x = row.placed(box).center().x
            if from_above:
                out = x + (JOG if x > 0 else -JOG)
                d.wire(METAL1, [(x, upper_y + 100), (x, jog_level), (out, jog_level), (out, levels[net])])
                x = out
            else:
                d.wire(METAL1, [(x, quad_height - 100), (x, levels[net])])
            d.via1(x, levels[net])
            ends[net].append(x)
    for net, level in levels.items():
        d.wire(METAL2, [(min(ends[net]), level), (max(ends[net]), level)])

    # tail: the middle strips in Metal1, the outer ones on a Metal2 bar in each row
    d.wire(METAL1, [(xs[2], quad_height - 100), (xs[2], upper_y + 100)])
    for y in (quad_height / 2, upper_y + quad_height / 2):
        d.wire(METAL2, [(xs[0], y), (xs[4], y)])
        for x in (xs[0], xs[2], xs[4]):
            d.via1(x, y)

    # gate bars and their pads, below the lower row and above the upper one
    def bars(main, edge, direction):
        gates = [main.gate(index) for index in range(4)]
        near, far = edge + direction * 150, edge + direction * 500
        for first, second in ((gates[0], gates[1]), (gates[2], gates[3])):
            d.box(GATPOLY, first.left, near, second.right, far)
        pad_y = edge + direction * 350
        for side in (1, -1):
            d.contact(side * PAD_X, pad_y)
        return pad_y

    low_pad_y = bars(lower, 0, -1)
    high_pad_y = bars(upper, quad_top, 1)

    # end devices: both strips on a Metal1 comb, the outer strips joined between the rows.
    # A dummy's gate joins the comb, and a capacitor's gate rises to the level of its net.
    outer_dummy = []
    for row, edge, direction, pad_y in (("QUAD_LOWER", 0, -1, low_pad_y), ("QUAD_UPPER", quad_top, 1, high_pad_y)):
        for end in (quads[row][0], quads[row][2]):
            strips = sorted(end.placed(box).center().x for box, _ in end.strips)
            gate = end.gate(0)
            gate_x = gate.center().x
            d.box(GATPOLY, gate_x - POLY_PAD / 2, edge + direction * 100, gate_x + POLY_PAD / 2, pad_y)
            d.contact(gate_x, pad_y)
            for x in strips:
                d.wire(METAL1, [(x, edge - direction * 100), (x, pad_y)])
            d.wire(METAL1, [(strips[0], pad_y), (strips[1], pad_y)])
            outer_dummy.append(strips[0] if strips[0] < 0 else strips[1])
    outer = max(outer_dummy)
    both(lambda side: d.wire(METAL1, [(side * outer, quad_height - 100), (side * outer, upper_y + 100)]))

    # tail device, turned upright under the axis, with its gate contacted on both sides
    tail = single("XMTAIL")
    tail_top = low_pad_y - 230
    tail.place(-tail.height / 2, tail_top - tail.width, orientation=pya.Trans.R90)
    tail_strip = tail.strip(tail_net)
    source_strip = tail.strip(vss)
    if tail_strip.center().y < source_strip.center().y:
        fail("XMTAIL is turned the wrong way")
    d.wire(METAL1, [(0, tail_strip.center().y), (0, 100)])
    gate = tail.gate(0)
    clock_y = gate.center().y
    d.box(GATPOLY, -600, clock_y - 150, 600, clock_y + 150)
    for side in (1, -1):
        d.contact(side * 450, clock_y)
        d.via1(side * 450, clock_y)
    d.wire(METAL2, [(-450, clock_y), (450, clock_y)])
    d.via2(0, clock_y)

    # inputs cross below the tail device, INP on the upper level
    inp_level = tail.box.bottom - 300
    inn_level = inp_level - 420
    rail_y = inn_level - 500
    for side, net, level in ((-1, inp_net, inp_level), (1, inn_net, inn_level)):
        d.stack(side * PAD_X, low_pad_y)
        d.wire(METAL3, [(side * PAD_X, low_pad_y), (side * PAD_X, level)])
        d.via2(side * PAD_X, level)
        d.wire(METAL2, [(side * PAD_X, level), (-side * INPUT_X, level)])
        d.via2(-side * INPUT_X, level)
        d.wire(METAL3, [(-side * INPUT_X, level), (-side * INPUT_X, high_pad_y)])
        d.via2(-side * INPUT_X, high_pad_y)
        d.wire(METAL2, [(-side * INPUT_X, high_pad_y), (-side * PAD_X, high_pad_y)])
        d.via1(-side * PAD_X, high_pad_y)
        d.pin(METAL3, net, -side * INPUT_X, (level + high_pad_y) / 2, 100, 300)

    # substrate tie and the bottom ground rail
    substrate = tie_part(d, "nmos", vss, "TIE_BOTTOM")
    substrate.place(-substrate.width / 2, rail_y - substrate.height / 2)
    d.wire(METAL1, [(0, source_strip.center().y), (0, rail_y)])
    ground_x = 6450    # ground riser, left of the logic rows
    d.wire(METAL1, [(-ground_x, rail_y), (outer, rail_y)])
    both(lambda side: d.wire(METAL1, [(side * outer, low_pad_y), (side * outer, rail_y)]))

    # latch NMOS, with the drains of the pair straight below
    latch_y = quad_top + 880
    latch_n = single("XMLATN")
    latch_n.place(LATCH_GATE_X - gate_offset(latch_n), latch_y)
    latch_p = single("XMLATP")
    latch_p.place(-latch_n.box.right, latch_y, mirrored=True)
    fn_latch = latch_n.sx(fn_net)
    ln_net = devices["XMLATN"]["drain"]
    lp_net = devices["XMLATP"]["drain"]
    both(lambda side: d.box(METAL1, side * (min(xs[3], fn_latch) - 80), quad_top - 100,
                            side * (max(xs[3], fn_latch) + 80), latch_y + 100))

    # latch PMOS row: resets of FN/FP on the axis, latch PMOS, resets of LN/LP with the
    # inverters, detectors. The row stands well clear of the LN level, because a track
    # within about 1 um of the PMOS row and its well picks up more capacitance than the
    # LP track below it (0.95 fF more on LN at 0.34 um, none at 1.14 um).
    pmos_y = latch_y + 2300
    reset_f = chain("RESET_F")
    reset_f.place(-reset_f.width / 2, pmos_y)
    latch_pn = single("XMLATPN")
    latch_pn.place(LATCH_GATE_X - gate_offset(latch_pn), pmos_y)
    latch_pp = single("XMLATPP")
    latch_pp.place(-latch_pn.box.right, pmos_y, mirrored=True)
    reset_ln = chain("RESET_LN")
    reset_ln.place(latch_pn.box.right + 210, pmos_y)
    reset_lp = chain("RESET_LP")
    reset_lp.place(-reset_ln.box.right, pmos_y)
    detect_n = single("XMDETN")
    detect_n.place(reset_ln.box.right + 210, pmos_y)
    detect_p = single("XMDETP")
    detect_p.place(-detect_n.box.right, pmos_y, mirrored=True)
    lnb_net, lpb_net = devices["XMINVNN"]["drain"], devices["XMINVPN"]["drain"]
    dec_net = devices["XMDETN"]["drain"]
    clki_net = devices["XMTAIL"]["gate"]

    # inverter NMOS under their PMOS, on one poly column
    inverter_x = reset_ln.gx(1)
    inv_n = single("XMINVNN")
    inv_n.place(inverter_x - gate_offset(inv_n), latch_y)
    inv_p = single("XMINVPN")
    inv_p.place(-inv_n.box.right, latch_y, mirrored=True)
    if inv_n.box.left < latch_n.box.right + 210:
        fail("XMINVNN does not fit beside XMLATN")

    # levels in the channel between the latch NMOS and PMOS
    lp_level = latch_y + max(latch_n.height, inv_n.height) + 250
    ln_level = lp_level + 410
    if pmos_y - ln_level < 340:
        fail("the latch channel is too low")

    # gate columns: LP on the right, LN on the left; the LP pad sits on the LP level,
    # the LN pad on the LN level
    def column(top_part, bottom_part, x, width):
        d.box(GATPOLY, x - width / 2, bottom_part.gate(0).top - 50, x + width / 2, top_part.gate(0).bottom + 50)

    column(latch_pn, latch_n, LATCH_GATE_X, POLY_PAD)
    column(latch_pp, latch_p, -LATCH_GATE_X, POLY_PAD)
    d.contact(LATCH_GATE_X, lp_level)
    d.via1(LATCH_GATE_X, lp_level)
    d.contact(-LATCH_GATE_X, ln_level)
    d.via1(-LATCH_GATE_X, ln_level)

    # latch drains, NMOS to PMOS
    drain_x = latch_n.sx(ln_net)
    if abs(drain_x - latch_pn.sx(ln_net)) >= 160:
        fail("the drains of XMLATN and XMLATPN are not stacked")
    both(lambda side: d.box(METAL1, side * (drain_x - 80), latch_y + latch_n.height - 100,
                            side * (drain_x + 80), pmos_y + 300))
    d.bar_stack(drain_x, ln_level)
    d.bar_stack(-drain_x, lp_level)

    # inverter gates: one poly column per side, with its pad beside it on the lower level
    inverter_pad = inverter_x - 325
    for side in (1, -1):
        x = side * inverter_x
        top = (reset_ln if side > 0 else reset_lp).gate(1 if side > 0 else 0).bottom
        d.box(GATPOLY, x - 65, (inv_n if side > 0 else inv_p).gate(0).top - 50, x + 65, top + 50)
        d.box(GATPOLY, min(x, side * inverter_pad) - 65, lp_level - 150, max(x, side * inverter_pad) + 65, lp_level + 150)
        d.contact(side * inverter_pad, lp_level)

    # latch outputs on the lower level in Metal1: drain column, reset strip, inverter pad
    reset_drain = reset_ln.sx(ln_net)
    both(lambda side: d.wire(METAL1, [(side * drain_x, lp_level), (side * inverter_pad, lp_level)]))
    both(lambda side: d.wire(METAL1, [(side * reset_drain, pmos_y + 100), (side * reset_drain, lp_level)]))

    # inverter outputs, NMOS to PMOS
    lnb_x = inv_n.sx(lnb_net)
    lnb_top = reset_ln.sx(lnb_net)
    both(lambda side: d.box(METAL1, side * (min(lnb_x, lnb_top) - 80), latch_y + inv_n.height - 100,
                            side * (max(lnb_x, lnb_top) + 80), pmos_y + 100))

    # FN and FP up from the latch NMOS to the resets
    reset_fn = reset_f.sx(fn_net)
    both(lambda side: d.wire(METAL1, [(side * fn_latch, latch_y + latch_n.height - 100), (side * fn_latch, lp_level),
                                      (side * reset_fn, lp_level), (side * reset_fn, pmos_y + 100)]))

    # detectors: source strip down to the level of its latch output, gate over an outer pad
    detect_source = detect_n.sx(lp_net)
    d.wire(METAL1, [(detect_source, pmos_y + 100), (detect_source, lp_level)])
    d.via1(detect_source, lp_level)
    d.wire(METAL1, [(-detect_source, pmos_y + 100), (-detect_source, ln_level)])
    d.via1(-detect_source, ln_level)
    detect_pad_y = pmos_y + detect_n.height + GATE_DROP
    detect_pad_x = detect_n.box.right + 300
    riser_x = detect_pad_x
    for side, level in ((1, ln_level), (-1, lp_level)):
        gate = (detect_n if side > 0 else detect_p).gate(0)
        d.box(GATPOLY, gate.left, gate.top - 50, gate.right, detect_pad_y)
        d.box(GATPOLY, min(gate.left, side * detect_pad_x), detect_pad_y - 150,
              max(gate.right, side * detect_pad_x), detect_pad_y + 150)
        d.contact(side * detect_pad_x, detect_pad_y)
        d.stack(side * detect_pad_x, detect_pad_y)
        d.wire(METAL3, [(side * riser_x, level), (side * riser_x, detect_pad_y)])

    # The two latch crossings run on their own levels, each in Metal2 on one side of the
    # axis and in Metal3 on the other, so that LN and LP never run side by side in one
    # metal and still are mirror images of each other.
    split = 460
    for side, level in ((1, ln_level), (-1, lp_level)):
        d.wire(METAL2, [(-side * detect_source, level), (side * split, level)])
        d.via2(side * split, level)
        d.wire(METAL3, [(side * split, level), (side * riser_x, level)])

    # supply rail across the PMOS row, with a well tie at both ends to keep it symmetric
    rail = pmos_y + 150
    well_tap = tie_part(d, "pmos", vdd, "TIE_WELL_R")
    well_tap.place(detect_n.box.right + 600, pmos_y)
    tie_part(d, "pmos", vdd, "TIE_WELL_L").place(-well_tap.box.right, pmos_y)
    vdd_x = well_tap.box.center().x
    d.wire(METAL2, [(-vdd_x, rail), (vdd_x, rail)])
    d.via1(-vdd_x, rail)
    for part in (reset_f, latch_pn, latch_pp, reset_ln, reset_lp):
        for box, net in part.strips:
            if net == vdd:
                d.strip_via(part.placed(box).center().x, rail)
    d.stack(vdd_x, rail)

    # clock level above the PMOS row: resets of FN/FP on one bar, resets of LN/LP
    clock_level = pmos_y + reset_f.height + GATE_DROP
    gates = [reset_f.gate(0), reset_f.gate(1)]
    d.box(GATPOLY, gates[0].left, gates[0].top - 50, gates[1].right, clock_level + 150)
    # CLKI runs a little above its pads, away from the supply rail of the row
    clock_track = clock_level + 400
    clock_x = reset_ln.gx(0)
    for x in (-clock_x, 0, clock_x):
        if x:
            gate = (reset_ln if x > 0 else reset_lp).gate(0 if x > 0 else 1)
            d.box(GATPOLY, gate.left, gate.top - 50, gate.right, clock_level)
        d.contact(x, clock_level)
        d.wire(METAL1, [(x, clock_level), (x, clock_track)], VIA + 20)
        d.via1(x, clock_track)
    d.wire(METAL3, [(0, clock_y), (0, clock_track)])
    d.via2(0, clock_track)

    # loads, their drains inward, over the resets of FN and FP
    load_y = clock_level + 980
    load_n = single("XMLOADN")
    load_n.place(105, load_y, mirrored=True)
    load_p = single("XMLOADP")
    load_p.place(-load_n.box.right, load_y)
    load_fn = load_n.sx(fn_net)
    step = clock_level + 820
    both(lambda side: d.wire(METAL1, [(side * reset_fn, pmos_y + reset_f.height - 100), (side * reset_fn, step),
                                      (side * load_fn, step), (side * load_fn, load_y + 100)]))
    # The loads reach the supply outward only, so that no rail runs along the CLKI level.
    load_rail = load_y + 150
    tap_top = well_tap.placed(well_tap.strips[0][0]).top
    for side in (1, -1):
        d.wire(METAL2, [(side * load_n.sx(vdd), load_rail), (side * vdd_x, load_rail)])
        d.wire(METAL1, [(side * vdd_x, tap_top - 100), (side * vdd_x, load_rail)])
        d.via1(side * vdd_x, load_rail)
    for part in (load_n, load_p):
        d.strip_via(part.sx(vdd), load_rail)
    d.via2(vdd_x, load_rail)

    # load gates crossed over, FP on the lower level and FN on the upper one; both pads sit
    # on the upper level, so that the two nets have the same stubs
    cross_low = load_y + load_n.height + GATE_DROP + 40
    cross_high = cross_low + 410
    load_pad_x = 1000
    for side, level, part in ((-1, cross_high, load_p), (1, cross_low, load_n)):
        gate = part.gate(0)
        x = side * load_pad_x
        d.box(GATPOLY, x - 65, gate.top - 50, x + 65, cross_high)
        d.contact(x, cross_high)
        d.wire(METAL1, [(x, level), (x, cross_high)], VIA + 20)
        d.via1(x, level)
        d.wire(METAL1, [(-side * load_fn, load_y + load_n.height - 100), (-side * load_fn, level)])
        d.via1(-side * load_fn, level)
        d.wire(METAL2, [(-side * load_fn, level), (x, level)])

    # One well for the latch PMOS and the loads, under 3 um tall, so that the DRC deck
    # derives no buried layer in it and the buried layer that each well tie draws stands alone.
    pmos_parts = [reset_f, latch_pn, latch_pp, reset_ln, reset_lp, detect_n, detect_p]
    d.box(NWELL, -well_tap.box.right - 240, pmos_y - WELL_ENCLOSURE,
          well_tap.box.right + 240, load_y + load_n.height + WELL_ENCLOSURE)
    for parts in (pmos_parts, [load_n, load_p]):
        implants = [part.placed(part.implant) for part in parts]
        d.box(PSD, min(part.box.left for part in parts) - PSD_MARGIN, min(box.bottom for box in implants),
              max(part.box.right for part in parts) + PSD_MARGIN, max(box.top for box in implants))

    # ground of the inverter NMOS, down to the combs of the upper dummies
    both(lambda side: d.wire(METAL1, [(side * inv_n.sx(vss), latch_y + 100), (side * inv_n.sx(vss), high_pad_y)]))

    core = dict(clock_level=clock_track, cross_low=cross_low, cross_high=cross_high,
                detect_dec=detect_n.sx(dec_net), detect_top=pmos_y + detect_n.height,
                lnb_top=pmos_y + reset_ln.height, lnb_x=lnb_top, vdd_x=vdd_x, rail=rail,
                ground_x=ground_x, rail_y=rail_y, clock_x=clock_x, load_top=load_y + load_n.height)
    draw_logic(d, devices, core, (vss, vdd, dec_net, clki_net, lnb_net, lpb_net), single, chain)
    draw_trim(d, devices, used, dict(fn_level=fn_level, fp_level=fp_level, fn_end=max(ends[fn_net]),
                                     fp_end=min(ends[fp_net]), rail_y=rail_y, rail=rail, vdd_x=vdd_x),
              (vss, vdd, fn_net, fp_net))

    missing = sorted(set(devices) - used)
    if missing:
        fail(f"no place for {' '.join(missing)}")
    for port in ports:
        pins = [text.text_string for index in d.layout.layer_indexes() if d.layout.get_info(index).datatype == LABEL
                for text in d.top.shapes(index).each(pya.Shapes.STexts)]
        if port not in pins:
            fail(f"the port {port} has no label")


def draw_logic(d, devices, core, nets, single, chain):
    vss, vdd, dec_net, clki_net, lnb_net, lpb_net = nets

    def gate_offset(part, index=0):
        return part.gates[index][0].center().x - part.active.left

    def column(bottom, top, x, width=130):
        """Poly joining an NMOS gate below to a PMOS gate above, or reaching a pad level."""
        d.box(GATPOLY, x - width / 2, bottom, x + width / 2, top)

    # NMOS row over the loads, PMOS row above it; gates are joined across the gap between
    # them, where four levels carry DEC, CLKC (a pad, and CLKI on its way to the axis), DECB
    # and CLKIB. DEC and DECB swing against each other, so they are two levels apart.
    # The ground rail keeps 0.72 um from the upper load crossing, which it would otherwise
    # load more than the lower one.
    ground_rail = core["cross_high"] + 720
    nmos_y = ground_rail + 350
    middle = 450

    q_net, qb_net = devices["XMQN1"]["drain"], devices["XMQBN1"]["drain"]
    clkc_net, clkcb_net = devices["XMCKBN"]["gate"], devices["XMCKBN"]["drain"]
    decb_net, clkib_net = devices["XMDECN"]["drain"], devices["XMCKIN"]["gate"]
    nor_q_n = chain("NOR_Q_N")
    nor_qb_n = chain("NOR_QB_N")
    nand_n = chain("NAND_N")
    clear_n = chain("CLEAR_N")
    dec_n = single("XMDECN")
    hold_n = single("XMHOLDN")
    nor_q_n.place(-middle - nor_q_n.width, nmos_y)
    nor_qb_n.place(middle, nmos_y)
    # The NAND chain is turned so that CLKI comes out next to the SR latch, close over the
    # reset gates, and CLKC enters on one pad between the NAND and the CLKCB inverter.
    nand_n.place(nor_qb_n.box.right + 720, nmos_y, mirrored=True)
    clkc_pad = nand_n.box.right + 270
    clear_n.place(clkc_pad + 330, nmos_y)
    dec_n.place(nor_q_n.box.left - 1060, nmos_y)
    hold_n.place(dec_n.box.left - 240 - hold_n.width, nmos_y)
    nmos = [nor_q_n, nor_qb_n, nand_n, clear_n, dec_n, hold_n]
    nmos_top = nmos_y + max(part.height for part in nmos)
    levels = [nmos_top + CHANNEL_GAP + LOGIC_LEVEL * index for index in range(4)]
    dec_level, clkc_level, decb_level, clkib_level = levels
    pmos_y = levels[-1] + CHANNEL_GAP

    nor_q_p = chain("NOR_Q_P").place(nor_q_n.box.left, pmos_y)
    nor_qb_p = chain("NOR_QB_P").place(nor_qb_n.box.left, pmos_y)
    nand_p = chain("NAND_P")
    nand_p.place(nand_n.box.right - nand_p.width, pmos_y, mirrored=True)
    clock_p = single("XMCKIP")
    clki_x = nand_n.sx(devices["XMCKIN"]["drain"])
    offset = next(box.center().x for box, net in clock_p.strips if net == devices["XMCKIP"]["drain"]) - clock_p.active.left
    clock_p.place(clki_x - offset, pmos_y)
    if clock_p.box.right > nand_p.box.left - 210 or clock_p.box.left < nor_qb_n.box.right + 210:
        fail("XMCKIP does not fit between the SR latch and the NAND")
    clear_p = single("XMCKBP")
    clear_p.place(clear_n.box.left, pmos_y, mirrored=True)
    dec_p = single("XMDECP")
    dec_p.place(dec_n.gx(0) - gate_offset(dec_p), pmos_y)
    hold_p = single("XMHOLDP")
    # keeper PMOS flush right with its NMOS: drains stacked, and the gates overlap near DECB
    hold_p.place(hold_n.box.right - hold_p.width, pmos_y)
    pmos = [nor_q_p, nor_qb_p, nand_p, clock_p, clear_p, dec_p, hold_p]
    pmos_top = pmos_y + max(part.height for part in pmos)

    def n_top(part):
        return part.box.top - 100

    def p_bottom(part):
        return part.box.bottom + 100

    # shared gate columns
    for n_part, p_part, nets in ((nor_q_n, nor_q_p, (lpb_net, qb_net)), (nor_qb_n, nor_qb_p, (q_net, lnb_net)),
                                 (nand_n, nand_p, (clkc_net, decb_net))):
        for net in nets:
            bottom, top = n_part.gate_of(net), p_part.gate_of(net)
            if abs(bottom.center().x - top.center().x) > 1:
                fail(f"the gates of {n_part.name} and {p_part.name} on {net} are not aligned")
            column(bottom.top - 50, top.bottom + 50, bottom.center().x)
    column(clear_n.gate(0).top - 50, clear_p.gate(0).bottom + 50, clear_n.gx(0))
    column(dec_n.gate(0).top - 50, dec_p.gate(0).bottom + 50, dec_n.gx(0))
    strap = min(hold_n.gate(0).right, hold_p.gate(0).right) - 270
    column(hold_n.gate(0).top - 50, hold_p.gate(0).bottom + 50, strap, POLY_PAD)

    # the inner strips of the NOR PMOS alone are under the Metal1 area rule
    for part, device in ((nor_q_p, "XMQP1"), (nor_qb_p, "XMQBP1")):
        inner = part.strip(devices[device]["drain"])
        d.box(METAL1, inner.left - 40, inner.bottom - 50, inner.right + 40, inner.top + 50)

    # SR latch: Q and QB from the NMOS drain up to the PMOS drain, crossed on the axis on the
    # second and fourth levels
    q_n, q_p = nor_q_n.sx(q_net), nor_q_p.sx(q_net)
    d.wire(METAL1, [(q_n, n_top(nor_q_n)), (q_n, levels[0]), (q_p, levels[0]), (q_p, p_bottom(nor_q_p))])
    qb_n, qb_p = nor_qb_n.sx(qb_net), nor_qb_p.sx(qb_net)
    d.wire(METAL1, [(qb_n, n_top(nor_qb_n)), (qb_n, levels[0]), (qb_p, levels[0]), (qb_p, p_bottom(nor_qb_p))])
    for x_column, level, net_x in ((nor_qb_n.gx(0), levels[1], q_p), (nor_q_n.gx(1), levels[3], qb_p)):
        d.box(GATPOLY, min(x_column, 0) - 65, level - POLY_PAD / 2, max(x_column, 0) + 65, level + POLY_PAD / 2)
        d.contact(0, level)
        d.wire(METAL1, [(net_x, level), (0, level)])
    for x, net in ((q_p, q_net), (qb_p, qb_net)):
        y = pmos_y + nor_q_p.height / 2
        d.via1(x, y)
        d.box(METAL2, x - 360, y - 100, x + 360, y + 100)
        d.pin(METAL2, net, x, y, 145, 100)

    # LNB and LPB rise in Metal3 to pads on the outer gate columns
    for part, net, level, sign in ((nor_qb_n, lnb_net, core["cross_high"], 1), (nor_q_n, lpb_net, core["cross_low"], -1)):
        x = part.gx(1 if sign > 0 else 0)
        d.wire(METAL1, [(sign * core["lnb_x"], core["lnb_top"] - 100), (sign * core["lnb_x"], level)])
        d.via1(sign * core["lnb_x"], level)
        d.wire(METAL2, [(sign * core["lnb_x"], level), (x, level)])
        d.via2(x, level)
        d.wire(METAL3, [(x, level), (x, clkib_level)])
        d.contact(x, clkib_level)
        d.bar_stack(x, clkib_level)

    # decided-latch inverter: DEC in over a pad left of its column, DECB out
    dec_x = dec_n.gx(0)
    d.box(GATPOLY, dec_x - 255, dec_level - POLY_PAD / 2, dec_x, dec_level + POLY_PAD / 2)
    d.contact(dec_x - 255, dec_level)
    d.via1(dec_x - 255, dec_level)
    decb_n, decb_p = dec_n.sx(decb_net), dec_p.sx(decb_net)
    d.box(METAL1, min(decb_n, decb_p) - 80, n_top(dec_n), max(decb_n, decb_p) + 80, p_bottom(dec_p))
    d.via1(decb_n, decb_level)

    # keeper: DECB on its strap, DEC from both drains
    d.contact(strap, decb_level)
    d.via1(strap, decb_level)
    hold_dn, hold_dp = hold_n.sx(dec_net), hold_p.sx(dec_net)
    d.wire(METAL1, [(hold_dn, n_top(hold_n)), (hold_dn, dec_level), (hold_dp, dec_level), (hold_dp, p_bottom(hold_p))])
    d.via1(hold_dn, dec_level)

    # clock gating: CLKIB from the NAND, CLKI from the inverter straight up
    ib_n, ib_p = nand_n.sx(clkib_net), nand_p.sx(clkib_net)
    d.wire(METAL1, [(ib_n, n_top(nand_n)), (ib_n, clkib_level), (ib_p, clkib_level), (ib_p, p_bottom(nand_p))])
    # the strip of the inner node alone is under the Metal1 area rule
    cks = nand_n.strip(devices["XMCKNB"]["drain"])
    d.box(METAL1, cks.left, cks.bottom - 50, cks.right, cks.top + 50)
    if abs(clki_x - clock_p.sx(clki_net)) > 1:
        fail("the drains of XMCKIN and XMCKIP are not stacked")
    d.wire(METAL1, [(clki_x, n_top(nand_n)), (clki_x, p_bottom(clock_p))])
    d.bar_stack(clki_x, clkc_level)
    d.wire(METAL3, [(clki_x, clkc_level), (clki_x, core["clock_level"])])
    d.via2(clki_x, core["clock_level"])
    d.wire(METAL2, [(-core["clock_x"], core["clock_level"]), (max(core["clock_x"], clki_x), core["clock_level"])])
    # DECB pad on its column, below the CLKIB jog
    decb_x = nand_n.gate_of(decb_net).center().x
    d.contact(decb_x, decb_level)
    d.via1(decb_x, decb_level)
    # CLKIB to the inverter gates, which meet on the top level on a pad left of CLKI
    inverter_gate = nand_n.gate_of(clkib_net)
    pad_x = clki_x - 440
    column(inverter_gate.top - 50, clkib_level, inverter_gate.center().x)
    column(clkib_level, clock_p.gate(0).bottom + 50, clock_p.gx(0))
    d.box(GATPOLY, pad_x, clkib_level - POLY_PAD / 2, inverter_gate.center().x + 65, clkib_level + POLY_PAD / 2)
    d.contact(pad_x, clkib_level)
    clkib_track = clkib_level + 70
    d.via1(pad_x, clkib_track)
    d.via1(ib_p, clkib_track)
    d.wire(METAL2, [(ib_p, clkib_track), (pad_x, clkib_track)])

    # one CLKC pad between the NAND and the CLKCB inverter, with a stub under each output
    for part in (nand_n, clear_n):
        x_column = part.gate_of(clkc_net).center().x
        d.box(GATPOLY, min(x_column - 65, clkc_pad), clkc_level - POLY_PAD / 2, max(x_column + 65, clkc_pad),
              clkc_level + POLY_PAD / 2)
    d.contact(clkc_pad, clkc_level)
    d.via1(clkc_pad, clkc_level)
    d.box(METAL2, clkc_pad - 360, clkc_level - 100, clkc_pad + 360, clkc_level + 100)
    d.pin(METAL2, clkc_net, clkc_pad, clkc_level, 145, 100)

    # CLKCB straight up, and over to the gate of XMCLR on the top level
    cb_x = clear_n.sx(clkcb_net)
    d.wire(METAL1, [(cb_x, n_top(clear_n)), (cb_x, p_bottom(clear_p))])
    clr_x = clear_n.gx(1)
    column(clear_n.gate(1).top - 50, clkib_level, clr_x)
    d.contact(clr_x, clkib_level)
    d.wire(METAL1, [(cb_x, clkib_level), (clr_x, clkib_level)])
    clear_dec = clear_n.sx(dec_net)
    d.wire(METAL1, [(clear_dec, n_top(clear_n)), (clear_dec, dec_level)])
    d.via1(clear_dec, dec_level)

    # DEC from the detectors, in Metal3 past the NMOS row
    for side in (1, -1):
        x = side * (core["detect_dec"] + 100)
        d.wire(METAL1, [(side * core["detect_dec"], core["detect_top"] - 100),
                        (side * core["detect_dec"], core["cross_high"]), (x, core["cross_high"])])
        d.stack(x, core["cross_high"])
        d.wire(METAL3, [(x, core["cross_high"]), (x, dec_level)])
        d.via2(x, dec_level)
    dec_span = [-core["detect_dec"] - 100, core["detect_dec"] + 100, clear_dec, hold_dn, dec_x - 255]
    d.wire(METAL2, [(min(dec_span), dec_level), (max(dec_span), dec_level)])
    decb_span = [decb_n, strap, decb_x]
    d.wire(METAL2, [(min(decb_span), decb_level), (max(decb_span), decb_level)])

    # supplies: ground rail under the NMOS row, supply rail with its well tie over the PMOS row
    for part in nmos:
        for box, net in part.strips:
            if net == vss:
                x = part.placed(box).center().x
                d.wire(METAL1, [(x, part.box.bottom + 100), (x, ground_rail)])
    ground_tap = tie_part(d, "nmos", vss, "TIE_LOGIC")
    left = min(part.box.left for part in nmos)
    right = max(part.box.right for part in nmos)
    ground_tap.place(left - 400 - ground_tap.width, ground_rail - ground_tap.height / 2)
    d.wire(METAL1, [(-core["ground_x"], ground_rail), (right, ground_rail)])
    supply_rail = pmos_top + 860
    for part in pmos:
        for box, net in part.strips:
            if net == vdd:
                x = part.placed(box).center().x
                d.wire(METAL1, [(x, part.box.top - 100), (x, supply_rail)])
    well_tap = tie_part(d, "pmos", vdd, "TIE_LOGIC_WELL")
    well_tap.place(-well_tap.width / 2, supply_rail - well_tap.height / 2)
    p_left = min(part.box.left for part in pmos)
    p_right = max(part.box.right for part in pmos)
    d.wire(METAL1, [(p_left, supply_rail), (max(p_right, core["vdd_x"]), supply_rail)], 400)
    d.box(NWELL, p_left - WELL_ENCLOSURE, pmos_y - WELL_ENCLOSURE, p_right + WELL_ENCLOSURE, well_tap.box.top + 240)
    implants = [part.placed(part.implant) for part in pmos]
    d.box(PSD, p_left - PSD_MARGIN, min(box.bottom for box in implants), p_right + PSD_MARGIN,
          max(box.top for box in implants))

    # ground and supply risers at the sides
    x = -core["ground_x"]
    d.stack(x, core["rail_y"])
    d.stack(x, ground_rail)
    d.wire(METAL3, [(x, core["rail_y"]), (x, ground_rail)])
    d.pin(METAL3, vss, x, (core["rail_y"] + ground_rail) / 2, 100, 300)
    x = core["vdd_x"]
    d.stack(x, supply_rail)
    d.wire(METAL3, [(x, core["rail"]), (x, supply_rail)])
    d.pin(METAL3, vdd, x, (core["rail"] + supply_rail) / 2, 100, 300)
    return supply_rail


# The trim array stands under the comparator. Each row holds one element on FN at the
# right, its partner on FP mirrored at the left, and the inverter of its line on the
# axis. Every element has its inner gate under the Metal4 spine of its net, which
# falls straight from the net's level between the quad rows, so FN and FP carry
# the same short wiring, and in Metal4 less of it to the substrate than in Metal3. The strips of an element join on a Metal1 comb under the
# row, which takes its line from the inverter. Lines are static during a trial, so
# their own wiring is of no concern.

TRIM_PITCH = 1600       # least row pitch
GATE_X = 2700           # inner gate of every element, under its spine
INVERTER_X = 400        # inner edge of the inverter devices
COMB_DROP = 250         # comb under the active area
BAR_RISE = 650          # poly pads over the active area
LINK_X = 1600           # Metal2 jog of a line that comes from the inverter input
ELEMENT_RISE = 300      # element pads over the gate ends, clear of the strips


def draw_trim(d, devices, used, core, nets):
    vss, vdd, fn_net, fp_net = nets

    # the first row keeps room for a well tie under the ground rail
    top_y = core["rail_y"] - 500 - 700 - 900 - 1300
    rows = []
    y = top_y + TRIM_PITCH
    for index, (fn_name, fp_name, inverter) in enumerate(TRIM_ROWS):
        for name in (fn_name, fp_name) + inverter:
            if name not in devices:
                fail(f"the netlist has no {name}")
        right = single_part(d, used, devices, fn_name)
        # a tall element needs more room under the comb of the row above
        y -= max(TRIM_PITCH, right.height + 1350)
        right.place(grid(GATE_X - (right.gates[0][0].center().x - right.active.left)), y)
        left = single_part(d, used, devices, fp_name)
        left.place(grid(-GATE_X - left.width + (left.gates[0][0].center().x - left.active.left)), y, mirrored=True)
        row = dict(y=y, right=right, left=left,
                   fn_line=devices[fn_name]["drain"], fp_line=devices[fp_name]["drain"])
        for name, gate in ((fn_name, fn_net), (fp_name, fp_net)):
            device = devices[name]
            if device["gate"] != gate or device["source"] != device["drain"] or device["bulk"] != vss \
                    or device["kind"] != "nmos":
                fail(f"{name} is no NMOS from {gate} to one trim line")
        n_name, p_name = inverter
        n_device, p_device = devices[n_name], devices[p_name]
        if n_device["gate"] != p_device["gate"] or n_device["drain"] != p_device["drain"] \
                or n_device["source"] != vss or p_device["source"] != vdd:
            fail(f"{n_name} and {p_name} are no inverter")
        n_part = single_part(d, used, devices, n_name)
        n_part.place(-INVERTER_X - n_part.width, y)
        p_part = single_part(d, used, devices, p_name)
        p_part.place(INVERTER_X, y, mirrored=True)
        row["inverter"] = (n_part, p_part, n_device["gate"], n_device["drain"])
        rows.append(row)

    pad_y = BAR_RISE
    bottom_y = rows[-1]["y"]

    for row in rows:
        y = row["y"]
        for part, side in ((row["right"], 1), (row["left"], -1)):
            # gates joined over the row, with the pad on the spine; strips down to the comb
            gates = [part.gate(index) for index in range(len(part.gates))]
            strips = sorted(part.placed(box).center().x for box, _ in part.strips)
            top = max(gate.top for gate in gates)
            row["element_pad"] = top + ELEMENT_RISE
            x = side * GATE_X
            if len(gates) > 1:
                d.box(GATPOLY, min(gate.left for gate in gates), top + ELEMENT_RISE - 65,
                      max(gate.right for gate in gates), top + ELEMENT_RISE + 65)
            for gate in gates:
                d.box(GATPOLY, gate.left, top - 50, gate.right, top + ELEMENT_RISE)
            d.contact(x, top + ELEMENT_RISE)
            d.stack(x, top + ELEMENT_RISE)
            d.via3(x, top + ELEMENT_RISE)
            comb_y = y - COMB_DROP
            for strip_x in strips:
                d.wire(METAL1, [(strip_x, part.box.bottom + 100), (strip_x, comb_y)])
            d.wire(METAL1, [(strips[0], comb_y), (strips[-1], comb_y)])
        row["comb_y"] = y - COMB_DROP
        # inner strips, on a 10 nm grid so that the vias centred on them stay on the 5 nm grid
        right_strips = [row["right"].placed(box).center().x for box, _ in row["right"].strips]
        left_strips = [row["left"].placed(box).center().x for box, _ in row["left"].strips]
        row["inner"] = (grid(min(right_strips), 10), grid(max(left_strips), 10))

    # FN and FP spines in Metal4, from their levels between the quad rows to the last row
    for side, level, end in ((1, core["fn_level"], core["fn_end"]), (-1, core["fp_level"], core["fp_end"])):
        x = side * GATE_X
        d.wire(METAL2, [(end, level), (x, level)])
        d.via2(x, level)
        d.via3(x, level)
        d.wire(METAL4, [(x, level), (x, rows[-1]["element_pad"])])

    # inverters and the links of the lines
    ground_spine = None
    supply_spine = None
    for index, row in enumerate(rows):
        y, comb_y = row["y"], row["comb_y"]
        right_inner, left_inner = row["inner"]
        n_part, p_part, in_net, out_net = row["inverter"]
        n_out, p_out = n_part.sx(out_net), p_part.sx(out_net)
        ground_spine = n_part.sx(vss)
        supply_spine = p_part.sx(vdd)
        # drains joined low, gates joined on a bar over the pair with the input pad on the axis
        d.wire(METAL1, [(n_out, y + 120), (p_out, y + 120)])
        n_gate, p_gate = n_part.gate(0), p_part.gate(0)
        d.box(GATPOLY, n_gate.left, n_gate.top - 50, n_gate.right, y + pad_y)
        d.box(GATPOLY, p_gate.left, p_gate.top - 50, p_gate.right, y + pad_y)
        d.box(GATPOLY, n_gate.left, y + pad_y - 150, p_gate.right, y + pad_y + 150)
        d.contact(0, y + pad_y)
        d.via1(0, y + pad_y)
        d.box(METAL2, -400, y + pad_y - 100, 400, y + pad_y + 100)
        above = rows[index - 1] if index else None
        if above and above["inverter"][2] == in_net:
            # second inverter of a line: its input joins the first on the axis
            d.wire(METAL2, [(0, y + pad_y), (0, above["y"] + pad_y)])
        else:
            d.pin(METAL2, in_net, 0, y + pad_y, 145, 100)
        # each comb takes its line from the input pad, through a jog, or from the drain on its side
        for side, line, inner, drain in ((1, row["fn_line"], right_inner, p_out), (-1, row["fp_line"], left_inner, n_out)):
            if line == in_net:
                d.wire(METAL2, [(0, y + pad_y), (side * LINK_X, y + pad_y), (side * LINK_X, comb_y), (inner, comb_y)])
            elif line == out_net:
                d.wire(METAL1, [(drain, y + 120), (drain, comb_y)], VIA + 20)
                d.via1(drain, comb_y, m2_vertical=False)
                d.wire(METAL2, [(drain, comb_y), (inner, comb_y)])
            else:
                fail(f"row {index} has an element on {line}, which its inverter neither takes nor drives")
            d.via1(inner, comb_y, m2_vertical=False)

    # supply spines through every row, ties under the last one
    ties_y = bottom_y - COMB_DROP - 1600
    ground_tap = tie_part(d, "nmos", vss, "TIE_TRIM")
    ground_tap.place(ground_spine - ground_tap.width / 2, ties_y - ground_tap.height / 2)
    well_tap = tie_part(d, "pmos", vdd, "TIE_TRIM_WELL")
    well_tap.place(supply_spine - well_tap.width / 2, ties_y - well_tap.height / 2)
    d.wire(METAL1, [(ground_spine, ties_y), (ground_spine, core["rail_y"])])
    # a second well tie over the first row, for the latch-up distance
    top_tap = tie_part(d, "pmos", vdd, "TIE_TRIM_WELL_TOP")
    top_tap.place(supply_spine - top_tap.width / 2, top_y + 1500 - top_tap.height / 2)
    d.wire(METAL1, [(supply_spine, ties_y), (supply_spine, top_y + 1500)])
    inverters = [part for row in rows for part in row["inverter"][:2]]
    p_parts = [part for part in inverters if part.kind == "pmos"]
    d.box(NWELL, min(part.box.left for part in p_parts) - WELL_ENCLOSURE, well_tap.box.bottom - 240,
          max(part.box.right for part in p_parts) + WELL_ENCLOSURE, top_tap.box.top + 240)
    implants = [part.placed(part.implant) for part in p_parts]
    d.box(PSD, min(part.box.left for part in p_parts) - PSD_MARGIN, min(box.bottom for box in implants),
          max(part.box.right for part in p_parts) + PSD_MARGIN, max(box.top for box in implants))

    # supply from the riser of the latch row down the right side, in under the ties
    supply_y = ties_y - 900
    x = core["vdd_x"]
    d.wire(METAL3, [(x, core["rail"]), (x, supply_y)])
    d.via2(x, supply_y, m2_vertical=False, m3_vertical=True)
    d.wire(METAL2, [(x, supply_y), (supply_spine, supply_y)])
    d.via1(supply_spine, supply_y)
    d.wire(METAL1, [(supply_spine, ties_y), (supply_spine, supply_y)])


def grid(value, step=5):
    return step * round(value / step)


def single_part(d, used, devices, name):
    used.add(name)
    return device_part(d, name, devices[name])


def finish(drawing):
    drawing.top.flatten(True)

    # The PCells carry texts and pin shapes of their own, which would name nets in extraction.
    ours = {(METAL2[0], PIN), (METAL2[0], LABEL), (METAL3[0], PIN), (METAL3[0], LABEL)}
    for index in drawing.layout.layer_indexes():
        info = drawing.layout.get_info(index)
        shapes = drawing.top.shapes(index)
        if (info.layer, info.datatype) in ours:
            continue
        if info.datatype == PIN:
            shapes.clear()
        else:
            for text in list(shapes.each(pya.Shapes.STexts)):
                shapes.erase(text)

    for spec in (METAL1, METAL2, METAL3, GATPOLY, NWELL, PSD):
        shapes = drawing.top.shapes(drawing.layer(spec))
        merged = pya.Region(shapes).merged()
        shapes.clear()
        shapes.insert(merged)


def main():
    # no stale GDS survives a failed run
    if os.path.exists(OUTPUT):
        os.remove(OUTPUT)
    ports, devices = read_netlist(NETLIST)
    drawing = Drawing()
    draw(drawing, ports, devices)
    finish(drawing)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    box = drawing.top.bbox()
    pair = ", ".join(f"{name} w={um(devices[name]['w'])} l={um(devices[name]['l'])} ng={devices[name]['ng']}"
                     for name in QUAD)
    print(f"{CELL}: {len(devices)} devices ({pair}), {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
          f"written to {OUTPUT}")


main()
