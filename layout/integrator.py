# Integrator layout
import sys
from pathlib import Path

import klayout.db as db

# device sizes (um), finger widths and counts as in ip/integrator.spice
INPUT_W, INPUT_L, INPUT_FINGERS = 4.0, 0.5, 4            # xmip, xmin
CMFF_W, CMFF_L, CMFF_FINGERS = 4.0, 0.5, 2               # xmrp, xmrn
TRIODE_W, TRIODE_L = 6.0, 0.5                            # xmtp to xmtn4, two in series, two chains
CMFF_TRIODE_W, CMFF_TRIODE_L = 3.0, 0.5                  # xmrtp, xmrtn, one finger
NCASCODE_W, NCASCODE_L, NCASCODE_FINGERS = 4.0, 0.25, 6  # xmcp, xmcn, xmrc
LOAD_W, LOAD_L, LOAD_FINGERS = 4.0, 0.5, 8               # xmlp, xmln, xmd
PCASCODE_L, PCASCODE_FINGERS = 1.0, 16                   # xmkp, xmkn, xmdk, at the load's finger width
TAIL_W, TAIL_L = 4.0, 1.0                                # cmfb xmtp, xmtn
PAIR_W, PAIR_L, PAIR_FINGERS = 4.0, 0.5, 2               # cmfb xmop, xmrp, xmon, xmrn
MIRROR_W, MIRROR_L = 4.0, 0.5                            # cmfb xmm, xma
UNIT_UM = 4.5                                            # integrating capacitor unit plate
UNITS_PER_SIDE = 4
NEUTRALISE_UM = 2.3                                      # xkp, xkn

# unit orders: P and N are the two halves, A the node a branch
CASCODE_ORDER = "APNNAPPNA"
LOAD_ORDERS = ("PNAANP", "NPAAPN")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met3.label": (70, 5), "met3.pin": (70, 16),
}

# rule-derived dimensions
SD = 0.36            # contacted source or drain between gates
RAIL_SD = 0.7        # a source or drain wired down to the row's tap, wide enough to pass the gate pads
SEGMENT_GAP = 0.5
GROUP_GAP = 1.0
TRACK_PITCH = 0.5
TRUNK_PITCH = 0.8
ROW_GAP = 0.6

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vref", "vtune", "vcn", "vcp", "vbn"]
LABELLED = PORTS + ["a"]

# met3 trunks left to right, the halves mirrored about the centre
TRUNKS = ["outp", "qp", "dp", "inn", "tp",
          "vtune", "vcn", "vref", "vss", "a", "dr", "m", "qa", "vdd", "vbn", "vcp",
          "tn", "inp", "dn", "qn", "outn"]


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layers[layer]).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.cell.shapes(self.layers["met3.label"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))
        self.square("met3.pin", x, y, 0.4)

    def via1(self, x, y):
        self.square("via", x, y, 0.15)
        self.square("met1", x, y, 0.32)
        self.square("met2", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.37)
        self.square("met3", x, y, 0.37)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("met3", x, y, 0.38)
        self.square("met4", x, y, 0.38)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# rows of fingers

def segment(width, *items):
    """A diffusion island: nets and (gate net, length) pairs, alternating, nets at both ends."""
    return {"w": width, "items": list(items)}


def dummy(width, length, rail):
    return segment(width, rail, (rail, length), rail)


def units(order, shapes):
    """Chain unit fingers in the given order; neighbours that end on the same net share that diffusion."""
    chains = []
    for key in order:
        items = shapes[key]
        if chains and chains[-1][-1] == items[0]:
            chains[-1] += items[1:]
        else:
            chains.append(list(items))
    return chains


def spans(row):
    """Place every segment left to right; return the x of each item and the row's width."""
    x, placed = 0.0, []
    for part in row["segments"]:
        if part == "gap":
            x += GROUP_GAP - SEGMENT_GAP
            continue
        items, where = part["items"], []
        for item in items:
            if isinstance(item, tuple):
                where.append((x + item[1] / 2, item))
                x += item[1]
            else:
                width = RAIL_SD if item == row["rail"] else SD
                where.append((x + width / 2, item))
                x += width
        placed.append((part, where))
        x += SEGMENT_GAP
    return placed, x - SEGMENT_GAP


