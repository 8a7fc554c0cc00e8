"""Draw tislew_core (input stage, boost, output stage) from the kit's PCells."""
import os
import re
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: F401,E402  registers the library SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits/tislew_core.sp")
TOP = "tislew_core"

# floorplan
# rows from bottom (VSS rail) to top (VDD rail); each row is a list of segments, left to right,
# and a segment that starts with ">" lies against the right (OUT) edge. A segment holds instance
# names, common-centroid groups ("cc", pattern, devices..., "guard"), the DAC array and a column
# of long devices (by name pattern) and the Miller capacitors; "*XIN.nmos" places the devices of
# that block and type that no other entry names.
ROWS = [
    [["XBO.XBRD", "XBO.XBRT", "XBO.XBRO", "XBO.XBRM", "XBO.XBFD", "XBO.XBFT", "XBO.XBFO",
      "XBO.XBFM", "XBO.XBND"],
     ["XIN.XDMS", "XIN.XSA0", "XIN.XSB0", "XIN.XSA1", "XIN.XSB1", "XIN.XSA2", "XIN.XSB2",
      "XIN.XSA3", "XIN.XSB3", "XIN.XSA4", "XIN.XSB4", "XIN.XSHB", "XIN.XSHD", "*XIN.nmos"],
     [("cc", "dABBAd", "XIN.XM1", "XIN.XM2", "guard"), "XIN.XMTN", "XIN.XMTNB"],
     ["XIN.XSWN", "XIN.XSWNF", "XIN.XSFK", ("cc", "ABBA", "XIN.XSWND", "XIN.XSWNM"), "XIN.XSFND",
      ("cc", "ABBA", "XIN.XSFNL", "XIN.XSFNR")],
     [">", "XOU.XQN2", "XOU.XQN3", "XOU.XQP1", "XOU.XQPH", "XOU.XABN", "*XOU.nmos", "XOU.XMON"]],
    [["XBO.XRNF", "XBO.XRNI", "XBO.XRNC", "XBO.XRNS", "XBO.XRNL", "XBO.XRNK", "XBO.XRNA", "*XBO.nmos"],
     ["XIN.XDN1", "XIN.XDN2", "XIN.XDN3", "XIN.XTA1", "XIN.XTB1", "XIN.XTC1", "XIN.XTD1"],
     [("cc", "ABCDDCBA", "XIN.XMNL", "XIN.XMNR", "XIN.XMNLB", "XIN.XMNRB"),
      ("cc", "ACDB", "XIN.XKD", "XIN.XKDB", "XIN.XKC", "XIN.XKCB"),
      ("cc", "ABBA", "XIN.XMCNL", "XIN.XMCNR")],
     [("stack", r"XIN\.XDC\d")],
     [">", "XOU.XRZP", "XOU.XRZN", "*XOU.rppd"]],
    [["XBO.XRNR", "XBO.XFPR", "*XBO.rppd"],
     [("dac", r"XIN\.X(U|DMD)")],
     ["XBO.XBRL", "XBO.XBFL"],
     [("caps", "XIN.XCK", "XIN.XCKB")],
     [">", ("caps", "XOU.XCCP", "XOU.XCCN")]],
    [["XBO.XFPF", "XBO.XFPI", "XBO.XFPC", "XBO.XFPS", "XBO.XFPL", "XBO.XFPK", "XBO.XFPA", "*XBO.pmos"],
     [("cc", "ABCDDCBA", "XIN.XMPL", "XIN.XMPR", "XIN.XMPLF", "XIN.XMPRF"),
      ("cc", "ABBAABBA", "XIN.XMCPL", "XIN.XMCPR"), ("cc", "ABBA", "XIN.XSWTL", "XIN.XSWTR"),
      "*XIN.pmos"],
     [">", "XOU.XABP", "XOU.XQN1", "XOU.XQNH", "XOU.XQP2", "XOU.XQP3", "*XOU.pmos", "XOU.XMOP"]],
    [[("cc", "ABBA", "XBO.XDSD", "XBO.XDSM"), ("cc", "ABBA", "XBO.XBPRD", "XBO.XBNR"),
      ("cc", "ABBA", "XBO.XBPFD", "XBO.XBNF")],
     ["XIN.XDP1", "XIN.XDP2", "XIN.XDP3", "XIN.XTA2", "XIN.XTB2", "XIN.XTC2", "XIN.XTD2"],
     [("cc", "dABBAd", "XIN.XM3", "XIN.XM4", "guard")],
     ["XIN.XMTP", "XIN.XMTPR", "XIN.XMTPF", ("cc", "ABBA", "XIN.XSWPD", "XIN.XSWPM"), "XIN.XSWX",
      "XIN.XLIM", "XIN.XSWP", "XIN.XSWPF", "XIN.XSFPD", ("cc", "ABBA", "XIN.XSFPL", "XIN.XSFPR"),
      ("cc", "ABBA", "XIN.XMPLR", "XIN.XMPRR")]],
]
SEGMENT_GAP = 4.0
MAX_FINGER = 10.0                           # taller devices are folded into more fingers
TALL = {"XBO.XBRL": 32.0, "XBO.XBFL": 32.0}  # fingers as tall as the DAC row
RES_STRIPE = 45.0                           # longer resistors are folded
WIDE = {"VDD": 2.0, "VSS": 2.0, "OUT": 2.0}   # output pair: 1.5 mA peak
POWER = {"XOU.XMOP", "XOU.XMON"}            # devices whose tracks on WIDE nets are wide
RAIL = 3.0
# the detectors' gate nodes D are slewed by ~0.1 uA: IN's 6 fF beside DRN had set the ramp ripple
QUIET = {"XBO.DRN", "XBO.DFP"}
STILL = re.compile(r"VDD|VSS|VB[NP]|VC[NP]|VMID|OPENB?|SRCHB?|T\dB?|XIN\.(d\d|dc\d|df|dh|dref|dn1|ds1|dst|OSB?)$")
# keep the fold's two sides apart: at minimum pitch their M2 tracks coupled 37 fF (FBL to FBR),
# which cost half a degree of margin into 10 pF
APART = [{"XIN.FBL", "XIN.FBR"}, {"XIN.FTL", "XIN.FTR"}]
APART_GAP = 0.6
QUIET_GAP = 1.5                             # track to track
QUIET_SPINE = 2.4                           # spine to spine
SWING = {"IN", "OUT", "FB"}                 # their spines cross no track of a quiet net

