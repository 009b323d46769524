# ----------------------------------------------------------------------------
# ota.py  layout of the ota with its common-mode sense
# ----------------------------------------------------------------------------
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401 (registers the SG13_dev PCells)

# ---- technology -------------------------------------------------------------
GRID = 0.005

LAYERS = {
    "Activ": (1, 0),      "GatPoly": (5, 0),    "Cont": (6, 0),
    "pSD": (14, 0),       "nSD": (7, 0),        "NWell": (31, 0),
    "EXTBlock": (111, 0), "SalBlock": (28, 0),
    "Metal1": (8, 0),     "Via1": (19, 0),      "Metal2": (10, 0),
    "Via2": (29, 0),      "Metal3": (30, 0),    "Via3": (49, 0),
    "Metal4": (50, 0),    "Via4": (66, 0),      "Metal5": (67, 0),
    "TopVia1": (125, 0),  "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

# ---- nets and pitches ---------------------------------------------------------
PORTS = ["INP", "INN", "OUTP", "OUTN", "SENSE", "CMGATE", "VCM", "IBN", "VDD", "VSS"]

# Track order inside a channel, and trunk order in the spine. The two
# first-stage nets stand at opposite ends, so that no track of one runs
# beside a track of the other.
NETS = ["first_p", "VSS", "VDD", "IBN", "bias_p", "load_bias", "tail", "cm_tail",
        "zero_p", "OUTP", "INP", "VCM", "CMGATE", "SENSE", "INN", "OUTN", "zero_n",
        "first_n"]

TRACK_PITCH = 1.2
TRACK_WIDTH = 0.3
STUB_WIDTH  = 0.28
TRUNK_PITCH = 0.9
DEVICE_GAP  = 0.6
RES_PITCH   = 1.0
RES_SEGMENT = 32.5


def snap(value):
    return round(value / GRID) * GRID


class Builder:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ota")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.rows = []

    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def pcell(self, name, x, y, mirror=False, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.DCplxTrans(1.0, 0.0, mirror, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    # ---- rows ---------------------------------------------------------------
    def row(self, y):
        row = {"y": y, "top": y, "terminals": []}
        self.rows.append(row)
        return row

    def terminal(self, row, x, y, net, kind="m1"):
        # A Metal1 terminal gets a Via1 here. Metal5 terminals drop to the
        # track through Via4 and Via3 where their strip meets it.
        if kind == "m1":
            self.rect("Metal1", x - 0.145, y - 0.195, x + 0.145, y + 0.195)
            self.square("Via1", x, y, 0.095)
        row["terminals"].append((snap(x), snap(y), net, kind))

    # ---- devices ------------------------------------------------------------
    def mos(self, row, kind, width, length, x, columns, gate, fingers=1):
        """Place a MOS with its gates joined above the active area. columns
        gives the net of each diffusion column from the left, or None where
        the caller wires the column itself."""
        # The kit's PCell puts the first gate 0.34 um in from the active edge
        # and repeats fingers every l + 0.38 um.
        y = row["y"]
        self.pcell(kind, x, y, w=f"{width * fingers:.3f}u", l=f"{length:.3f}u", ng=fingers)
        pitch = length + 0.38
        left = x + 0.34
        right = x + 0.34 + (fingers - 1) * pitch + length
        self.rect("GatPoly", left, y + width + 0.1, right, y + width + 0.54)
        for finger in range(fingers):
            centre = x + 0.34 + finger * pitch + length / 2
            self.square("Cont", centre, y + width + 0.36, 0.08)
        self.rect("Metal1", left, y + width + 0.2, right, y + width + 0.59)
        self.terminal(row, x + 0.34 + length / 2, y + width + 0.395, gate)
        for column, net in enumerate(columns):
            if net is not None:
                self.terminal(row, x + 0.15 + column * pitch, y + width - 0.25, net)
        row["top"] = max(row["top"], y + width + 0.6)
        return x + 0.68 + fingers * length + (fingers - 1) * 0.38

    def stack(self, row, x, drain, gate, source, upper=(8.0, 4.0), lower=(1.0, 20.0)):
        """Upper and lower NMOS on one gate, joined by a Metal1 strap."""
        y = row["y"]
        middle = self.mos(row, "nmos", upper[0], upper[1], x, [drain, None], gate)
        x_lower = middle + DEVICE_GAP
        end = self.mos(row, "nmos", lower[0], lower[1], x_lower, [None, source], gate)
        self.rect("Metal1", middle - 0.23, y, x_lower + 0.23, y + min(lower[0], 0.4))
        return end

    def tap(self, row, x0, x1, net, well):
        """Tap strip under a row; its Via1 sits at the left end."""
        y = row["y"] - 2.0
        if well:
            self.pcell("ntap1", x0, y, w=f"{x1 - x0:.3f}u", l="1u")
        else:
            self.pcell("ptap1", x0, y, w=f"{x1 - x0:.3f}u", l="1u")
        self.terminal(row, x0 + 0.45, y + 0.5, net)

    def well(self, row, x0, x1, net):
        """NWell over PMOS placed from x0 to x1, with its tap strip and pSD."""
        y = row["y"]
        top = row["top"] - 0.6
        self.tap(row, x0 - 3.0, x1, net, well=True)
        self.rect("NWell", x0 - 3.5, y - 2.5, x1 + 0.5, top + 0.5)
        self.rect("pSD", x0 - 0.18, y - 0.3, x1 + 0.18, top + 0.3)

    # ---- channels and trunks ------------------------------------------------
    # Each terminal rises on a Metal2 stub to its net's Metal3 track in the
    # channel above its row. Nets with tracks in several channels are joined
    # by Metal4 trunks in a spine left of the rows.
    def close(self, row):
        """Give each net of the row a track above it; return the next row's y."""
        nets = sorted({t[2] for t in row["terminals"]}, key=NETS.index)
        base = row["top"] + 0.8
        row["tracks"] = {net: base + 0.4 + k * TRACK_PITCH for k, net in enumerate(nets)}
        return snap(base + 0.8 + len(nets) * TRACK_PITCH + 3.0)

    def channels(self, x_spine):
        trunk_rows = {}
        for row in self.rows:
            for net in row["tracks"]:
                trunk_rows.setdefault(net, []).append(row)

        trunks = [net for net in NETS if len(trunk_rows.get(net, [])) > 1]
        trunk_x = {net: x_spine + k * TRUNK_PITCH for k, net in enumerate(trunks)}

        for row in self.rows:
            for net, y in row["tracks"].items():
                xs = [t[0] for t in row["terminals"] if t[2] == net]
                x0 = min(xs + [trunk_x.get(net, xs[0])]) - 0.3
                self.rect("Metal3", x0, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
                if net in trunk_x:
                    self.square("Via3", trunk_x[net], y, 0.095)
            for x, y, net, kind in row["terminals"]:
                track = row["tracks"][net]
                if kind == "m1":
                    self.rect("Metal2", x - STUB_WIDTH / 2, y - 0.195, x + STUB_WIDTH / 2, track + 0.2)
                    self.square("Via2", x, track, 0.095)
                else:
                    self.rect("Metal5", x - 0.5, y, x + 0.5, track + 0.3)
                    self.square("Via4", x, track, 0.095)
                    self.square("Metal4", x, track, 0.2)
                    self.square("Via3", x, track, 0.095)

        for net, x in trunk_x.items():
            ys = [row["tracks"][net] for row in trunk_rows[net]]
            self.rect("Metal4", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)

        for net in PORTS:
            row = next(r for r in self.rows if net in r["tracks"])
            y = row["tracks"][net]
            x = trunk_x.get(net, min(t[0] for t in row["terminals"] if t[2] == net))
            self.rect("Metal3.pin", x - 0.2, y - TRACK_WIDTH / 2, x + 0.2, y + TRACK_WIDTH / 2)
            self.top.shapes(self.index["Metal3.text"]).insert(db.DText(net, db.DTrans(snap(x), snap(y))))

    # ---- resistors and capacitors -------------------------------------------
    def resistor(self, row, x, segments, first, last):
        """Straight rhigh segments in series. The PCell joins them alternately
        at the top and the bottom, so an even count puts both ends at the
        bottom, which the mirror turns to the top."""
        y = row["y"]
        height = RES_SEGMENT + 0.61
        self.pcell("rhigh", x, y + height, mirror=True, w="0.5u", l=f"{RES_SEGMENT}u", b=0,
                   NumberOfSegments=segments, SegmentConnection="Serial",
                   SegmentSpacing=f"{RES_PITCH}u")
        # Joined implants and blocks, so that narrow gaps between segments
        # leave no notches.
        span = (segments - 1) * RES_PITCH
        for layer in ("pSD", "nSD"):
            self.rect(layer, x - 0.18, y, x + span + 0.68, y + height + 0.61)
        self.rect("EXTBlock", x - 0.2, y, x + span + 0.7, y + height + 0.61)
        self.rect("SalBlock", x - 0.2, y + 0.61, x + span + 0.7, y + 0.61 + RES_SEGMENT)
        pad = y + height + 0.28
        self.terminal(row, x + 0.25, pad, first)
        self.terminal(row, x + span + 0.25, pad, last)
        row["top"] = max(row["top"], y + height + 0.8)
        return x + span + 0.7

    def capacitor(self, row, x, top_plate, bottom_plate):
        """18 x 18 um cap_cmim: Metal5 bottom plate, TopMetal1 top plate."""
        y = row["y"] + 0.6
        self.pcell("cmim", x + 0.6, y, w="18u", l="18u")
        self.terminal(row, x + 2.0, y + 18.6, bottom_plate, kind="m5")
        self.rect("TopMetal1", x + 10.0, y + 17.0, x + 12.0, y + 20.9)
        self.rect("Metal5", x + 10.5, y + 19.6, x + 11.5, y + 20.6)
        self.square("TopVia1", x + 11.0, y + 20.2, 0.21)
        self.terminal(row, x + 11.0, y + 19.6, top_plate, kind="m5")
        return x + 19.2


def build(path):
    b = Builder()
    x0 = 22.0
    y = 3.0

    # ---- NMOS bias stacks, diodes and copies interleaved ---------------------
    for order in (["IBN", "bias_p", "IBN", "bias_p"], ["bias_p", "IBN", "bias_p", "IBN"]):
        row = b.row(y)
        x = x0
        for drain in order:
            x = b.stack(row, x, drain, "IBN", "VSS") + DEVICE_GAP
        b.tap(row, x0 - 3.0, x, "VSS", well=False)
        y = b.close(row)

    # ---- output drivers and loads, p and n interleaved over two rows ---------
    for side, order in (("p", ["first_p", "first_n", "first_p", "first_n", "first_p"]),
                        ("n", ["first_n", "first_p", "first_n", "first_p", "first_n"])):
        row = b.row(y)
        x = b.stack(row, x0, "OUT" + side.upper(), "first_" + side, "VSS",
                    upper=(8.0, 1.0), lower=(2.0, 4.0)) + DEVICE_GAP
        x = b.stack(row, x, "load_bias", "load_bias", "VSS") + DEVICE_GAP
        for drain in order:
            x = b.stack(row, x, drain, "load_bias", "VSS") + DEVICE_GAP
        b.tap(row, x0 - 3.0, x, "VSS", well=False)
        y = b.close(row)

    # ---- PMOS mirror, every unit 2/4 um on bias_p ---------------------------
    row = b.row(y)
    x = x0
    for drain, units in (("OUTP", 9), ("tail", 4), ("bias_p", 2), ("load_bias", 1),
                         ("cm_tail", 2), ("OUTN", 9)):
        columns = [("VDD" if k % 2 == 0 else drain) for k in range(units + 1)]
        x = b.mos(row, "pmos", 2.0, 4.0, x, columns, "bias_p", fingers=units) + DEVICE_GAP
    b.well(row, x0, x - DEVICE_GAP, "VDD")
    y = b.close(row)

    # ---- input pair and common-mode amplifier -------------------------------
    # The pair is common-centroid (A B B A B A A B) between dummies that are
    # tied to the tail, so that LVS drops them.
    row = b.row(y)
    x = x0
    pair = ["tail", "INP", "INN", "INN", "INP", "INN", "INP", "INP", "INN", "tail"]
    for gate in pair:
        drain = {"INP": "first_p", "INN": "first_n", "tail": "tail"}[gate]
        x = b.mos(row, "pmos", 8.0, 2.0, x, ["tail", drain], gate) + DEVICE_GAP
    for drain in ("first_p", "first_n"):
        x = b.mos(row, "pmos", 4.0, 2.0, x, ["tail", drain], "VCM") + DEVICE_GAP
    b.well(row, x0, x - DEVICE_GAP, "tail")
    x_cm = x + 7.0
    x = x_cm
    for gate, drain in (("cm_tail", "cm_tail"), ("CMGATE", "VSS"), ("VCM", "first_p"),
                        ("VCM", "first_n"), ("CMGATE", "VSS"), ("cm_tail", "cm_tail")):
        x = b.mos(row, "pmos", 8.0, 2.0, x, ["cm_tail", drain], gate) + DEVICE_GAP
    b.well(row, x_cm, x - DEVICE_GAP, "cm_tail")
    y = b.close(row)

    # ---- compensation and common-mode sense ---------------------------------
    row = b.row(y)
    x = x0
    x = b.capacitor(row, x, "zero_p", "OUTP") + 2.0
    x = b.resistor(row, x, 2, "first_p", "zero_p") + 2.0
    x = b.resistor(row, x, 38, "OUTP", "SENSE") + 2.0
    x = b.resistor(row, x, 38, "SENSE", "OUTN") + 2.0
    x = b.resistor(row, x, 2, "zero_n", "first_n") + 2.0
    x = b.capacitor(row, x, "zero_n", "OUTN")
    b.close(row)

    b.channels(2.0)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    b.layout.write(path, options)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds")