def draw_row(drawing, row, y0, trunk_x, trunk_points):
    """Draw one row from its tap at y0 upward; return the heights of its tap, diffusion and top track."""
    placed, width = spans(row)
    shift = -width / 2
    rail = row["rail"]
    well = "n" if row["kind"] == "p" else "p"

    # tap strip along the row
    tap_y = y0 + 0.205
    left, right = shift - 0.6, shift + width + 0.6
    drawing.box("tap", left, tap_y - 0.205, right, tap_y + 0.205)
    drawing.box("psdm" if well == "p" else "nsdm", left - 0.125, tap_y - 0.33, right + 0.125, tap_y + 0.33)
    count = int((right - left - 0.24 - 0.17) / 0.34) + 1
    start = (left + right) / 2 - (count - 1) * 0.17
    for index in range(count):
        drawing.square("licon", start + index * 0.34, tap_y, 0.17)
    drawing.box("li", start - 0.165, tap_y - 0.085, start + (count - 1) * 0.34 + 0.165, tap_y + 0.085)
    count = int((right - left - 0.4 - 0.17) / 0.36) + 1
    start = (left + right) / 2 - (count - 1) * 0.18
    for index in range(count):
        drawing.square("mcon", start + index * 0.36, tap_y, 0.17)
    drawing.box("met1", start - 0.145, tap_y - 0.145, start + (count - 1) * 0.36 + 0.145, tap_y + 0.145)
    trunk_points.setdefault(rail, []).append(tap_y)
    drawing.via1(trunk_x[rail], tap_y)
    drawing.via2(trunk_x[rail], tap_y)

    # gate tracks, pads and diffusion heights
    gate_nets = row["gate_tracks"]
    gate_y = {net: tap_y + 0.6 + index * TRACK_PITCH for index, net in enumerate(gate_nets)}
    pad_y = tap_y + 0.6 + (len(gate_nets) - 1) * TRACK_PITCH + 0.5
    diff_y = pad_y + 0.375
    tallest = max(part["w"] for part, _ in placed)
    sd_nets = row["sd_tracks"]
    sd_y = {net: diff_y + tallest + 0.5 + index * TRACK_PITCH for index, net in enumerate(sd_nets)}

    sd_terms, gate_terms = {}, {}
    gate_xs = []
    for part, where in placed:
        w = part["w"]
        x1, x2 = where[0][0] + shift, where[-1][0] + shift
        first = where[0][1]
        last = where[-1][1]
        low = x1 - (RAIL_SD if first == rail else SD) / 2
        high = x2 + (RAIL_SD if last == rail else SD) / 2
        drawing.box("diff", low, diff_y, high, diff_y + w)
        for x, item in where:
            x += shift
            if isinstance(item, tuple):
                net, length = item
                gate_xs.append(x)
                pad = max(length, 0.27)
                drawing.box("poly", x - length / 2, pad_y, x + length / 2, diff_y + w + 0.13)
                drawing.box("poly", x - pad / 2, pad_y - 0.175, x + pad / 2, pad_y + 0.175)
                drawing.square("licon", x, pad_y, 0.17)
                drawing.box("li", x - 0.085, pad_y - 0.175, x + 0.085, pad_y + 0.175)
                drawing.square("mcon", x, pad_y, 0.17)
                drawing.square("met1", x, pad_y, 0.32)
                if net == rail:
                    drawing.box("met1", x - 0.13, tap_y, x + 0.13, pad_y)
                else:
                    gate_terms.setdefault(net, []).append(x)
                    drawing.box("met1", x - 0.13, gate_y[net], x + 0.13, pad_y)
                    drawing.via1(x, gate_y[net])
            elif item in row.get("internal", ()):
                continue
            else:
                net = item
                count = int((w - 0.12 - 0.17) / 0.34) + 1
                span = 0.17 + (count - 1) * 0.34
                bottom = diff_y + (w - span) / 2
                for index in range(count):
                    drawing.box("licon", x - 0.085, bottom + index * 0.34, x + 0.085, bottom + index * 0.34 + 0.17)
                drawing.box("li", x - 0.085, bottom - 0.08, x + 0.085, bottom + span + 0.08)
                cuts = int((span - 0.17) / 0.36) + 1
                first_cut = bottom + (span - 0.17 - (cuts - 1) * 0.36) / 2
                for index in range(cuts):
                    drawing.box("mcon", x - 0.085, first_cut + index * 0.36, x + 0.085, first_cut + index * 0.36 + 0.17)
                cut_top = first_cut + (cuts - 1) * 0.36 + 0.17
                if net == rail:
                    drawing.box("met1", x - 0.13, tap_y, x + 0.13, cut_top + 0.06)
                else:
                    sd_terms.setdefault(net, []).append(x)
                    drawing.box("met1", x - 0.13, first_cut - 0.06, x + 0.13, sd_y[net])
                    drawing.via1(x, sd_y[net])

    # tracks out to the trunks
    for terms, heights in ((sd_terms, sd_y), (gate_terms, gate_y)):
        for net, xs in terms.items():
            reach = xs + ([trunk_x[net]] if net in trunk_x else [])
            drawing.box("met2", min(reach) - 0.2, heights[net] - 0.16, max(reach) + 0.2, heights[net] + 0.16)
            if net in trunk_x:
                drawing.via2(trunk_x[net], heights[net])
                trunk_points.setdefault(net, []).append(heights[net])
    unused = (set(sd_nets) - set(sd_terms)) | (set(gate_nets) - set(gate_terms))
    assert not unused, f"tracks with no terminal: {unused}"

    # implants, threshold and poly contact layers
    low, high = shift - 0.2, shift + width + 0.2
    drawing.box("nsdm" if well == "p" else "psdm", low, diff_y - 0.15, high, diff_y + tallest + 0.15)
    if row["lvt"]:
        drawing.box("lvtn", low, diff_y - 0.25, high, diff_y + tallest + 0.25)
    drawing.box("npc", min(gate_xs) - 0.3, pad_y - 0.185, max(gate_xs) + 0.3, pad_y + 0.185)

    top = max(sd_y.values()) + 0.16
    return {"tap": tap_y, "diff": diff_y, "top": top, "left": left, "right": right, "tallest": tallest}