# layers
L = {name: (n, d) for name, n, d in [
    ("Activ", 1, 0), ("GatPoly", 5, 0), ("Cont", 6, 0), ("pSD", 14, 0), ("NWell", 31, 0),
    ("TGO", 44, 0), ("M1", 8, 0), ("V1", 19, 0), ("M2", 10, 0), ("V2", 29, 0), ("M3", 30, 0),
    ("M5", 67, 0), ("TM1", 126, 0), ("M2pin", 10, 2), ("M2txt", 10, 25), ("M3pin", 30, 2),
    ("M3txt", 30, 25)]}


def um(value):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    m = re.fullmatch(r"([-+0-9.eE]+)([a-z]?)", value.strip().lower())
    return float(m.group(1)) * scale.get(m.group(2), 1e6)


# schematic

def read_subckts(path, subckts):
    lines = []
    for raw in open(path):
        raw = re.split(r"[$;]", raw)[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    current = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            read_subckts(os.path.join(os.path.dirname(path), words[1].strip("'\"")), subckts)
        elif key == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "lines": []}
        elif key == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return subckts


def flatten(subckts, name, prefix="", nets=None):
    nets = nets or {p: p for p in subckts[name]["ports"]}
    devices = []
    for words in subckts[name]["lines"]:
        nodes = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model = nodes.pop()
        mapped = [nets.get(n, prefix + n) for n in nodes]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], mapped))
            devices += flatten(subckts, model, prefix + words[0] + ".", inner)
        else:
            devices.append({"name": prefix + words[0], "model": model, "nets": mapped,
                            "params": params, "block": prefix.split(".")[0]})
    return devices


def kind(device):
    return {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rppd": "rppd",
            "cap_cmim": "cmim"}[device["model"]]


