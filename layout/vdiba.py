import os
import sys

import klayout.db as db

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path.append(KIT + "/python")
sys.path.append(KIT + "/python/pycell4klayout-api/source/python")
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

NETLIST = "spice/vdiba.sp"
OUTPUT = "build/gds/vdiba.gds"

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "tgo": (44, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
PIN_LAYERS = {"metal4": (50, 2), "metal5": (67, 2)}
TEXT_LAYERS = {"metal4": (50, 25), "metal5": (67, 25)}

# TRACK GEOMETRY
VIA = 0.19
LANDING = 0.29              # via1 landing on Metal1, 0.05 all round
BAR = 0.30                  # Metal2 bars
STUB = 0.20                 # Metal3 stubs and trunks
TRACK = 0.30                # Metal4 tracks, below the wide-metal width
PITCH = 0.60                # bar pitch inside a row
TRACK_PITCH = 0.9           # channel tracks, wider than the rules need to cut coupling
TRUNK = 0.30                # Metal5 trunks
TRUNK_PITCH = 1.5
GAP = 1.0                   # between elements of a row
WELL_GAP = 3.0              # between NWells on different nets
ROW_GAP = 1.2


def grid(value):
    return round(value / 0.005) * 0.005


def read_netlist(path):
    devices = {}
    ports = []
    inside = False
    for line in open(path):
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0] == ".subckt" and words[1] == "vdiba":
            ports = words[2:]
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            devices[words[0]] = {"nets": nets[:-1], "model": nets[-1], "params": params}
    return ports, devices


def microns(text):
    return float(text.rstrip("u"))