# rows of the integrator

def input_row():
    half = INPUT_FINGERS // 2
    pair = {"P": ["sp", ("inp", INPUT_L), "dp", ("inp", INPUT_L), "sp"],
            "N": ["sn", ("inn", INPUT_L), "dn", ("inn", INPUT_L), "sn"]}
    order = "".join("PN" if index % 2 == 0 else "NP" for index in range(half))
    cmff = CMFF_FINGERS // 2
    assert CMFF_FINGERS == 2 * cmff and INPUT_FINGERS == 2 * half
    left = [segment(CMFF_W, "srp", ("inp", CMFF_L), "dr", ("inn", CMFF_L), "srn")] * cmff
    right = [segment(CMFF_W, "srn", ("inn", CMFF_L), "dr", ("inp", CMFF_L), "srp")] * cmff
    inner = [segment(INPUT_W, *chain) for chain in units(order, pair)]
    return [dummy(INPUT_W, INPUT_L, "vss"), *left, *inner, *right, dummy(INPUT_W, INPUT_L, "vss")]


def nmos_rows():
    # Each half's triode is two chains of two fingers in series, placed P N N P about the centre.
    # The series nodes stay uncontacted diffusion.
    gate = ("vtune", TRIODE_L)
    triodes = [dummy(TRIODE_W, TRIODE_L, "vss"),
               segment(TRIODE_W, "sp", gate, "tpa", gate, "vss", gate, "tna", gate, "sn",
                       gate, "tnb", gate, "vss", gate, "tpb", gate, "sp"),
               dummy(TRIODE_W, TRIODE_L, "vss")]
    cmff_triodes = [dummy(CMFF_TRIODE_W, CMFF_TRIODE_L, "vss"),
                    segment(CMFF_TRIODE_W, "srp", ("vtune", CMFF_TRIODE_L), "vss", ("vtune", CMFF_TRIODE_L), "srn"),
                    dummy(CMFF_TRIODE_W, CMFF_TRIODE_L, "vss")]
    tails = [dummy(TAIL_W, TAIL_L, "vss"),
             segment(TAIL_W, "tp", ("vbn", TAIL_L), "vss", ("vbn", TAIL_L), "tn"),
             dummy(TAIL_W, TAIL_L, "vss")]
    front = {"kind": "n", "lvt": False, "rail": "vss",
             "segments": [*tails, "gap", *cmff_triodes, "gap", *input_row(), "gap", *triodes],
             "gate_tracks": ["vbn", "vtune", "inp", "inn"],
             "sd_tracks": ["tp", "tn", "srp", "srn", "sp", "sn", "dr", "dp", "dn"],
             "internal": ["tpa", "tpb", "tna", "tnb"]}

    gate = ("vcn", NCASCODE_L)
    cascode = {"P": ["dp", gate, "outp", gate, "dp"], "N": ["dn", gate, "outn", gate, "dn"],
               "A": ["dr", gate, "a", gate, "dr"]}
    assert all(CASCODE_ORDER.count(key) * 2 == NCASCODE_FINGERS for key in "PNA")
    op, on, ref = ("outp", PAIR_L), ("outn", PAIR_L), ("vref", PAIR_L)
    assert PAIR_FINGERS == 2
    pairs = segment(PAIR_W, "m", op, "tp", ref, "a", ref, "tn", on, "m", on, "tn", ref, "a", ref, "tp", op, "m")
    back = {"kind": "n", "lvt": True, "rail": "vss",
            "segments": [dummy(NCASCODE_W, NCASCODE_L, "vss"),
                         *[segment(NCASCODE_W, *chain) for chain in units(CASCODE_ORDER, cascode)],
                         dummy(NCASCODE_W, NCASCODE_L, "vss"), "gap",
                         dummy(PAIR_W, PAIR_L, "vss"), pairs, dummy(PAIR_W, PAIR_L, "vss")],
             "gate_tracks": ["vcn", "outp", "vref", "outn"],
             "sd_tracks": ["dr", "dp", "dn", "a", "outp", "outn", "m", "tp", "tn"]}
    return [front, back]