# drawing helpers

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.pcells = {}
        self.m3_blocks = []

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*L[layer])).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*L[layer])))
        return sorted((b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001)
                      for b in (p.bbox() for p in region.merged().each()))

    def via1(self, x, y, vertical=1):
        for k in range(vertical):
            yy = y + (k - (vertical - 1) / 2) * 0.5
            self.box("V1", x - 0.095, yy - 0.095, x + 0.095, yy + 0.095)
            self.box("M1", x - 0.15, yy - 0.15, x + 0.15, yy + 0.15)
            self.box("M2", x - 0.15, yy - 0.15, x + 0.15, yy + 0.15)

    def via2(self, x, y):
        self.box("V2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box("M2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("M3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*L[layer + "txt"])).insert(db.DText(text, x, y))


# items: each has a width, a vertical extent above and below its row's baseline, a draw(x, y)
# and terminals (net, x from its left, y end, "up" or "down")

class Mos:
    def __init__(self, drawing, device, nets=None, w=None, ng=None):
        self.d = drawing
        self.kind = kind(device)
        self.power = device["name"] in POWER
        p = device["params"]
        self.nets = nets or device["nets"]
        ng = ng or int(p.get("ng", 1))
        total = round(um(w or p["w"]) * 100)
        if device["name"] in TALL:
            ng = 1
        while total / ng > TALL.get(device["name"], MAX_FINGER) * 100 or total % ng:
            ng += 1
        self.cell = drawing.pcell("nmosHV" if self.kind == "nmos" else "pmosHV",
                                  {"w": w or p["w"], "l": p["l"], "ng": ng})
        self.activ = drawing.shapes(self.cell, "Activ")[-1]
        strips = [s for s in drawing.shapes(self.cell, "M1")]
        gates = drawing.shapes(self.cell, "GatPoly")
        self.x0 = self.activ[0]
        self.width = self.activ[2] - self.activ[0]
        self.height = self.activ[3]
        self.below, self.above = 0.9, self.height + 0.1
        drain, gate, source, _ = self.nets
        self.terminals = [((source, drain)[i % 2], (s[0] + s[2]) / 2 - self.x0, self.height - 0.2, "up")
                          for i, s in enumerate(strips)]
        self.gates = gates
        self.terminals.append((gate, (gates[0][0] + gates[0][2]) / 2 - self.x0, -0.52, "down"))
        self.well = self.nets[3] if self.kind == "pmos" else None

    def draw(self, x, y):
        d = self.d
        d.place(self.cell, x - self.x0, y)
        g0 = x - self.x0 + self.gates[0][0]
        g1 = x - self.x0 + self.gates[-1][2]
        d.box("GatPoly", g0, y - 0.75, g1, y - 0.17)
        d.box("M1", g0, y - 0.67, g1, y - 0.37)
        for g in self.gates:
            c = x - self.x0 + (g[0] + g[2]) / 2
            d.box("Cont", c - 0.08, y - 0.6, c + 0.08, y - 0.44)


class Tap:
    def __init__(self, drawing, net, ptype, height=1.0):
        self.d, self.net, self.ptype = drawing, net, ptype
        self.cell = drawing.pcell("ptap1" if ptype else "ntap1", {"w": "1u", "l": "%gu" % height})
        self.width, self.height = 1.0, height
        self.below, self.above = 0.3, height + 0.3
        self.terminals = [(net, 0.5, height / 2, "up")]
        self.kind = "tap"
        self.well = None if ptype else net

    def draw(self, x, y):
        self.d.place(self.cell, x, y)


class Resistor:
    """An rppd; one longer than RES_STRIPE is folded (the PCell's l is one stripe's)."""

    def __init__(self, drawing, device):
        self.d = drawing
        p = device["params"]
        length, width = um(p["l"]), um(p["w"])
        bends = max(0, int(-(-length // RES_STRIPE)) - 1)
        # the kit's model adds 2 weff / 1.85 + ps of length a bend: the stripes give that back
        stripe = (length - bends * (2 * (width + 0.006) / 1.85 + 0.18)) / (bends + 1)
        self.cell = drawing.pcell("rppd", {"w": p["w"], "l": "%gu" % round(stripe, 2), "b": str(bends)})
        box = self.cell.dbbox()
        pads = drawing.shapes(self.cell, "M1")
        self.x0, self.width = box.left, box.width()
        self.below, self.above = -box.bottom + 0.2, box.top + 0.2
        self.height = box.top
        self.terminals = []
        for net, pad in zip(device["nets"][:2], pads):
            up = pad[1] > 0
            self.terminals.append((net, (pad[0] + pad[2]) / 2 - self.x0, (pad[1] + pad[3]) / 2,
                                   "up" if up else "down"))
        self.kind, self.well = "rppd", None

    def draw(self, x, y):
        self.d.place(self.cell, x - self.x0, y)


class Caps:
    """MIM capacitors side by side; both plates leave by tabs below, to M1 stacks."""

    def __init__(self, drawing, devices):
        self.d, self.devices = drawing, devices
        self.cells = [drawing.pcell("cmim", {"w": c["params"]["w"], "l": c["params"]["l"]})
                      for c in devices]
        self.stack_tm1 = drawing.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1"})
        self.stack_m5 = drawing.pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5"})
        self.offsets, x = [], 0.6
        for c in devices:
            self.offsets.append(x)
            x += um(c["params"]["w"]) + 4.0
        self.width = x - 3.4
        self.below = 6.0
        self.above = max(um(c["params"]["l"]) for c in devices) + 1.0
        self.terminals = []
        for c, ox in zip(devices, self.offsets):
            top, bottom = c["nets"]
            self.terminals += [(bottom, ox + 2.0, -5.0, "down"),
                               (top, ox + um(c["params"]["w"]) - 2.0, -5.0, "down")]
        self.kind, self.well = "caps", None
        self.m3 = [r for c, ox in zip(devices, self.offsets)
                   for r in ((ox + 1.4, ox + 2.6), (ox + um(c["params"]["w"]) - 2.6, ox + um(c["params"]["w"]) - 1.4))]

    def draw(self, x, y):
        d = self.d
        for cell, c, ox in zip(self.cells, self.devices, self.offsets):
            w = um(c["params"]["w"])
            x0 = x + ox
            d.place(cell, x0, y)
            d.box("M5", x0 + 1.65, y - 5.0, x0 + 2.35, y)
            d.place(self.stack_m5, x0 + 2.0, y - 5.0)
            d.box("TM1", x0 + w - 2.82, y - 5.8, x0 + w - 1.18, y + 1.0)
            d.place(self.stack_tm1, x0 + w - 2.0, y - 5.0)


class Dac:
    """Units of one size in two columns facing a bus of vertical Metal2 lines, bits spread
    point-symmetric, dummy rows at both ends, an ntap guard ring around."""

    def __init__(self, drawing, devices, well):
        self.d, self.well = drawing, well
        unit_w = min(um(v["params"]["w"]) / int(v["params"].get("ng", 1)) for v in devices)
        self.cell = drawing.pcell("pmosHV", {"w": "%gu" % unit_w, "l": devices[0]["params"]["l"], "ng": 1})
        units = []
        for v in devices:
            for _ in range(round(um(v["params"]["w"]) / unit_w)):
                units.append(v["nets"])
        groups = {}
        for nets in units:
            groups.setdefault((nets[0], nets[1]), []).append(nets)
        # odd groups share the central pairs, the rest spread over the others
        odd = sorted(key for key, g in groups.items() if len(g) % 2)
        rows = sum(len(g) // 2 for g in groups.values()) + (len(odd) + 1) // 2
        pairs = [(r * 2 + c, (rows - 1 - r) * 2 + 1 - c) for r in range(rows) for c in range(2)]
        pairs = [p for p in pairs if p[0] < p[1]]
        slots = [(well, well)] * (2 * rows)
        central = sorted(range(len(pairs)), key=lambda k: abs(pairs[k][0] // 2 - (rows - 1) / 2))
        used = central[:(len(odd) + 1) // 2]
        for k, two in zip(used, [odd[i:i + 2] + [(well, well)] for i in range(0, len(odd), 2)]):
            slots[pairs[k][0]], slots[pairs[k][1]] = two[0], two[1]
        for key in odd:
            groups[key] = groups[key][1:]
        free = [k for k in range(len(pairs)) if k not in used]
        wanted = sorted(((j + 0.5) * len(free) / (len(g) // 2), key)
                        for key, g in groups.items() for j in range(len(g) // 2))
        for (_, key), k in zip(wanted, free):
            slots[pairs[k][0]] = slots[pairs[k][1]] = key
        self.slots = [(well, well)] * 2 + slots + [(well, well)] * 2
        self.tap_row = (rows + 2) // 2
        self.slots[2 * self.tap_row:2 * self.tap_row] = [None, None]
        self.rows = rows + 3
        strips = drawing.shapes(self.cell, "M1")
        self.activ = drawing.shapes(self.cell, "Activ")[-1]
        self.pitch = self.activ[3] + 1.2
        self.unit_len = self.activ[2]
        self.strip_l = (strips[0][0] + strips[0][2]) / 2
        self.strip_r = (strips[-1][0] + strips[-1][2]) / 2
        nets = sorted({n for key in self.slots if key for n in key}, key=lambda n: (n != well, n))
        self.bus = [(c, n) for c in range(2) for n in nets]
        self.bus_x0 = self.unit_len + 1.5
        self.col_b = self.bus_x0 + 0.6 * len(self.bus) + 1.0
        self.ring = 1.6
        self.width = self.col_b + self.unit_len + 2 * self.ring + 0.6
        self.below = self.ring + 2.6
        self.above = self.rows * self.pitch + self.ring
        self.terminals = [(n, self.ring + self.bus_x0 + 0.6 * k + (0.4 if c else 0), -self.below + 0.4, "down")
                          for k, (c, n) in enumerate(self.bus)]
        self.kind = "dac"

    def draw(self, x, y):
        d = self.d
        x0 = x + self.ring
        lines = {cn: x0 + self.bus_x0 + 0.6 * k + (0.4 if cn[0] else 0) for k, cn in enumerate(self.bus)}
        for r in range(self.rows):
            yr = y + r * self.pitch
            for c in range(2):
                if r == self.tap_row:
                    ux = x0 if c == 0 else x0 + self.col_b
                    d.box("Activ", ux + 0.3, yr, ux + self.unit_len - 0.3, yr + 0.5)
                    d.box("M1", ux + 0.05, yr + 0.1, ux + self.unit_len - 0.3, yr + 0.4)
                    for k in range(int((self.unit_len - 1.0) / 1.0)):
                        d.box("Cont", ux + 0.5 + k, yr + 0.17, ux + 0.66 + k, yr + 0.33)
                    continue
                if r * 2 + c >= len(self.slots) or not self.slots[r * 2 + c]:
                    continue
                gate, drain = self.slots[r * 2 + c][1], self.slots[r * 2 + c][0]
                ux = x0 if c == 0 else x0 + self.col_b
                bus = {n: lines[(c, n)] for cc, n in lines if cc == c}
                d.place(self.cell, ux, yr)
                inner = ux + (self.strip_r if c == 0 else self.strip_l)
                gx = ux + (self.unit_len - 1.2 if c == 0 else 1.2)
                d.box("GatPoly", gx - 0.15, yr - 0.72, gx + 0.15, yr - 0.17)
                d.box("Cont", gx - 0.08, yr - 0.6, gx + 0.08, yr - 0.44)
                side = 1 if c == 0 else -1
                d.box("M1", gx - 0.15 * side, yr - 0.67, bus[gate] + 0.15 * side, yr - 0.37)
                mid = yr + self.activ[3] / 2
                d.box("M1", inner - 0.08 * side, mid - 0.15, bus[drain] + 0.15 * side, mid + 0.15)
                d.via1(bus[gate], yr - 0.52)
                d.via1(bus[drain], mid)
        top = y + (self.rows - 1) * self.pitch + self.activ[3]
        for c, sx in ((0, x0 + self.strip_l), (1, x0 + self.col_b + self.strip_r)):
            d.box("M1", sx - 0.15, y - 1.0, sx + 0.15, top + 1.0)
        for (c, n), bx in lines.items():
            d.box("M2", bx - 0.15, y - self.below + 0.25, bx + 0.15, top)
            d.via1(bx, y - self.below + 0.4)
        # ntap guard ring, tied to the well net where its bus line crosses
        rx0, ry0 = x + 0.3, y - self.below + 1.3
        rx1, ry1 = x + self.width - 0.3, y + self.above - 0.3
        ring(d, rx0, ry0, rx1, ry1, ptype=False)
        d.via1(lines[(0, self.well)], ry0 + 0.3)
        d.via1(lines[(1, self.well)], ry0 + 0.3)
        for sx in (x0 + self.strip_l, x0 + self.col_b + self.strip_r):
            d.box("M1", sx - 0.15, ry0 + 0.3, sx + 0.15, y)
            d.box("M1", sx - 0.15, top, sx + 0.15, ry1 - 0.3)
        d.box("NWell", rx0 - 0.6, ry0 - 0.6, rx1 + 0.6, ry1 + 0.6)
        d.box("TGO", x0 - 0.8, y - 1.0, x0 + self.col_b + self.unit_len + 0.8, top + 1.0)


class Stack:
    """Long single-finger devices of one type stacked in a column: sources leave to Metal2 lines
    on the left, drains and gates to lines on the right, all lines down; a tap ring around."""

    def __init__(self, drawing, devices):
        self.d, self.devices = drawing, devices
        self.type = kind(devices[0])
        self.kind = "stack"
        self.well = devices[0]["nets"][3] if self.type == "pmos" else None
        self.tie = devices[0]["nets"][3]
        self.cells = [drawing.pcell("nmosHV" if self.type == "nmos" else "pmosHV",
                                    {"w": v["params"]["w"], "l": v["params"]["l"], "ng": 1}) for v in devices]
        self.activ = [drawing.shapes(c, "Activ")[-1] for c in self.cells]
        self.pitch = max(a[3] for a in self.activ) + 1.2
        self.length = max(a[2] for a in self.activ)
        self.left = sorted({v["nets"][2] for v in devices})
        self.right = sorted({n for v in devices for n in v["nets"][:2]})
        self.ring = 1.6
        self.x_dev = self.ring + 0.6 * len(self.left) + 1.2
        self.x_right = self.x_dev + self.length + 1.5
        self.width = self.x_right + 0.6 * len(self.right) + 0.6 + self.ring
        self.below = self.ring + 2.6
        self.above = len(devices) * self.pitch + self.ring
        self.terminals = [(n, self.ring + 0.6 + 0.6 * k, -self.below + 0.4, "down") for k, n in enumerate(self.left)]
        self.terminals += [(n, self.x_right + 0.6 * k, -self.below + 0.4, "down") for k, n in enumerate(self.right)]
        self.terminals.append((self.tie, self.width - 0.5, -self.below + 1.6, "down"))

    def draw(self, x, y):
        d = self.d
        left = {n: x + self.ring + 0.6 + 0.6 * k for k, n in enumerate(self.left)}
        right = {n: x + self.x_right + 0.6 * k for k, n in enumerate(self.right)}
        top = y + (len(self.devices) - 1) * self.pitch + max(a[3] for a in self.activ)
        for v, cell, activ, k in zip(self.devices, self.cells, self.activ, range(len(self.devices))):
            drain, gate, source, _ = v["nets"]
            ux, yr = x + self.x_dev, y + k * self.pitch
            d.place(cell, ux, yr)
            mid = yr + activ[3] / 2
            strips = d.shapes(cell, "M1")
            sl, sr = ux + (strips[0][0] + strips[0][2]) / 2, ux + (strips[-1][0] + strips[-1][2]) / 2
            d.box("M1", left[source] - 0.15, mid - 0.15, sl + 0.08, mid + 0.15)
            d.box("M1", sr - 0.08, mid - 0.15, right[drain] + 0.15, mid + 0.15)
            gx = ux + activ[2] - 1.2
            d.box("GatPoly", gx - 0.15, yr - 0.72, gx + 0.15, yr - 0.17)
            d.box("Cont", gx - 0.08, yr - 0.6, gx + 0.08, yr - 0.44)
            d.box("M1", gx - 0.15, yr - 0.67, right[gate] + 0.15, yr - 0.37)
            d.via1(left[source], mid)
            d.via1(right[drain], mid)
            d.via1(right[gate], yr - 0.52)
        for bx in list(left.values()) + list(right.values()):
            d.box("M2", bx - 0.15, y - self.below + 0.25, bx + 0.15, top)
            d.via1(bx, y - self.below + 0.4)
        rx0, ry0 = x + 0.3, y - self.below + 1.3
        rx1, ry1 = x + self.width - 0.3, y + self.above - 0.3
        ring(d, rx0, ry0, rx1, ry1, ptype=self.type == "nmos")
        d.box("M1", x + self.width - 0.65, y - self.below + 0.25, x + self.width - 0.35, ry0 + 0.6)
        if self.well:
            d.box("NWell", rx0 - 0.6, ry0 - 0.6, rx1 + 0.6, ry1 + 0.6)
        d.box("TGO", x + self.x_dev - 0.8, y - 1.0, x + self.x_dev + self.length + 0.8, top + 1.0)


def ring(d, x0, y0, x1, y1, ptype, cuts_low=(), cuts_high=()):
    """Tap ring 0.6 um wide; its Metal1 is cut where a stub crosses (x of stubs, each side)."""
    w = 0.6
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                               (x0, y0 + w, x0 + w, y1 - w), (x1 - w, y0 + w, x1, y1 - w)):
        d.box("Activ", bx0, by0, bx1, by1)
        if ptype:
            d.box("pSD", bx0 - 0.1, by0 - 0.1, bx1 + 0.1, by1 + 0.1)
    for cuts, fixed in ((cuts_low, y0 + w / 2), (cuts_high, y1 - w / 2)):
        pieces, start = [], x0
        for c in sorted(cuts):
            pieces.append((start, c - 0.55))
            start = c + 0.55
        pieces.append((start, x1))
        for a, b in pieces:
            if b - a < 0.6:
                continue
            d.box("M1", a + 0.07, fixed - 0.15, b - 0.07, fixed + 0.15)
            n = int((b - a - 0.34) / 0.5) + 1
            for k in range(n):
                cx = a + 0.17 + 0.08 + k * 0.5
                if cx + 0.08 < b - 0.17:
                    d.box("Cont", cx - 0.08, fixed - 0.08, cx + 0.08, fixed + 0.08)
    for xc in (x0 + w / 2, x1 - w / 2):
        d.box("M1", xc - 0.15, y0 + 0.07, xc + 0.15, y1 - 0.07)
        k = y0 + w + 0.3
        while k + 0.16 < y1 - w - 0.3:
            d.box("Cont", xc - 0.08, k, xc + 0.08, k + 0.16)
            k += 0.5


class Group:
    """A common-centroid row: fingers split from each device in the pattern's order, end
    dummies ("d", every terminal on the well or substrate net), optional guard ring."""

    def __init__(self, drawing, pattern, devices, guard):
        self.d = drawing
        first = devices[0]
        self.kind = kind(first)
        self.well = first["nets"][3] if self.kind == "pmos" else None
        dummy_net = first["nets"][3]
        counts = {chr(65 + k): pattern.count(chr(65 + k)) for k in range(len(devices))}
        self.items = []
        for ch in pattern:
            v = first if ch == "d" else devices[ord(ch) - 65]
            ng = int(v["params"].get("ng", 1))
            if ch == "d":
                w, fingers = um(v["params"]["w"]) / max(ng, counts["A"]), 1
            else:
                fingers = max(1, ng // counts[ch])
                w = um(v["params"]["w"]) / counts[ch]
                if abs(w * 100 - round(w * 100)) > 1e-6:
                    raise ValueError("%s does not split into %d fingers" % (v["name"], counts[ch]))
            nets = [dummy_net] * 4 if ch == "d" else v["nets"]
            self.items.append(Mos(drawing, v, nets=nets, w="%gu" % w, ng=fingers))
        if not guard and sum(i.width + 0.8 for i in self.items) > 20.0:
            # a tie at the centre, which keeps the centroid (LU.a, LU.b)
            self.items.insert(len(self.items) // 2, Tap(drawing, self.well or "VSS", self.kind == "nmos",
                                                        tap_height(self.items[0])))
        self.guard = guard
        self.gap = 0.8
        pad = 2.2 if guard else 0.0
        self.pad = pad
        self.width = sum(i.width for i in self.items) + self.gap * (len(self.items) - 1) + 2 * pad
        self.height = max(i.height for i in self.items)
        self.below = max(i.below for i in self.items) + (1.6 if guard else 0)
        self.above = self.height + 0.1 + (1.6 if guard else 0)
        self.terminals, x = [], pad
        for i in self.items:
            self.terminals += [(n, x + tx, ty, s) for n, tx, ty, s in i.terminals]
            x += i.width + self.gap
        if guard:
            self.terminals.append((self.well or "VSS", 0.5, self.above - 0.3, "up"))

    def draw(self, x, y):
        xi = x + self.pad
        for i in self.items:
            i.draw(xi, y)
            xi += i.width + self.gap
        if self.guard:
            low = [x + tx for _, tx, _, side in self.terminals[:-1] if side == "down"]
            high = [x + tx for _, tx, _, side in self.terminals[:-1] if side == "up"]
            ring(self.d, x + 0.2, y - self.below + 0.2, x + self.width - 0.2, y + self.above,
                 ptype=self.kind == "nmos", cuts_low=low, cuts_high=high)


# assembly

def with_taps(items, drawing):
    out, run = [], 0.0
    for k, it in enumerate(items):
        previous = out[-1] if out else None
        if it.kind in ("nmos", "pmos") or getattr(it, "guard", None) is not None:
            ptype = it.kind == "nmos"
            well_changed = previous is None or getattr(previous, "well", None) != it.well \
                or getattr(previous, "kind", None) not in ("nmos", "pmos", "tap")
            if well_changed or run > 9.0:
                out.append(Tap(drawing, "VSS" if ptype else it.well, ptype, tap_height(it)))
                run = 0.0
            run += it.width
        out.append(it)
    if out and out[-1].kind in ("nmos", "pmos"):
        out.append(Tap(drawing, "VSS" if out[-1].kind == "nmos" else out[-1].well, out[-1].kind == "nmos",
                       tap_height(out[-1])))
    return out


def tap_height(item):
    return max(1.0, round(min(item.height, 40.0), 1))


def build(out_path):
    d = Drawing()
    subckts = read_subckts(SCHEMATIC, {})
    devices = flatten(subckts, TOP)
    by_name = {v["name"]: v for v in devices}
    ports = subckts[TOP]["ports"]
    named = set()
    for row in ROWS:
        for seg in row:
            for entry in seg:
                if isinstance(entry, str):
                    named.add(entry)
                elif entry[0] == "cc":
                    named.update(e for e in entry[2:] if e != "guard")
                elif entry[0] in ("dac", "stack"):
                    named.update(v["name"] for v in devices if re.match(entry[1], v["name"]))
                    named.update(entry[2:])
                elif entry[0] == "caps":
                    named.update(entry[1:])

    def make(entry):
        if isinstance(entry, str) and entry.startswith("*"):
            block, k = entry[1:].split(".")
            rest = [v for v in devices if v["block"] == block and kind(v) == k
                    and v["name"] not in named]
            return [it for v in rest for it in make_one(v)]
        if isinstance(entry, str):
            return make_one(by_name[entry]) if entry in by_name else []
        if entry[0] == "cc":
            members = [by_name[e] for e in entry[2:] if e != "guard" and e in by_name]
            if len(members) != len([e for e in entry[2:] if e != "guard"]):
                return [it for v in members for it in make_one(v)]
            try:
                return [Group(d, entry[1], members, "guard" in entry)]
            except ValueError as error:
                print("warning: %s; placed without its pattern" % error, file=sys.stderr)
                return [it for v in members for it in make_one(v)]
        if entry[0] == "dac":
            units = [v for v in devices if re.match(entry[1], v["name"])] + \
                [by_name[e] for e in entry[2:] if e in by_name]
            return [Dac(d, units, units[0]["nets"][3])]
        if entry[0] == "stack":
            members = [v for v in devices if re.match(entry[1], v["name"])]
            return [Stack(d, members)] if members else []
        if entry[0] == "caps":
            caps = [by_name[e] for e in entry[1:] if e in by_name]
            caps += [v for v in devices if kind(v) == "cmim" and v["name"] not in named]
            return [Caps(d, caps)]

    def make_one(v):
        if kind(v) in ("nmos", "pmos"):
            whole = Mos(d, v)
            ng = int(v["params"].get("ng", 1))
            if whole.width > 16.0 and ng % 2 == 0 and v["name"] not in TALL:
                # two halves, so that a substrate or well tie fits between (LU.b, LU.a)
                w = "%gu" % (um(v["params"]["w"]) / 2)
                return [Mos(d, v, w=w, ng=ng // 2), Mos(d, v, w=w, ng=ng // 2)]
            return [whole]
        return [Resistor(d, v) if kind(v) == "rppd" else Caps(d, [v])]

    # a type of device that no entry of its block takes joins the block's first "*" segment
    floorplan = [[list(seg) for seg in row] for row in ROWS]
    tokens = {e for row in floorplan for seg in row for e in seg if isinstance(e, str) and e[:1] == "*"}
    for v in devices:
        token = "*%s.%s" % (v["block"], kind(v))
        if v["name"] not in named and token not in tokens:
            seg = next(seg for row in floorplan for seg in row
                       if any(isinstance(e, str) and e.startswith("*%s." % v["block"]) for e in seg))
            seg.append(token)
            tokens.add(token)

    # x placement
    x_start = 2 * RAIL + 3.0
    rows, right = [], []
    for row in floorplan:
        placed, x = [], x_start
        for seg in row:
            if seg[0] == ">":
                right.append((len(rows), len(placed)))
                seg = seg[1:]
            items = with_taps([it for entry in seg for it in make(entry)], d)
            if not items:
                continue
            for k, it in enumerate(items):
                if k:
                    prev = items[k - 1]
                    x += 1.2
                    if prev.kind != it.kind and "tap" not in (prev.kind, it.kind) or \
                            (prev.well != it.well and prev.well and it.well):
                        x += 3.0
                    elif {prev.kind, it.kind} <= {"nmos", "pmos", "tap"} and (prev.well is None) != (it.well is None):
                        x += 1.6                    # NW.d1, NW.f1: the well 0.62 um off N+ and ties
                placed.append([it, x])
                x += it.width
            if os.environ.get("LAYOUT_DEBUG"):
                print("segment", len(rows), seg[0] if isinstance(seg[0], str) else seg[0][:2], "ends at %.1f" % x)
            x += SEGMENT_GAP
        rows.append(placed)
    width = max(p[-1][1] + p[-1][0].width for p in rows if p) + 2 * RAIL + 3.0
    for r, first in right:
        shift = width - 2 * RAIL - 3.0 - (rows[r][-1][1] + rows[r][-1][0].width)
        for item in rows[r][first:]:
            item[1] += shift
    for placed in rows:
        for it, x in placed:
            d.m3_blocks += [(x + a, x + b) for a, b in getattr(it, "m3", [])]

    # terminals into channels: channel k lies below row k
    n = len(rows)
    channels = [{"low": {}, "mid": {}, "high": {}} for _ in range(n + 1)]
    stubs, wide = [], set()
    for r, placed in enumerate(rows):
        for it, x in placed:
            for net, tx, ty, side in it.terminals:
                ch, grp = (r + 1, "low") if side == "up" else (r, "high")
                channels[ch][grp].setdefault(net, []).append(x + tx)
                power = net in WIDE and getattr(it, "power", False)
                stubs.append((r, net, x + tx, ty, ch, grp, 0.5 if power else 0.3))
                if power:
                    wide.add((ch, net))
    channels[0]["high"].setdefault("VSS", [])
    channels[n]["low"].setdefault("VDD", [])

    # one track for a net reached from both sides of a channel, where no stubs cross
    for ch in channels:
        both = sorted(set(ch["low"]) & set(ch["high"]),
                      key=lambda s: (s not in ("VSS", "VDD"), -len(ch["low"][s]) - len(ch["high"][s]), s))
        for net in both:
            if all(abs(xu - xd) >= 0.6 for other in ch["mid"] for xd in ch["high"].get(other, [])
                   for xu in ch["low"][net]):
                ch["mid"][net] = None
        for net in ch["mid"]:
            ch["mid"][net] = ch["low"][net] + ch["high"][net]
        for net in ch["mid"]:
            del ch["low"][net], ch["high"][net]

    # spines: one vertical Metal3 line for a net on more than one track, or a port
    tracks = {p: [] for p in ports}
    for k, ch in enumerate(channels):
        for grp in ("low", "mid", "high"):
            for net in ch[grp]:
                tracks.setdefault(net, []).append((k, grp))
    spines = {}
    taken = []

    def space(a, b):
        loud = lambda net: net not in QUIET and not STILL.fullmatch(net)
        if (a in QUIET and (b in QUIET or loud(b))) or (b in QUIET and loud(a)):
            return QUIET_SPINE if a != b else 0.6
        return 0.6

    def apart(a, b):
        return space(a, b) > 0.6

    def quiet_span(c):
        xs = [x for q in QUIET for g in ("low", "mid", "high") for x in channels[c][g].get(q, [])]
        return (min(xs) - 1.5, max(xs) + 1.5) if xs else None

    for net in sorted(tracks, key=lambda s: (s not in WIDE, s not in QUIET, s)):
        if net in ("VDD", "VSS"):
            continue
        span = [t[0] for t in tracks[net]] or [n + 1]
        is_port = net in ports
        if len(tracks[net]) < 2 and not is_port:
            continue
        lo, hi = min(span), (n + 1 if is_port else max(span))
        xs = [x for c, g in tracks[net] for x in channels[c][g][net]] or [x_start]
        want = sum(xs) / len(xs)
        w = WIDE.get(net, 0.3)
        best = None
        shun = [sp for sp in (quiet_span(c) for c in range(lo, min(hi, n) + 1)) if sp] if net in SWING else []
        for step in range(4000):
            for cand in (want + 0.6 * step, want - 0.6 * step):
                if cand < x_start - 1.5 or cand > width - x_start + 1.5:
                    continue
                if any(not (hi < a or lo > b) and abs(cand - sx) < (w + sw) / 2 + space(net, other)
                       for sx, sw, a, b, other in taken):
                    continue
                if any(b0 - 0.6 - w / 2 < cand < b1 + 0.6 + w / 2 for b0, b1 in d.m3_blocks):
                    continue
                if any(a0 < cand < a1 for a0, a1 in shun) and step < 400:
                    continue
                best = cand
                break
            if best is not None:
                break
        best = round(best, 2)
        taken.append((best, w, lo, hi, net))
        spines[net] = (best, w, lo, hi)
        for c, g in tracks[net]:
            channels[c][g][net] += [best - w / 2 + 0.15, best + w / 2 - 0.15]

    def clash(a, b):
        if a is None or b is None:
            return 0.0
        return sum(min(p[1], q[1]) - max(p[0], q[0]) + 1.0 for p in a for q in b
                   if apart(p[2], q[2]) and p[0] < q[1] + 1.0 and q[0] < p[1] + 1.0)

    def shielded(group, before):
        # a quiet net's line moves to where static lines or nothing lie beside it
        below = before[-1][1] if before else None
        def cost(order):
            return sum(clash(a, b) for a, b in zip([below] + order, order))
        order = list(group)
        fixed = {i for i, ln in enumerate(order) if ln[0][2] in ("VDD", "VSS")}
        for _ in range(3):
            for ln in [ln for ln in order if any(s[2] in QUIET for s in ln)]:
                best = (cost(order), order)
                for j in range(len(order)):
                    trial = [o for o in order if o is not ln]
                    trial.insert(j, ln)
                    if any(trial[i] is not order[i] for i in fixed):
                        continue
                    c = cost(trial)
                    if c < best[0] - 1e-9:
                        best = (c, trial)
                order = best[1]
        return order

    # track packing, channel by channel
    lines_of = []
    for k, ch in enumerate(channels):
        lines = []
        for grp in ("low", "mid", "high"):
            segs = []
            for net, xs in ch[grp].items():
                if net in ("VDD", "VSS"):
                    segs.append((0.0, width, net))
                else:
                    segs.append((min(xs) - 0.3, max(xs) + 0.3, net))
            group_lines = []
            if grp == "mid":
                segs.sort(key=lambda s: list(ch["mid"]).index(s[2]))
            else:
                segs.sort(key=lambda s: (s[2] not in ("VDD", "VSS"), s[0]))
            for s in segs:
                for line in group_lines:
                    if grp != "mid" and line[-1][1] + 0.8 < s[0] and s[2] not in ("VDD", "VSS") \
                            and line[-1][2] not in ("VDD", "VSS") and not any(
                                (o[2] in QUIET and (k, s[2]) in wide) or (s[2] in QUIET and (k, o[2]) in wide)
                                for o in line):
                        line.append(s)
                        break
                else:
                    group_lines.append([s])
            if k == 0 and grp == "high":
                group_lines.sort(key=lambda ln: ln[0][2] != "VSS")
            if k == n and grp == "low":
                group_lines.sort(key=lambda ln: ln[0][2] == "VDD")
            if grp != "mid":
                group_lines = shielded(group_lines, lines)
            lines += [(grp, ln) for ln in group_lines]
        lines_of.append(lines)

    def line_width(ln, k):
        w = max(WIDE[s[2]] if (k, s[2]) in wide else 0.6 if s[2] in ("VDD", "VSS") else 0.3
                for s in ln)
        if (k == 0 and ln[0][2] == "VSS") or (k == n and ln[0][2] == "VDD"):
            w = RAIL
        return w

    # y placement, bottom up
    y = 0.0
    track_y = {}
    baselines = []
    for k in range(n + 1):
        lines = lines_of[k]
        y += 0.6 if k else 0.0
        prev_w, prev_ln = None, None
        for grp, ln in lines:
            w = line_width(ln, k)
            if prev_w is not None:
                y += 0.6 if max(w, prev_w) > 0.39 else 0.3
                near = [(a[2], b[2]) for a in ln for b in prev_ln if a[0] < b[1] + 1.0 and b[0] < a[1] + 1.0]
                if any(apart(a, b) for a, b in near):
                    y += QUIET_GAP
                elif any({a, b} in APART for a, b in near):
                    y += APART_GAP
            for s in ln:
                track_y[(k, grp, s[2])] = (y + w / 2, s[0], s[1], w)
            y += w
            prev_w, prev_ln = w, ln
        if os.environ.get("LAYOUT_DEBUG"):
            print("channel", k, "top at %.1f, %d lines" % (y, len(lines)))
        if k < n:
            y += 0.6 + max(it.below for it, _ in rows[k])
            baselines.append(y)
            y += max(it.above for it, _ in rows[k])
    height = y

    # draw devices, wells and thick oxide
    for r, placed in enumerate(rows):
        yb = baselines[r]
        for it, x in placed:
            it.draw(x, yb)
        runs = []
        for it, x in placed:
            if it.kind in ("nmos", "pmos", "tap"):
                if runs and runs[-1][-1][1] + runs[-1][-1][0].width + 5.0 > x:
                    runs[-1].append((it, x))
                else:
                    runs.append([(it, x)])
        for run in runs:
            x0, x1 = run[0][1], run[-1][1] + run[-1][0].width
            lo = yb - max(i.below for i, _ in run)
            hi = yb + max(i.above for i, _ in run)
            d.box("TGO", x0 - 0.8, lo - 0.3, x1 + 0.8, hi + 0.6)
        wells = []
        for it, x in placed:
            if it.well and it.kind not in ("dac", "stack"):
                if wells and wells[-1][0] == it.well and wells[-1][2] + 6.0 > x:
                    wells[-1][2] = x + it.width
                    wells[-1][3] = max(wells[-1][3], it.below)
                    wells[-1][4] = max(wells[-1][4], it.above)
                else:
                    wells.append([it.well, x, x + it.width, it.below, it.above])
        for _, x0, x1, below, above in wells:
            d.box("NWell", x0 - 1.0, yb - below - 1.0, x1 + 1.0, yb + above + 1.0)

    # stubs, tracks, spines
    landed = {}
    for r, net, x, ty, k, grp, sw in stubs:
        ty += baselines[r]
        grp = "mid" if net in channels[k]["mid"] else grp
        yt, _, _, w = track_y[(k, grp, net)]
        ext = 0.65 if w >= 1.5 else 0.15
        d.box("M1", x - sw / 2, min(ty, yt - ext), x + sw / 2, max(ty, yt + ext))
        near = [o for o in landed.setdefault((k, grp, net), []) if abs(o - x) < 0.6]
        if near:
            # a stub from the other side landed here: join the two, one via stack
            d.box("M1", min(x, near[0]) - 0.15, yt - ext, max(x, near[0]) + 0.15, yt + ext)
        else:
            d.via1(x, yt, 3 if w >= 1.5 else 1)
            landed[(k, grp, net)].append(x)
    for (k, grp, net), (yt, x0, x1, w) in track_y.items():
        d.box("M2", x0, yt - w / 2, x1, yt + w / 2)
    for net, (sx, w, lo, hi) in spines.items():
        ends = [(track_y[(c, g, net)][0], track_y[(c, g, net)][3]) for c, g in tracks[net]] or [(height - 2.0, 0.3)]
        top = height if net in ports else max(yt + tw / 2 for yt, tw in ends)
        d.box("M3", sx - w / 2, min(yt - tw / 2 for yt, tw in ends), sx + w / 2, top)
        for c, g in tracks[net]:
            yt, _, _, tw = track_y[(c, g, net)]
            via_array(d, sx, yt, w, tw)
        if net in ports:
            d.box("M3pin", sx - w / 2, height - 1.0, sx + w / 2, height)
            d.label("M3", net, sx, height - 0.5)
    for net, x0, x1 in (("VSS", 0.0, RAIL), ("VDD", RAIL + 0.6, 2 * RAIL + 0.6),
                        ("VDD", width - 2 * RAIL - 0.6, width - RAIL - 0.6), ("VSS", width - RAIL, width)):
        d.box("M3", x0, 0.0, x1, height)
        for (k, grp, tnet), (yt, _, _, w) in track_y.items():
            if tnet == net:
                via_array(d, (x0 + x1) / 2, yt, x1 - x0, w)
    for net in ("VSS", "VDD"):
        k, grp = (0, "high") if net == "VSS" else (n, "low")
        yt, x0, x1, w = track_y[(k, grp, net)]
        d.box("M2pin", x0, yt - w / 2, x1, yt + w / 2)
        d.label("M2", net, x0 + 2 * RAIL + 2.0, yt)

    if os.environ.get("LAYOUT_DEBUG"):
        for net, sp in sorted(spines.items()):
            print("spine", net, sp)
        for key, t in sorted(track_y.items()):
            print("track", key, t)
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    d.layout.write(out_path)
    print("%s: %.1f um x %.1f um, %d devices" % (out_path, width, height, len(devices)))


def via_array(d, x, y, wx, wy):
    nx = max(1, int((wx - 0.3) / 0.5) + 1)
    ny = max(1, int((wy - 0.3) / 0.5) + 1)
    for i in range(nx):
        for j in range(ny):
            d.via2(x + (i - (nx - 1) / 2) * 0.5, y + (j - (ny - 1) / 2) * 0.5)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gds/tislew_core.gds"))