class Block:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("vdiba")
        self.target = self.top
        self.cells = {}
        self.ports, self.devices = read_netlist(NETLIST)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, left, bottom, right, top):
        self.target.shapes(self.layer(name)).insert(
            db.DBox(grid(left), grid(bottom), grid(right), grid(top)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit("no PCell %s in SG13_dev" % name)
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y):
        self.target.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(grid(x), grid(y)))))

    def shapes_of(self, cell, name):
        index = self.layer(name)
        return sorted((s.dbbox() for s in cell.shapes(index).each() if s.is_box() or s.is_polygon()),
                      key=lambda b: (b.left, b.bottom))

    def via12(self, x, y):
        self.square("metal1", x, y, LANDING)
        self.square("via1", x, y, VIA)
        self.box("metal2", x - 0.26, y - LANDING / 2, x + 0.26, y + LANDING / 2)  # M2.d area

    def via23(self, x, y):
        self.square("via2", x, y, VIA)
        self.box("metal2", x - 0.145, y - 0.15, x + 0.145, y + 0.15)
        self.box("metal3", x - STUB / 2, y - 0.15, x + STUB / 2, y + 0.15)

    def via34(self, x, y):
        self.square("via3", x, y, VIA)
        self.box("metal3", x - STUB / 2, y - 0.15, x + STUB / 2, y + 0.15)
        self.box("metal4", x - 0.25, y - TRACK / 2, x + 0.25, y + TRACK / 2)  # M4.d area

    def via45(self, x, y):
        self.square("via4", x, y, VIA)
        self.box("metal4", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box("metal5", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    # ELEMENTS
    # Each returns its pins as (net, x, y) points on Metal3, to be dropped to the channel below.

    def fingers(self, units):
        fingers = []
        for unit in units:
            if unit == "|":
                fingers.append(None)
                continue
            name, count = unit
            device = self.devices[name.split(":")[0]]
            drain, gate, source, bulk = device["nets"]
            if ":" in name:
                drain = gate = source = bulk
            params = device["params"]
            fold = int(params.get("ng", "1"))
            width = round(microns(params["w"]) / fold / 0.01) * 0.01
            kind = "pmosHV" if device["model"] == "sg13_hv_pmos" else "nmosHV"
            key = (kind, width, params["l"], bulk)
            fingers += [(key, gate, source, drain)] * count
        chains = []
        index = 0
        while index < len(fingers):
            if fingers[index] is None:
                index += 1
                continue
            key, gate, source, drain = fingers[index]
            best = max((self.chain(fingers, index, left) for left in (source, drain)),
                       key=lambda chain: len(chain["gates"]))
            chains.append(best)
            index += len(best["gates"])
        return chains

    def chain(self, fingers, start, left):
        key = fingers[start][0]
        chain = {"key": key, "nets": [left], "gates": []}
        for finger in fingers[start:]:
            if finger is None or finger[0] != key or chain["nets"][-1] not in finger[2:]:
                break
            _, gate, source, drain = finger
            chain["nets"].append(drain if chain["nets"][-1] == source else source)
            chain["gates"].append(gate)
        return chain

    def mos(self, chain, x0):
        kind, width, length, bulk = chain["key"]
        count = len(chain["gates"])
        cell = self.pcell(kind, {"w": "%gu" % grid(width * count), "l": length, "ng": str(count)})
        dx = x0 - cell.dbbox().left
        self.place(cell, dx, 0)
        strips = [b.center().x + dx for b in self.shapes_of(cell, "metal1")]
        gates = [b.center().x + dx for b in self.shapes_of(cell, "gatpoly")]
        if len(strips) != count + 1 or len(gates) != count:
            raise SystemExit("unexpected %s PCell: %d strips, %d gates" % (kind, len(strips), len(gates)))
        pins = []

        diffusion = list(dict.fromkeys(chain["nets"]))
        for level, net in enumerate(diffusion):
            y = -0.6 - level * PITCH
            xs = [x for x, n in zip(strips, chain["nets"]) if n == net]
            for x in xs:
                self.box("metal1", x - 0.08, y, x + 0.08, 0.1)
                self.via12(x, y)
            self.box("metal2", xs[0] - 0.145, y - BAR / 2, xs[-1] + 0.145, y + BAR / 2)
            self.via23(xs[0], y)
            pins.append((net, xs[0], y))

        half = microns(length) / 2
        for level, net in enumerate(dict.fromkeys(chain["gates"])):
            y = width + 0.9 + level * PITCH
            xs = [x for x, n in zip(gates, chain["gates"]) if n == net]
            for x in xs:
                self.box("gatpoly", x - half, width, x + half, width + 0.48)
                self.square("cont", x, width + 0.33, 0.16)
                self.box("metal1", x - 0.145, width + 0.2, x + 0.145, y)
                self.via12(x, y)
            self.box("metal2", xs[0] - 0.145, y - BAR / 2, xs[-1] + 0.145, y + BAR / 2)
            self.via23(xs[0], y)
            pins.append((net, xs[0], y))
        box = cell.dbbox().moved(dx, 0)
        return pins, box, (bulk if kind == "pmosHV" else None)

    def tap(self, net, x0, height, well):
        if well:
            cell = self.pcell("ntap1", {"w": "1u", "l": "%gu" % height})
        else:
            cell = self.pcell("ptap1", {"w": "0.78u", "l": "%gu" % height})
        margin = 0.62 if well else 0.27  # NW.e1, TGO.a
        dx = x0 + margin
        self.place(cell, dx, 0)
        x = dx + (0.5 if well else 0.39)
        y = min(height / 2, 1.0)
        self.via12(x, y)
        self.via23(x, y)
        box = db.DBox(dx, 0, dx + (1.0 if well else 0.78), height).enlarged(margin, margin)
        return [(net, x, y)], box, (net if well else None)

    def segment(self, model, width, length, x):
        cell = self.pcell(model, {"w": "%gu" % width, "l": "%gu" % length, "b": "0"})
        self.place(cell, x, 0)
        return x + width / 2, length + 0.28

    def resistors(self, strings, x0, width, dummy):
        pitch = width + 1.2
        low = -0.28
        pins = []
        x = x0 + 0.2
        columns = [(None, [strings[0][2][0][:2]])]
        for start, end, parts in strings:
            columns.append(((start, end), [(model, length) for model, length, count in parts for _ in range(count)]))
        columns.append((None, [strings[-1][2][-1][:2]]))

        for nets, segments in columns:
            if nets is None:
                model, length = segments[0]
                center, high = self.segment(model, width, length, x)
                self.box("metal1", center - 0.15, low, center + 0.15, high)
                self.via12(center, low)
                self.via23(center, low)
                pins.append((dummy, center, low))
                x += pitch
                continue

            # Segments of unequal length can only be joined at the bottom, which sets the end to start from
            lengths = [length for _, length in segments]
            joints = [index for index in range(len(lengths) - 1) if lengths[index] != lengths[index + 1]]
            rising = all(index % 2 for index in joints)
            if not rising and any(index % 2 for index in joints):
                raise SystemExit("string %s-%s cannot join its segments at the bottom" % nets)

            start, end = nets
            for index, (model, length) in enumerate(segments):
                center, high = self.segment(model, width, length, x)
                up = (index % 2 == 0) == rising
                if index == 0:
                    y = low if up else high
                    self.via12(center, y)
                    self.via23(center, y)
                    pins.append((start, center, y))
                y = high if up else low
                if index == len(segments) - 1:
                    self.via12(center, y)
                    self.via23(center, y)
                    pins.append((end, center, y))
                else:
                    self.box("metal1", center - 0.2, y - 0.15, center + pitch + 0.2, y + 0.15)
                x += pitch
        top = max(length for _, segments in columns for _, length in segments)
        return pins, db.DBox(x0, -0.61, x - pitch + width + 0.2, top + 0.61), None

    def capacitor(self, name, x0):
        top, bottom = self.devices[name]["nets"]
        params = self.devices[name]["params"]
        side = microns(params["w"])
        cell = self.pcell("cmim", {"w": params["w"], "l": params["l"]})
        dx = x0 - cell.dbbox().left
        lift = 3.0
        self.place(cell, dx, lift)
        xb = dx + 0.5
        self.via45(xb, lift - 0.3)
        self.via34(xb, lift - 0.3)
        xt = dx + side / 2
        self.box("topmetal1", xt - 0.82, lift - 1.6 - 0.82, xt + 0.82, lift + side / 2)
        self.square("topvia1", xt, lift - 1.6, 0.42)
        self.square("metal5", xt, lift - 1.6, 0.62)
        self.via45(xt, lift - 1.6)
        self.via34(xt, lift - 1.6)
        box = cell.dbbox().moved(dx, lift)
        return [(bottom, xb, lift - 0.3), (top, xt, lift - 1.6)], db.DBox(box.left, 0, box.right, box.top), None

    # ROWS
    # A row is drawn from x = 0 in a cell of its own and stacked once its height is known.

    def row(self, name, items):
        self.target = self.layout.create_cell(name)
        elements = []
        for item in items:
            if item[0] == "mos":
                for chain in self.fingers(item[1]):
                    kind, _, _, bulk = chain["key"]
                    elements.append((bulk if kind == "pmosHV" else None, "mos", chain))
            elif item[0] == "ntap":
                elements.append((item[1], "tap", item[1]))
            elif item[0] == "ptap":
                elements.append((None, "tap", "vss"))
            else:
                elements.append((None,) + tuple(item))

        pins, boxes, wells = [], [], []
        x, previous = 0.0, None
        for index, (well, kind, *args) in enumerate(elements):
            if index:
                x += WELL_GAP if well != previous else GAP
            if kind == "mos":
                made = self.mos(args[0], x)
            elif kind == "tap":
                made = self.tap(args[0], x, 2.0, well)
            elif kind == "res":
                made = self.resistors(args[0], x, *args[1:])
            elif kind == "cap":
                made = self.capacitor(args[0], x)
            pins += made[0]
            boxes.append(made[1])
            if well and wells and wells[-1][0] == well and previous == well:
                wells[-1][1] += made[1]
            elif well:
                wells.append([well, made[1]])
            x, previous = made[1].right, well

        for well, box in wells:
            self.box("nwell", box.left, box.bottom, box.right, box.top)
        transistors = [b for (w, k, *a), b in zip(elements, boxes) if k in ("mos", "tap")]
        if transistors:
            box = transistors[0]
            for other in transistors[1:]:
                box += other
            self.box("tgo", box.left, box.bottom, box.right, box.top)
        cell = self.target
        self.target = self.top
        return cell, pins

    # CHANNELS AND TRUNKS
    # Every row has a channel of Metal4 tracks below it, one track for each net that the row
    # uses. Pins drop to their track on Metal3. Nets used in more than one row climb on a Metal5
    # trunk of their own, placed near the middle of the net's pins so that the tracks stay short.
    # Metal5 is free over every row but the capacitors, which are stacked last.

    def stack(self, rows):
        rows_of = {}
        for index, (_, pins) in enumerate(rows):
            for net, _, _ in pins:
                rows_of.setdefault(net, set()).add(index)

        # Nets that go on to rows above take the upper tracks, those from rows below the lower ones
        placed = []
        y = 0.0
        for index, (cell, pins) in enumerate(rows):
            nets = sorted(dict.fromkeys(net for net, _, _ in pins),
                          key=lambda net: (max(rows_of[net]) > index) - (min(rows_of[net]) < index))
            track_y = {net: grid(y + 0.6 + n * TRACK_PITCH) for n, net in enumerate(nets)}
            offset = grid(y + 0.6 + (len(nets) - 1) * TRACK_PITCH + 1.2 - cell.dbbox().bottom)
            placed.append((cell, pins, track_y, offset))
            y = offset + cell.dbbox().top + ROW_GAP

        spans = {}
        for _, _, track_y, _ in placed:
            for net, ty in track_y.items():
                low, high = spans.get(net, (ty, ty))
                spans[net] = (min(low, ty), max(high, ty))
        trunk_x = {}
        for net in sorted(net for net in rows_of if len(rows_of[net]) > 1):
            xs = sorted(x for _, pins in rows for n, x, _ in pins if n == net)
            self.trunk(net, xs[len(xs) // 2], spans[net], trunk_x, spans)

        tracks = {}
        for cell, pins, track_y, offset in placed:
            self.place(cell, 0, offset)
            for net, x, pin_y in pins:
                self.box("metal3", x - STUB / 2, track_y[net] - 0.15, x + STUB / 2, pin_y + offset)
                self.via34(x, track_y[net])
            for net, ty in track_y.items():
                xs = [x for n, x, _ in pins if n == net] + ([trunk_x[net]] if net in trunk_x else [])
                left, right = min(xs) - 0.15, max(max(xs) + 0.15, min(xs) + 1.0)
                self.box("metal4", left, ty - TRACK / 2, right, ty + TRACK / 2)
                tracks.setdefault(net, []).append((left, right, ty))
                if net in trunk_x:
                    self.via45(trunk_x[net], ty)

        for net, x in trunk_x.items():
            low, high = spans[net]
            self.box("metal5", x - TRUNK / 2, low - TRUNK / 2, x + TRUNK / 2, high + TRUNK / 2)

        for net in self.ports:
            if net not in tracks:
                raise SystemExit("port %s is not drawn" % net)
            if net in trunk_x:
                low, high = spans[net]
                x, middle = trunk_x[net], (low + high) / 2
                self.label("metal5", net, x - TRUNK / 2, middle - 0.5, x + TRUNK / 2, middle + 0.5)
            else:
                left, right, middle = tracks[net][0]
                self.label("metal4", net, left, middle - TRACK / 2, right, middle + TRACK / 2)

    def trunk(self, net, wanted, span, trunk_x, spans):
        # Nearest free place to the wanted x, among trunks whose spans overlap
        busy = [trunk_x[other] for other in trunk_x
                if spans[other][0] <= span[1] + 1.0 and span[0] <= spans[other][1] + 1.0]
        for step in range(400):
            x = grid(wanted + (step + 1) // 2 * TRUNK_PITCH * (1 if step % 2 else -1))
            if x > 1.0 and all(abs(x - other) >= TRUNK_PITCH for other in busy):
                trunk_x[net] = x
                return
        raise SystemExit("no room for the trunk of %s" % net)

    def label(self, layer, net, left, bottom, right, top):
        box = db.DBox(grid(left), grid(bottom), grid(right), grid(top))
        self.top.shapes(self.layout.layer(*PIN_LAYERS[layer])).insert(box)
        self.top.shapes(self.layout.layer(*TEXT_LAYERS[layer])).insert(db.DText(net, db.DTrans(box.center() - db.DPoint())))


def mirror(drive, output, parts=6):
    pairs = (drive[1] + output[1]) // 2
    units, chosen = [], 0
    for index in range(pairs):
        take = (index + 1) * (drive[1] // 2) // pairs > chosen
        chosen += take
        units.append((drive[0] if take else output[0], 2))
    units = [(drive[0] + ":dummy", 1)] + units
    if output[1] % 2:
        units.append((output[0], 1))
    units += ["|", (drive[0] + ":dummy", 1)]

    # An NWell tie between parts keeps every finger within 20 um of one (LU.a).
    items = [("ntap", "vdd")]
    size = len(units) // parts + 1
    for start in range(0, len(units), size):
        items += [("mos", units[start:start + size]), ("ntap", "vdd")]
    return items


def main():
    block = Block()
    mirror_a = mirror(("xmda", 54), ("xmoa", 43))
    mirror_b = mirror(("xmdb", 54), ("xmob", 43))
    rows = [
        # The 8 um gates put a tie after every three fingers (LU.b)
        block.row("rm_1", [
            ("ptap",),
            ("mos", [("xmr1a:dummy", 1), ("xmr1a", 1), ("xmr1b", 1)]),
            ("ptap",),
            ("mos", [("xmr1c", 1), ("xmr1d", 1), ("xmr1a:dummy", 1)]),
            ("ptap",)]),
        block.row("rm_2", [
            ("ptap",),
            ("mos", [("xmr2a:dummy", 1), ("xmr2a", 1), ("xmr2b", 1)]),
            ("ptap",),
            ("mos", [("xmr2c", 1), ("xmr2d", 1), ("xmr2a:dummy", 1)]),
            ("ptap",)]),
        # Each mirror is folded into two rows of three parts, which halves the block's width
        block.row("mirror_a_low", mirror_a[:7]),
        block.row("mirror_a_high", mirror_a[6:]),
        block.row("mirror_b_low", mirror_b[:7]),
        block.row("mirror_b_high", mirror_b[6:]),
        block.row("cascodes", [
            ("ntap", "vdd"),
            ("mos", [("xmdca", 2), "|", ("xmoca", 2), "|", ("xmocb", 2), "|", ("xmdcb", 2)]),
            ("ntap", "vdd"),
            ("mos", [("xpb", 2), "|", ("xpbc", 1), "|", ("xmsz", 1), ("xmsr", 1), "|", ("xpbn", 1), ("xmbns", 1)]),
            ("ntap", "vdd")]),
        block.row("pair_high", [
            ("ptap",),
            ("mos", [("xmia:dummy", 1), "|", ("xmib", 1), "|", ("xmia", 1), "|", ("xmia:dummy", 1)]),
            ("ptap",)]),
        block.row("pair_low", [
            ("ptap",),
            ("mos", [("xmia:dummy", 1), "|", ("xmia", 1), "|", ("xmib", 1), "|", ("xmia:dummy", 1)]),
            ("ptap",)]),
        # The rhigh ends are drawn as in the schematic. The rppd segments are sized so that the part
        # between them, contact heads included, has the resistance of the schematic's bent rppd in
        # res_typ (132.0 kOhm), and stays within 0.1% of it at ss_cold and ff_hot.
        block.row("degeneration", [
            ("res", [("sa", "sb", [("rhigh", 9.5, 1), ("rppd", 15.78, 32), ("rhigh", 9.5, 1)])], 1.0, "vss")]),
        block.row("tails", [
            ("ptap",),
            ("mos", [("xmta:dummy", 1), "|", ("xmta", 1), ("xmtb", 2), ("xmta", 1), "|", ("xmta:dummy", 1)]),
            ("ptap",),
            ("mos", [("xmta1:dummy", 1), "|", ("xmta1", 1), ("xmta2", 2), ("xmta1", 1), "|", ("xmta1:dummy", 1)]),
            ("ptap",),
            ("mos", [("xmot", 4), "|", ("xmkf", 2), "|", ("xmbpk", 1)]),
            ("ptap",)]),
        block.row("nmos", [
            ("ptap",),
            ("mos", [("xmaa:dummy", 1), "|", ("xmaa", 1), "|", ("xmab", 2), "|", ("xmaa", 1), "|", ("xmaa:dummy", 1)]),
            ("ptap",),
            ("mos", [("xmo1", 1), ("xmo2", 1)]),
            ("ptap",),
            ("mos", [("xnb", 1), ("xnbp", 1), "|", ("xnbc", 1), "|", ("xnbn", 1)]),
            ("ptap",),
            ("mos", [("xmncd", 1), "|", ("xmnd", 1), ("xmno", 1), "|", ("xmnco", 1)]),
            ("ptap",),
            ("mos", [("xmfn", 1), "|", ("xmbn1", 1), ("xmbn2", 1)]),
            ("ptap",),
            ("mos", [("xmon", 5)]),
            ("ptap",)]),
        block.row("pmos", [
            ("ntap", "vdd"),
            ("mos", [("xmla", 1), ("xmlb", 1), "|", ("xmld", 1), ("xmlo", 1)]),
            ("ntap", "vdd"),
            ("mos", [("xmbp1", 1), "|", ("xmfp", 1), "|", ("xmbp2", 1)]),
            ("ntap", "vdd"),
            ("mos", [("xmop", 10)]),
            ("ntap", "vdd"),
            ("mos", [("xmsf", 4)]),
            ("ntap", "vdd"),
            ("ntap", "fz"), ("mos", [("xmfz", 1)]),
            ("mos", [("xmfr", 1)]), ("ntap", "fr")]),
        # R_F and R_A share one segment, 15 and 7 of them (107.0 and 49.9 kOhm), so their ratio tracks
        block.row("feedback", [("res", [("vx", "ws", [("rppd", 13.77, 15)]), ("s1", "s2", [("rppd", 13.77, 7)])], 0.5, "vss")]),
        # xrz is two segments, so that both of its ends land at the bottom
        block.row("caps", [("cap", "xcf"), ("cap", "xca"), ("res", [("cz", "gp", [("rppd", 2.75, 2)])], 1.0, "vss"),
                           ("cap", "xcc")])]
    block.stack(rows)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    block.layout.write(OUTPUT)
    box = block.top.dbbox()
    print("wrote %s, %.1f x %.1f um" % (OUTPUT, box.width(), box.height()))


if __name__ == "__main__":
    main()