def pmos_rows():
    per_unit = PCASCODE_FINGERS * 2 // LOAD_FINGERS
    assert per_unit % 2 == 0 and all(order.count(key) * 2 * len(LOAD_ORDERS) == LOAD_FINGERS
                                     for order in LOAD_ORDERS for key in "PNA")

    def stack(q, out):
        load, cascode = ("a", LOAD_L), ("vcp", PCASCODE_L)
        middle = [q]
        for index in range(per_unit):
            middle += [cascode, out if index % 2 == 0 else q]
        return ["vdd", load, *middle, load, "vdd"]

    shapes = {"P": stack("qp", "outp"), "N": stack("qn", "outn"), "A": stack("qa", "a")}
    rows = []
    for index, order in enumerate(LOAD_ORDERS):
        chain = units(order, shapes)
        assert len(chain) == 1
        stacked = segment(LOAD_W, "vdd", ("vdd", LOAD_L), *chain[0], ("vdd", LOAD_L), "vdd")
        rows.append({"kind": "p", "lvt": True, "rail": "vdd", "segments": [stacked],
                     "gate_tracks": ["a", "vcp"], "sd_tracks": ["qp", "qn", "qa", "outp", "outn", "a"]})

    # the cmfb mirror sits at the end of the first row
    mirror = segment(MIRROR_W, "m", ("m", MIRROR_L), "vdd", ("m", MIRROR_L), "a")
    rows[0]["segments"] += ["gap", dummy(MIRROR_W, MIRROR_L, "vdd"), mirror, dummy(MIRROR_W, MIRROR_L, "vdd")]
    rows[0]["gate_tracks"] = ["a", "vcp", "m"]
    rows[0]["sd_tracks"] = ["qp", "qn", "qa", "outp", "outn", "a", "m"]
    return rows


# capacitors

def mim(drawing, x, y, size):
    """One MIM plate with its lower-left corner at (x, y): capm, the via3 array and the met4 top."""
    drawing.box("capm", x, y, x + size, y + size)
    drawing.box("met4", x, y, x + size, y + size)
    count = int((size - 0.8) / 0.4) + 1
    start = x + size / 2 - (count - 1) * 0.2
    for row in range(count):
        for column in range(count):
            drawing.square("via3", start + column * 0.4, y + size / 2 - (count - 1) * 0.2 + row * 0.4, 0.2)


def integrating_caps(drawing, y, trunk_x, trunk_points):
    """Both integrating capacitors in one row of unit plates, the halves common-centroid."""
    assert UNITS_PER_SIDE % 2 == 0, "the common-centroid row needs an even count a side"
    order = "".join("PNNP" if index % 2 == 0 else "NPPN" for index in range(UNITS_PER_SIDE // 2))
    pitch = UNIT_UM + 1.2
    width = len(order) * pitch - 1.2
    x0 = -width / 2

    # outp and outn trunks end below the plates on met4
    low = y
    nbus = low + 1.2
    bottom = nbus + 1.8
    top = bottom + UNIT_UM
    pbus = top + 1.2
    drawing.via3(trunk_x["outp"], low)
    drawing.via3(trunk_x["outn"], nbus)
    trunk_points["outp"].append(low)
    trunk_points["outn"].append(nbus)

    # vss plate under every unit, joined to the vss trunk
    drawing.box("met3", x0 - 0.5, bottom - 0.5, x0 + width + 0.5, top + 0.5)
    trunk_points["vss"].append(bottom)

    centres = {"P": [], "N": []}
    for index, side in enumerate(order):
        x = x0 + index * pitch
        mim(drawing, x, bottom, UNIT_UM)
        centres[side].append(x + UNIT_UM / 2)
    for x in centres["P"]:
        drawing.box("met4", x - 0.5, top, x + 0.5, pbus)
    for x in centres["N"]:
        drawing.box("met4", x - 0.5, nbus, x + 0.5, bottom)
    drawing.box("met4", min(centres["P"]) - 0.5, pbus - 0.5, max(centres["P"]) + 0.5, pbus + 0.5)
    drawing.box("met4", min(centres["N"] + [trunk_x["outn"]]) - 0.5, nbus - 0.5,
                max(centres["N"] + [trunk_x["outn"]]) + 0.5, nbus + 0.5)

    # outp climbs the left side to its bus
    side = x0 - 2.0
    drawing.box("met4", side - 0.5, low - 0.3, trunk_x["outp"] + 0.3, low + 0.3)
    drawing.box("met4", side - 0.5, low - 0.3, side + 0.5, pbus + 0.5)
    drawing.box("met4", side - 0.5, pbus - 0.5, min(centres["P"]) + 0.5, pbus + 0.5)
    return pbus + 0.5


def neutralising_caps(drawing, y, trunk_x, trunk_points):
    """xkp (dp over inn) and xkn (dn over inp) below the input row; y is the top of their plates."""
    plate = NEUTRALISE_UM + 0.28
    for top_net, bottom_net in (("dp", "inn"), ("dn", "inp")):
        x = trunk_x[bottom_net]
        drawing.box("met3", x - plate / 2, y - plate, x + plate / 2, y)
        trunk_points[bottom_net].append(y - plate / 2)
        mim(drawing, x - NEUTRALISE_UM / 2, y - plate + 0.14, NEUTRALISE_UM)
        reach = y + 1.4
        drawing.via3(trunk_x[top_net], reach)
        trunk_points[top_net].append(reach)
        drawing.box("met4", min(x, trunk_x[top_net]) - 0.3, y - 0.6, max(x, trunk_x[top_net]) + 0.3, y - 0.3)
        drawing.box("met4", trunk_x[top_net] - 0.3, y - 0.6, trunk_x[top_net] + 0.3, reach + 0.19)
    return y - plate


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/integrator.gds")
    drawing = Drawing("integrator")
    trunk_x = {net: (index - (len(TRUNKS) - 1) / 2) * TRUNK_PITCH for index, net in enumerate(TRUNKS)}
    trunk_points = {}

    # rows upward from just above the neutralising capacitors
    nmos, pmos = nmos_rows(), pmos_rows()
    cap_top = 0.0
    y = cap_top + 3.2
    drawn = []
    for row in nmos + pmos:
        print(f"drawing a {row['kind']}mos row of {len(row['segments'])} segments")
        drawn.append(draw_row(drawing, row, y, trunk_x, trunk_points))
        y = drawn[-1]["top"] + ROW_GAP
    neutralising_caps(drawing, cap_top, trunk_x, trunk_points)

    # one nwell over the pmos rows
    wells = drawn[len(nmos):]
    left = min(row["left"] for row in wells) - 0.5
    right = max(row["right"] for row in wells) + 0.5
    drawing.box("nwell", left, wells[0]["tap"] - 0.6, right, wells[-1]["diff"] + wells[-1]["tallest"] + 0.6)

    integrating_caps(drawing, y + 0.6, trunk_x, trunk_points)

    # trunks and labels
    for net, x in trunk_x.items():
        points = trunk_points.get(net, [])
        assert len(points) >= 2 or net in PORTS, f"trunk {net} joins nothing"
        # A trunk with one via still needs the met3 minimum area.
        low, high = min(points) - 0.2, max(max(points) + 0.2, min(points) + 0.8)
        drawing.box("met3", x - 0.2, low, x + 0.2, high)
        if net in LABELLED:
            drawing.label(net, x, (low + high) / 2)

    box = drawing.cell.dbbox()
    drawing.write(out)
    print(f"wrote {out}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
