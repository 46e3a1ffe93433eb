# eurypa core layout

import os
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "layout"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# drawing layers, GDS layer and datatype
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


class Cell:
    """One drawn cell: its layout, its top cell and plain-coordinate drawing in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.kit = None

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(db.DBox(x1, y1, x2, y2))

    def pin(self, layer, name, x1, y1, x2, y2):
        """Metal with its pin shape and label, as LVS reads ports."""
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.layer(layer, 2)).insert(db.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layer(layer, 25)).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def pcell(self, name, x, y, rotation=0, mirror=False, **parameters):
        """Place one of the kit's PCells (library SG13_dev), parameters as strings such as '2u'."""
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, x, y)))
        return cell

    def kit_cell(self, name, x, y, rotation=0, mirror=False):
        """Place a fixed cell of the kit's sg13g2_pr library, such as npn13G2."""
        if self.kit is None:
            self.kit = db.Layout()
            self.kit.read(str(KIT_CELLS))
        source = self.kit.cell(name)
        target = self.layout.cell(name)
        if target is None:
            target = self.layout.create_cell(name)
            target.copy_tree(source)
        self.top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(rotation, mirror, x, y)))
        return target

    def via(self, bottom, top, x1, y1, x2, y2):
        """Vias and metal between two metals over a rectangle, through the kit's via_stack PCell."""
        pitch = {"Metal1": 0.42, "Metal2": 0.42, "Metal3": 0.42, "Metal4": 0.42, "Metal5": 0.84, "TopMetal1": 3.6}
        columns = max(1, int((x2 - x1) / pitch[bottom]))
        rows = max(1, int((y2 - y1) / pitch[bottom]))
        cell = self.layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows})
        centre = cell.dbbox().center()
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans((x1 + x2) / 2 - centre.x, (y1 + y2) / 2 - centre.y)))

    def write(self):
        OUT.mkdir(parents=True, exist_ok=True)
        path = OUT / f"{self.top.name}.gds"
        self.layout.write(str(path))
        print(f"wrote {path.relative_to(ROOT)}")


def draw_pair():
    cell = Cell("eurypa_pair")

    # set out 16 columns in AABBBBAA|BBAAAABB, each holding the two stacked unit pairs of one
    # side; of the common-centroid orders this one puts the fewest CP fingers beside CN fingers
    pitch, channel = 6.7, 8.8
    pattern = "AABBBBAABBAAAABB"
    columns = []
    for k, kind in enumerate(pattern):
        offset = channel / 2 + pitch / 2 + (7 - k if k < 8 else k - 8) * pitch
        columns.append((-offset if k < 8 else offset, kind == "A"))
    left, right = columns[0][0] - 3.35, columns[-1][0] + 3.35
    ce, cb = 4.8, 12.25
    rows = [6.0, 6.0 + cb + 4.75]
    upper_base = rows[1] + cb
    emitter_rail = (0.2, 2.2)
    base_low, base_high, base_middle = (1.0, 1.8), (4.0, 4.8), (2.6, 3.2)
    collector_low, collector_high, collector_middle = (upper_base + 5.0, upper_base + 7.0), (upper_base + 13.0, upper_base + 15.0), (upper_base + 9.0, upper_base + 11.0)

    # measure x from the axis; the bypass at the left end starts the cell at 0
    ox = 32.4 - left

    # draw boxes, vias and pins
    def box(layer, x1, y1, x2, y2):
        cell.box(layer, ox + min(x1, x2), min(y1, y2), ox + max(x1, x2), max(y1, y2))

    def via(bottom, top, x1, y1, x2, y2):
        cell.via(bottom, top, ox + min(x1, x2), min(y1, y2), ox + max(x1, x2), max(y1, y2))

    def pin(layer, name, x1, y1, x2, y2):
        cell.pin(layer, name, ox + x1, y1, ox + x2, y2)

    # Two rails that change places at the axis, so each net sees the mirror image of the
    # other's wiring: the straight net runs high on the left and low on the right on the rail
    # layer, the other crosses over it at the axis on the bridge layer. The low rails stop
    # short by trim where no column lands on them.
    def swapped_rails(layer, bridge, low, high, middle, riser, gap, width, x1, x2, trim=0.0):
        box(layer, x1, high[0], riser, high[1])
        box(layer, -riser, low[0], riser, high[1])
        box(layer, -riser, low[0], x2 - trim, low[1])
        box(layer, x1 + trim, low[0], -gap, low[1])
        box(layer, gap, high[0], x2, high[1])
        box(bridge, -gap - width, low[0], -gap, middle[1])
        box(bridge, -gap - width, middle[0], gap + width, middle[1])
        box(bridge, gap, middle[0], gap + width, high[1])
        via(layer, bridge, -gap - width, low[0], -gap, low[1])
        via(layer, bridge, gap, high[0], gap + width, high[1])

    # pick the rail that a column lands on: the P rail is low on the left for bases,
    # high on the left for collectors
    def rail(low, high, positive, side, positive_low_on_left=True):
        return low if (positive == positive_low_on_left) == (side < 0) else high

    # place the units and ballasts with their local wiring
    for x, positive in columns:
        side = -1 if x < 0 else 1
        for y in rows:
            common_emitter, common_base = y + ce, y + cb
            cell.pcell("rppd", ox + x - 2.7, y, w="5.4u", l="0.5u", b="0")
            cell.kit_cell("npn13G2", ox + x, common_emitter)
            cell.kit_cell("npn13G2", ox + x, common_base)

            # take the emitter down to the ballast's lower head
            via("Metal1", "Metal2", x - 1.0, y - 0.43, x + 1.0, y - 0.13)
            box("Metal2", x - 0.5, y - 0.38, x + 0.5, common_emitter - 0.5)

            # lift the ballast's upper head to the emitter rail
            via("Metal1", "TopMetal1", x - side * 0.9, y + 0.63, x - side * 2.1, y + 1.7)

            # bring the base bar out to a pad under the base riser
            box("Metal1", x + side * 0.9, common_emitter - 1.26, x + side * 1.6, common_emitter - 1.02)
            box("Metal1", x + side * 1.5, common_emitter - 1.65, x + side * 2.4, common_emitter - 0.75)
            via("Metal1", "Metal4", x + side * 1.5, common_emitter - 1.65, x + side * 2.4, common_emitter - 0.75)

            # join the collector to the cascode emitter
            via("Metal1", "Metal2", x - 0.8, common_emitter + 1.01, x + 0.8, common_emitter + 1.25)
            box("Metal2", x - 0.6, common_emitter + 1.03, x + 0.6, common_base - 0.5)

            # lift the cascode collector to its finger, clear of the emitter below
            box("Metal1", x - 0.6, common_base + 1.01, x + 0.6, common_base + 2.4)
            via("Metal1", "TopMetal2", x - 0.5, common_base + 1.5, x + 0.5, common_base + 2.5)

        # drop the base riser from the upper unit's pad to the base rail
        landing = rail(base_low, base_high, positive, side)
        box("Metal4", x + side * 1.5, landing[0], x + side * 2.4, rows[1] + ce - 0.75)
        via("Metal3", "Metal4", x + side * 1.5, landing[0], x + side * 2.4, landing[1])

        # run the collector finger up to the collector rail
        landing = rail(collector_low, collector_high, positive, side, positive_low_on_left=False)
        box("TopMetal2", x - 1.0, rows[0] + cb + 1.0, x + 1.0, landing[1])
        via("TopMetal1", "TopMetal2", x - 1.0, landing[0], x + 1.0, landing[1])

    # draw the base and collector rails
    swapped_rails("Metal3", "Metal4", base_low, base_high, base_middle, 0.4, 0.8, 0.8, left, right)
    trim = columns[-1][0] - max(x for x, positive in columns if positive and x > 0)
    swapped_rails("TopMetal1", "TopMetal2", collector_low, collector_high, collector_middle, 1.0, 2.7, 2.0,
                  columns[0][0] - 1.0, columns[-1][0] + 1.0, trim)

    # run the cascode base rails through the lower base bars and join them at both ends
    for y in rows:
        box("Metal1", left - 4.4, y + cb - 1.6, right + 4.4, y + cb - 1.02)
    for end, sign in ((left, -1), (right, 1)):
        box("Metal2", end + sign * 3.6, rows[0] + cb - 1.6, end + sign * 4.4, rows[1] + cb - 1.02)
        for y in rows:
            via("Metal1", "Metal2", end + sign * 3.6, y + cb - 1.6, end + sign * 4.4, y + cb - 1.02)

    # draw the emitter rails and the trunk down the axis to the port
    for y in rows:
        box("TopMetal1", left, y + emitter_rail[0], right, y + emitter_rail[1])
    box("TopMetal1", -3.0, 0.0, 3.0, rows[1] + emitter_rail[1])

    # place the bypass at the left end: cmim from the cascode bases, damping rppd to VSS
    cap_x, cap_y = left - 31.8, 10.0
    cell.pcell("cmim", ox + cap_x, cap_y, w="26u", l="26u")
    via("Metal2", "TopMetal1", left - 5.0, 17.5, left - 3.0, 19.5)
    box("TopMetal1", cap_x + 25.0, 17.5, left - 3.2, 19.5)
    cell.pcell("rppd", ox + cap_x + 8.0, 6.0, w="10u", l="0.5u", b="0")
    box("Metal1", cap_x + 11.0, 6.63, cap_x + 15.0, 8.5)
    via("Metal1", "Metal5", cap_x + 11.0, 6.9, cap_x + 15.0, 8.5)
    box("Metal5", cap_x + 11.0, 6.9, cap_x + 15.0, cap_y)
    box("Metal1", cap_x + 7.0, 0.5, cap_x + 19.0, 5.87)
    cell.pcell("ptap1", ox + cap_x + 9.0, 1.5, w="2u", l="2u")

    # label the ports
    pin("Metal3", "BP", -6.8, 0.0, -4.8, base_low[1])
    pin("Metal3", "BN", 4.8, 0.0, 6.8, base_low[1])
    pin("TopMetal1", "E", -3.0, 0.0, 3.0, 1.5)
    pin("TopMetal1", "CP", -8.5, collector_high[0], -5.5, collector_high[1])
    pin("TopMetal1", "CN", 5.5, collector_high[0], 8.5, collector_high[1])
    pin("TopMetal1", "CAS", cap_x + 0.4, 20.0, cap_x + 3.4, 23.0)
    pin("Metal1", "VSS", cap_x + 7.0, 0.5, cap_x + 19.0, 1.5)
    return cell


def draw_varactor():
    cell = Cell("eurypa_varactor")

    # mirror every shape about the axis x = 0
    def both(layer, u1, y1, u2, y2):
        cell.box(layer, -u2, y1, -u1, y2)
        cell.box(layer, u1, y1, u2, y2)

    # place the varactor nmos, gate straps above and the P comb below
    inner, finger = 1.4, 0.51
    for x in (-inner - 8.46, inner):
        cell.pcell("nmos", x, 0, w="32u", l="0.13u", ng=16)
    both("GatPoly", inner + 0.24, 2.18, inner + 8.22, 2.48)
    for k in range(16):
        u = inner + 0.405 + finger * k
        both("Cont", u - 0.08, 2.25, u + 0.08, 2.41)
    both("Metal1", inner + 0.27, 2.2, inner + 8.19, 2.46)
    cell.box("Metal1", -inner - 8.39, -0.5, inner + 8.39, 0)

    # bring P up to TopMetal1 on the axis and out at the bottom
    cell.box("Metal1", -0.8, -0.5, 0.8, 1.0)
    cell.via("Metal1", "TopMetal1", -0.8, 0.2, 0.8, 1.8)
    cell.pin("TopMetal1", "P", -0.82, -2.0, 0.82, 1.82)

    # tie the substrate under both devices
    cell.pcell("ptap1", -10.5, -1.4, w="21u", l="0.5u")
    cell.pin("Metal1", "VSS", -10.28, -1.28, -8.0, -1.02)

    # join each gate strap to its coupling cap's bottom plate
    for x in (-inner - 8.2, inner + 0.4):
        cell.via("Metal1", "Metal5", x, 2.23, x + 7.8, 2.43)
    both("Metal5", inner + 0.3, 2.23, inner + 8.16, 3.2)
    for x in (-17.2, 1.2):
        cell.pcell("cmim", x, 3.6, w="16u", l="16u")
    cell.pin("TopMetal1", "CP", -20.0, 9.6, -16.0, 13.6)
    cell.pin("TopMetal1", "CN", 16.0, 9.6, 20.0, 13.6)

    # feed the gates from VVAR along the outer edges
    for x in (-19.1, 18.6):
        cell.pcell("rppd", x, 2.9, w="0.5u", l="20u")
    both("Metal1", inner + 8.19, 2.2, 19.08, 2.46)
    both("Metal1", 18.62, 2.2, 19.08, 2.77)
    cell.box("Metal1", -19.08, 23.03, 19.08, 23.33)
    cell.via("Metal1", "Metal2", -0.5, 23.03, 0.5, 23.33)
    cell.pin("Metal2", "VVAR", -0.5, 23.08, 0.5, 24.0)
    return cell


def draw_pump_switch():
    cell = Cell("eurypa_pump_switch")

    # place the DC block, P on its top plate
    cell.pcell("cmim", 0.6, 0.6, w="26u", l="26u")
    cell.pin("TopMetal1", "P", 11.6, -1.0, 15.6, 2.0)

    # place the switch above, drains to SWD, sources to VSS
    x0, y0, finger = 18.6, 28.2, 0.51
    cell.pcell("nmos", x0, y0, w="30u", l="0.13u", ng=15)
    for k in range(16):
        u = x0 + 0.15 + finger * k
        if k % 2:
            cell.box("Metal1", u - 0.08, y0 - 0.2, u + 0.08, y0)
            continue
        cell.box("Metal1", u - 0.105, y0, u + 0.105, y0 + 2)
        for y in (0.3, 0.75, 1.2, 1.65):
            cell.box("Via1", u - 0.095, y0 + y - 0.095, u + 0.095, y0 + y + 0.095)
        cell.box("Metal2", u - 0.105, y0 + 0.15, u + 0.105, y0 + 3.35)
    cell.box("Metal1", x0 + 0.5, y0 - 0.6, x0 + 7.9, y0 - 0.2)
    cell.via("Metal1", "Metal5", x0 + 0.6, y0 - 0.6, x0 + 7.7, y0 - 0.2)
    cell.box("Metal5", x0 + 0.6, 27.0, x0 + 7.7, y0 - 0.3)

    # strap the gate over the finger ends
    cell.box("GatPoly", x0 + 0.24, y0 + 2.18, x0 + 7.71, y0 + 2.48)
    for k in range(15):
        u = x0 + 0.405 + finger * k
        cell.box("Cont", u - 0.08, y0 + 2.25, u + 0.08, y0 + 2.41)
    cell.box("Metal1", 17.23, y0 + 2.2, x0 + 7.68, y0 + 2.46)

    # tie the substrate and run the VSS bar above the gate
    cell.pcell("ptap1", x0 - 0.2, y0 + 2.8, w="8.35u", l="0.5u")
    cell.via("Metal1", "Metal2", x0, y0 + 2.92, x0 + 8.0, y0 + 3.18)
    cell.pin("Metal2", "VSS", x0 - 0.2, y0 + 2.75, 28.5, y0 + 3.35)

    # feed the gate from PUMP_OFF on the left edge
    cell.pcell("rppd", 17.1, 30.28, rotation=1, w="0.5u", l="9.6u")
    cell.via("Metal1", "Metal2", 7.07, 30.3, 7.37, 30.76)
    cell.pin("Metal2", "PUMP_OFF", 0, 30.3, 7.37, 30.76)

    # hold SWD at VSS beside the block
    cell.pcell("rppd", 28.0, 6.0, w="0.5u", l="20u")
    cell.via("Metal1", "Metal5", 26.8, 5.3, 27.7, 6.15)
    cell.box("Metal1", 27.5, 5.57, 28.1, 5.87)
    cell.box("Metal1", 28.02, 26.13, 28.48, y0 + 3.3)
    cell.via("Metal1", "Metal2", 28.02, y0 + 2.8, 28.48, y0 + 3.3)
    return cell


def draw_bias():
    cell = Cell("eurypa_bias")

    # give each net a channel track, MOS row above, passives below
    top, rail, left, right = 15.6, 31.0, -1.0, 151.5
    rows = [["VSS"], ["VCAS"], ["VP", "VB"], ["VVAR", "IREF"], ["IDET", "BIAS_EN"], ["HELPER_B"], ["PGATE"],
            ["NGATE"], ["OFF_HV"], ["ON_HV"], ["CAS_D"], ["CAS_G"], ["CAS_REF"], ["HELPER_C"], ["REF_C"],
            ["REF_B"], ["REF_E"], ["REF_EB"]]
    track = {net: 0.4 + 0.8 * row for row, nets in enumerate(rows) for net in nets}
    track["VCC"] = rail + 0.5
    spans = {}
    thick_oxide = cell.layout.layer(44, 0)

    def reach(net, x):
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # drop Metal1 from a MOS terminal, raise Metal3 from a passive
    def drop(net, x, y):
        cell.box("Metal1", x - 0.08, track[net] - 0.1, x + 0.08, y)
        cell.via("Metal1", "Metal2", x - 0.15, track[net] - 0.1, x + 0.15, track[net] + 0.1)
        reach(net, x)

    def rise(net, x, y, layer="Metal1", wide=False):
        if layer == "Metal1":
            cell.via(layer, "Metal3", x - 0.15, y - 0.1, x + 0.15, y + 0.1)
            reach_x, reach_y = (0.33, 0.12) if wide else (0.19, 0.2)
            cell.box("Metal2", x - reach_x, y - reach_y, x + reach_x, y + reach_y)
        elif layer == "Metal2":
            cell.via(layer, "Metal3", x - 0.15, y - 0.1, x + 0.15, y + 0.1)
        cell.box("Metal3", x - 0.15, y, x + 0.15, track[net] + 0.1)
        cell.via("Metal2", "Metal3", x - 0.15, track[net] - 0.1, x + 0.15, track[net] + 0.1)
        reach(net, x)

    # draw a MOS, gate strap below, VCC strips up to the rail
    def mos(kind, x, w, l, ng, strips, gate):
        cell.pcell(kind, x, top, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        pitch, height = l + 0.38, w / ng
        for k, net in enumerate(strips):
            u = x + 0.15 + pitch * k
            if net == "VCC":
                cell.box("Metal1", u - 0.08, top + height, u + 0.08, rail + 0.5)
            else:
                drop(net, u, top)
        cell.box("GatPoly", x + 0.34, top - 0.5, x + 0.34 + pitch * (ng - 1) + l, top - 0.18)
        u = x + 0.34 + l / 2
        cell.box("Cont", u - 0.08, top - 0.43, u + 0.08, top - 0.27)
        drop(gate, u, top - 0.22)

    # interleave the mirror copies finger by finger, symmetric about the centre
    half = "RIRVRDRIRPRIRFRDRIR"
    order = half[::-1] + half
    drains = dict(R="HELPER_B", I="PGATE", D="IDET", V="VVAR", P="VP", F="NGATE")
    for j in range(19):
        strips = [drains[order[2 * j]], "VCC", drains[order[2 * j + 1]]]
        mos("pmosHV", 2.02 + 3.4 * j, 20, 1, 2, strips, "PGATE")

    # add end dummies tied to VCC
    for x in (0, 66.62):
        cell.pcell("pmosHV", x, top, w="10u", l="1u", ng=1)
        cell.box("GatPoly", x + 0.34, top + 10.18, x + 1.34, top + 10.5)
        cell.box("Cont", x + 0.76, top + 10.25, x + 0.92, top + 10.41)
        cell.box("Metal1", x + 0.07, top + 9.8, x + 1.61, rail + 0.5)

    # place the switch and cascode follower pmos
    mos("pmosHV", 70.0, 2, 0.5, 1, ["PGATE", "VCC"], "ON_HV")
    mos("pmosHV", 72.2, 2, 0.5, 1, ["CAS_D", "VCC"], "ON_HV")
    mos("pmosHV", 74.4, 2, 0.5, 1, ["ON_HV", "VCC"], "OFF_HV")
    mos("pmosHV", 76.6, 0.5, 2, 1, ["OFF_HV", "VCC"], "ON_HV")
    mos("pmosHV", 80.3, 0.5, 10, 1, ["OFF_HV", "VCC"], "VSS")
    mos("pmosHV", 92.0, 10, 1, 2, ["CAS_REF", "CAS_G", "CAS_REF"], "CAS_G")
    mos("pmosHV", 96.1, 10, 1, 2, ["VCAS", "CAS_D", "VCAS"], "CAS_G")
    mos("pmosHV", 100.2, 50, 0.5, 4, ["VCC", "VCAS", "VCC", "VCAS", "VCC"], "CAS_D")

    # draw the VCC well, its tap row and rail
    cell.box("NWell", -0.62, top - 0.62, 104.64, rail + 1.24)
    cell.top.shapes(thick_oxide).insert(db.DBox(-0.62, top - 0.62, 104.64, top + 13.12))
    cell.pcell("ntap1", -0.3, rail, w="104.5u", l="1u")
    cell.via("Metal1", "Metal2", -0.1, rail + 0.3, 104.0, rail + 0.7)
    cell.pin("Metal2", "VCC", -0.62, rail, 141.0, rail + 1.0)

    # place the series cut in its own well on PGATE
    mos("pmosHV", 107.5, 10, 0.5, 2, ["PGATE", "IREF", "PGATE"], "OFF_HV")
    cell.pcell("ntap1", 110.6, top, w="1u", l="5u")
    drop("PGATE", 111.1, top + 0.3)
    cell.box("NWell", 106.88, top - 0.62, 111.84, top + 5.62)

    # place the nmos between substrate ties
    for x in (113.5, 123.6, 136.0):
        cell.pcell("ptap1", x, top, w="0.5u", l="5u")
        drop("VSS", x + 0.25, top + 0.2)
    cell.top.shapes(thick_oxide).insert(db.DBox(114.5, top - 0.52, 135.3, top + 5.52))
    mos("nmosHV", 114.8, 2, 0.5, 1, ["OFF_HV", "VSS"], "BIAS_EN")
    mos("nmosHV", 117.0, 1, 0.5, 1, ["ON_HV", "VSS"], "OFF_HV")
    mos("nmosHV", 119.2, 1, 0.5, 1, ["NGATE", "VSS"], "OFF_HV")
    mos("nmosHV", 121.4, 2, 0.5, 1, ["HELPER_B", "VSS"], "OFF_HV")
    mos("nmosHV", 124.9, 5, 2, 1, ["NGATE", "VSS"], "NGATE")
    mos("nmosHV", 128.6, 5, 2, 1, ["CAS_G", "VSS"], "NGATE")
    mos("nmosHV", 132.3, 5, 2, 1, ["CAS_D", "VSS"], "NGATE")

    # hang two resistors from VCC
    for x, length, net in ((138.0, 15.2, "CAS_REF"), (140.0, 4.4, "HELPER_C")):
        cell.pcell("rppd", x, top, w="0.5u", l=f"{length:g}u")
        drop(net, x + 0.25, top - 0.13)
        cell.box("Metal1", x + 0.02, top + length + 0.13, x + 0.48, rail + 0.7)
        cell.via("Metal1", "Metal2", x + 0.1, rail + 0.3, x + 0.4, rail + 0.7)

    # bring both plates of each capacitor up on Metal3
    def cap(x, size, plate, bottom):
        cell.pcell("cmim", x + 0.6, -4.6 - size, w=f"{size}u", l=f"{size}u")
        cell.box("TopMetal1", x + 4.0, -5.5, x + 5.7, -1.0)
        cell.via("Metal3", "TopMetal1", x + 4.0, -2.7, x + 5.7, -1.0)
        rise(plate, x + 4.85, -1.85, "Metal3")
        tab = x + size - 4.8
        cell.box("Metal5", tab, -4.2, tab + 1.7, -1.0)
        cell.via("Metal3", "Metal5", tab, -2.7, tab + 1.7, -1.0)
        rise(bottom, tab + 0.85, -1.85, "Metal3")

    cap(0, 26, "VP", "VSS")
    cap(30.0, 26, "VVAR", "VSS")
    cap(61.5, 25, "HELPER_B", "VSS")
    cap(117.0, 15, "CAS_D", "VCAS")

    # fold the long resistors, heads up, l per segment
    def folded(x, segment, bends, first, second):
        cell.pcell("rppd", x, -1.9, mirror=True, w="0.5u", l=f"{segment:g}u", b=bends)
        rise(first, x + 0.25, -1.62)
        rise(second, x + 0.25 + 0.68 * bends, -1.62)

    folded(28.0, 9.255, 1, "VP", "VSS")
    folded(58.0, 14.08, 3, "VVAR", "VSS")
    folded(111.5, 10.485, 1, "VB", "VSS")
    folded(113.8, 24.205, 3, "VB", "REF_B")
    folded(134.2, 22.395, 9, "VCC", "VCAS")
    folded(141.8, 24.03, 13, "VCAS", "VSS")

    # place the reference and helper HBTs over a substrate tie
    for x, (collector, base, emitter) in ((92.0, ("REF_C", "REF_B", "REF_E")), (100.0, ("HELPER_C", "HELPER_B", "VB"))):
        cell.kit_cell("npn13G2", x, -6.0)
        rise(collector, x + 0.6, -4.87, wide=True)
        rise(base, x, -7.14, wide=True)
        rise(emitter, x - 0.6, -6.0, "Metal2")
    cell.pcell("ptap1", 88.5, -11.0, w="14u", l="0.5u")
    rise("VSS", 96.0, -10.75)

    # lay the short resistors across
    for x, y, width, length, first, second in ((108.1, -3.0, 0.5, 3.6, "REF_C", "HELPER_B"),
                                               (110.1, -5.5, 1.0, 4.6, "REF_EB", "VSS"),
                                               (107.0, -9.0, 1.8, 0.5, "REF_E", "REF_EB")):
        cell.pcell("rppd", x, y, rotation=1, w=f"{width:g}u", l=f"{length:g}u")
        rise(first, x - length - 0.28, y + width / 2)
        rise(second, x + 0.28, y + width / 2)

    # draw the tracks, ports at the cell edges
    for net, y in track.items():
        if net == "VCC":
            continue
        low, high = spans[net]
        if net in ("IDET", "VVAR", "VP"):
            low = left
            cell.pin("Metal2", net, left, y - 0.2, left + 1.0, y + 0.2)
        if net in ("VSS", "BIAS_EN", "IREF", "VCAS", "VB"):
            high = right
            cell.pin("Metal2", net, right - 1.0, y - 0.2, right, y + 0.2)
        cell.box("Metal2", low - 0.15, y - 0.2, high + 0.15, y + 0.2)
    return cell


def draw_detector():
    cell = Cell("eurypa_detector")
    box = cell.box

    def via(bottom, top, x, y, half=(0.38, 0.1)):
        # stack one via a level and grow the inner pads to the least metal area
        cell.via(bottom, top, x - 0.15, y - 0.1, x + 0.15, y + 0.1)
        for name in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            if name != "Metal5":
                box(name, x - half[0], y - half[1], x + half[0], y + half[1])

    def gate_contacts(x, y, gates, length):
        # join the finger ends with a poly bar, one contact a finger
        box("GatPoly", x + gates[0], y - 0.1, x + gates[-1] + length, y + 0.42)
        for gate in gates:
            middle = x + gate + length / 2
            box("Cont", middle - 0.08, y + 0.08, middle + 0.08, y + 0.24)

    def top_plate(x1, y1, x2, y2, bottom, px, py):
        # reach a MIM top plate from beside its Metal5
        via(bottom, "TopMetal1", px, py)
        box("TopMetal1", x1, y1, x2, y2)

    pitch_x, pitch_y = 5.8, 6.21
    top_row = 8 * pitch_y
    feed = top_row + 6.6
    west, east = -5.6, 59.5
    south, north = -66.0, feed + 11.2
    centre = 4.5 * pitch_x

    # run VSS down the west edge and VCC down the east edge
    cell.pin("Metal3", "VSS", west, south, west + 2.0, north)
    cell.pin("Metal3", "VCC", east - 2.0, south, east, north)
    box("Metal2", west, -16.0, 56.8, -15.4)
    via("Metal2", "Metal3", west + 1.0, -15.7)
    box("Metal2", west, -65.0, 56.0, -64.0)
    cell.via("Metal2", "Metal3", west + 0.2, -65.0, west + 1.8, -64.0)

    # place the reference row, then 16 units a device in eight rows, with dummies at the row ends
    nets = [("XD", "BP", "ED"), ("XR", "BRP", "ER"), ("XD", "BN", "ED"), ("XR", "BRN", "ER")]
    low = {"XD": pitch_y - 1.75, "XR": pitch_y - 2.3, "ED": pitch_y - 2.85, "ER": pitch_y - 3.4}
    high = {"BP": top_row + 2.0, "BRP": top_row + 3.2, "BRN": top_row + 4.4, "BN": top_row + 5.6}
    for r in range(9):
        y = r * pitch_y
        for c in range(10):
            cell.kit_cell("npn13G2", c * pitch_x, y)
        # tie the dummies to VSS
        box("Metal1", west + 0.8, y + 1.01, -0.9, y + 1.25)
        box("Metal1", west + 0.8, y - 1.26, -0.9, y - 1.02)
        box("Metal2", west + 0.8, y - 0.2, -0.9, y + 0.2)
        for level in (1.13, 0.0, -1.14):
            via("Metal1" if level else "Metal2", "Metal3", west + 1.0, y + level)
        cell.pcell("ptap1", west + 0.5, y - 0.5 - pitch_y / 2, w="1u", l="1u")
        via("Metal1", "Metal3", west + 1.0, y - pitch_y / 2)
        right = 9 * pitch_x
        box("Metal1", right + 0.9, y + 1.01, 56.8, y + 1.25)
        box("Metal1", right + 0.9, y - 1.26, 56.8, y - 1.02)
        box("Metal2", right + 0.9, y - 0.2, 56.8, y + 0.2)
        via("Metal1", "Metal2", 56.4, y + 1.13)
        via("Metal1", "Metal2", 56.4, y - 1.14)
        if r == 0:
            continue

        # wire collectors and emitters in Metal3 columns over the units
        # The base columns run in Metal5 beside the units, where a wire has the least capacitance,
        # because every femtofarad on a base lowers the tap ratio.
        for c in range(1, 9):
            x = c * pitch_x
            collector, base, emitter = nets[(c - 1) % 4]
            via("Metal1", "Metal3", x - 0.7, y + 1.13)
            via("Metal2", "Metal3", x, y)
            box("Metal1", x + 0.9, y - 1.26, x + 2.15, y - 1.02)
            via("Metal1", "Metal5", x + 2.0, y - 1.14, half=(0.19, 0.19))
            if r == 1:
                box("Metal3", x - 0.85, low[collector] - 0.15, x - 0.55, top_row + 1.25)
                box("Metal3", x - 0.15, low[emitter] - 0.15, x + 0.15, top_row + 0.1)
                box("Metal5", x + 1.85, y - 1.25, x + 2.15, high[base] + 0.15)
                via("Metal3", "Metal4", x - 0.7, low[collector])
                via("Metal3", "Metal4", x, low[emitter])
                via("Metal4", "Metal5", x + 2.0, high[base])

    # join each net's columns
    for net, first, offset in (("XD", 1, -0.7), ("XR", 2, -0.7), ("ED", 1, 0.0), ("ER", 2, 0.0)):
        box("Metal4", first * pitch_x + offset - 0.2, low[net] - 0.15,
            (first + 6) * pitch_x + offset + 0.2, low[net] + 0.15)
    for net, first in (("BP", 1), ("BRP", 2), ("BN", 3), ("BRN", 4)):
        box("Metal4", first * pitch_x + 1.8, high[net] - 0.15, (first + 4) * pitch_x + 2.2, high[net] + 0.15)

    # tie the reference collectors and bases to IDET and the emitters to EREF
    box("Metal1", pitch_x - 0.925, 1.01, 8 * pitch_x + 0.925, 1.25)
    box("Metal1", pitch_x - 0.975, -1.26, 8 * pitch_x + 0.975, -1.02)
    box("Metal1", centre - 0.15, -1.26, centre + 0.15, 1.25)
    box("Metal2", 0.5 * pitch_x - 0.3, -0.2, 8 * pitch_x + 0.925, 0.2)
    via("Metal1", "Metal3", centre, 1.13)
    via("Metal2", "Metal3", 0.5 * pitch_x, 0.0)

    # run IDET from the south edge to the base feeds
    cell.pin("Metal3", "IDET", centre - 0.3, south, centre + 0.3, south + 1.0)
    box("Metal3", centre - 0.15, south, centre + 0.15, feed + 1.43)

    # place the base feeds and the collector taps mirror-symmetric about the array's axis
    feeds = {"BRP": 2.5, "BP": 3.5, "BN": 5.5, "BRN": 6.5}
    for net, column in feeds.items():
        x = column * pitch_x
        box("Metal3", x - 0.15, high[net] - 0.15, x + 0.15, feed + 2.3 if net in ("BP", "BN") else feed - 0.28)
        via("Metal3", "Metal4", x, high[net])
        cell.pcell("rppd", x - 0.25, feed, w="0.5u", l="1u", b="0")
        via("Metal1", "Metal3", x, feed - 0.28)
        via("Metal1", "Metal2", x, feed + 1.28)
    box("Metal2", 2.5 * pitch_x - 0.2, feed + 1.13, 38.9, feed + 1.43)
    via("Metal2", "Metal3", centre, feed + 1.28)
    for net, column, pin in (("BP", 3.5, "CP"), ("BN", 5.5, "CN")):
        x = column * pitch_x
        cell.pcell("cmim", x - 3.65, feed + 2.6, w="7.3u", l="7.3u")
        via("Metal3", "Metal5", x, feed + 2.25)
        cell.pin("TopMetal1", pin, x - 3.0, feed + 8.0, x + 3.0, north)

    # add the reference emitter resistor and the IDET bypass
    box("Metal3", 0.5 * pitch_x - 0.15, 0.0, 0.5 * pitch_x + 0.15, feed + 3.15)
    box("Metal3", 0.5 * pitch_x - 0.15, feed + 2.85, 13.03, feed + 3.15)
    cell.pcell("rppd", 12.6, feed + 1.0, rotation=1, w="4u", l="12.2u", b="0")
    via("Metal1", "Metal3", 12.88, feed + 3.0)
    via("Metal1", "Metal3", 0.12, feed + 3.0)
    box("Metal3", west, feed + 2.85, 0.27, feed + 3.15)
    cell.pcell("cmim", 41.0, feed + 0.3, w="10u", l="10u")
    top_plate(38.38, feed + 0.26, 43.0, feed + 3.2, "Metal2", 39.2, feed + 1.28)
    box("Metal2", 38.9, feed + 1.13, 39.4, feed + 1.43)
    box("Metal5", 40.4, feed + 3.0, 56.8, feed + 5.0)
    box("Metal2", 56.0, -16.0, 56.8, feed + 6.0)
    cell.via("Metal2", "Metal5", 56.1, feed + 3.2, 56.7, feed + 4.8)

    # degenerate and bypass the emitters, detector to the west and replica to the east
    for side in (-1, 1):
        mirror = (lambda x: x) if side < 0 else (lambda x: 2 * centre - x)
        resistor = mirror(7.5) if side < 0 else mirror(15.5)
        cell.pcell("rppd", resistor, -14.33, w="8u", l="9.6u", b="0")
        spine = mirror(8.7)
        emitter = "ED" if side < 0 else "ER"
        box("Metal3", spine - 0.15, -4.45, spine + 0.15, low[emitter])
        via("Metal3", "Metal4", spine, low[emitter])
        box("Metal1", resistor + 0.02, -15.7, resistor + 7.98, -14.46)
        cell.via("Metal1", "Metal2", resistor + 0.1, -16.0, resistor + 7.9, -15.4)
        cap = mirror(-2.75) if side < 0 else mirror(5.25)
        cell.pcell("cmim", cap, -13.0, w="8u", l="8u")
        box("Metal5", cap - 0.6, -16.0, cap + 8.6, -13.6)
        cell.via("Metal2", "Metal5", cap, -16.0, cap + 8.0, -15.4)
        top_plate(min(mirror(3.0), mirror(9.52)), -6.5, max(mirror(3.0), mirror(9.52)), -3.63, "Metal1", spine, -4.45)

        # stack the cascode on XD or XR and take its collector down to the mirror
        x = mirror(3.5 * pitch_x)
        cell.kit_cell("npn13G2", x, -8.5)
        collector = "XD" if side < 0 else "XR"
        box("Metal3", x - 0.15, -8.6, x + 0.15, low[collector])
        via("Metal3", "Metal4", x, low[collector])
        via("Metal2", "Metal3", x, -8.5)
        tap = mirror(21.0)
        via("Metal1", "Metal3", tap, -7.37)
        drop = mirror(23.15)
        box("Metal3", min(tap, drop) - 0.15, -7.52, max(tap, drop) + 0.15, -7.22)
        box("Metal3", drop - 0.15, -19.95 if side < 0 else -19.1, drop + 0.15, -7.22)
        via("Metal2", "Metal3", drop, -19.8 if side < 0 else -19.0)
        via("Metal1", "Metal4", x, -9.64)
    box("Metal4", 3.5 * pitch_x - 0.2, -9.79, 40.2, -9.49)

    # interleave xmr with xmc and xmd with xmo, both in common centroid, then the xmcb diode
    layer_oxide = cell.layout.layer(44, 0)
    cell.top.shapes(layer_oxide).insert(db.DBox(7.4, -28.7, 57.3, -16.9))
    box("NWell", 7.4, -28.7, 57.3, -16.9)
    layer_implant = cell.layout.layer(14, 0)
    cell.top.shapes(layer_implant).insert(db.DBox(7.92, -21.4, 44.28, -17.6))
    cell.top.shapes(layer_implant).insert(db.DBox(45.82, -24.4, 53.34, -17.6))
    box("Metal2", 7.8, -20.8, east - 1.0, -20.4)
    via("Metal2", "Metal3", east - 1.0, -20.6)
    box("Metal2", 8.1, -20.0, 53.2, -19.6)
    box("Metal2", 8.1, -19.2, 44.1, -18.8)
    box("Metal1", 8.1, -17.77, 44.1, -17.51)
    for i, name in enumerate("RCRRCCRRCR"):
        x = 8.1 + 3.66 * i
        cell.pcell("pmosHV", x, -21.0, w="6u", l="1u", ng="2")
        gate_contacts(x, -17.8, (0.34, 1.72), 1.0)
        via("Metal1", "Metal2", x + 0.15, -20.6)
        via("Metal1", "Metal2", x + 2.91, -20.6)
        via("Metal1", "Metal2", x + 1.53, -19.0 if name == "R" else -19.8)
        if i < 9:
            box("Metal1", x + 3.21, -19.2, x + 3.51, -17.51)
            via("Metal1", "Metal2", x + 3.36, -19.0)
            cell.pcell("ntap1", x + 2.86, -25.0, w="1u", l="1u")
            via("Metal1", "Metal2", x + 3.36, -24.5)
            box("Metal2", x + 3.21, -24.6, x + 3.51, -20.4)
    box("Metal1", 46.0, -17.77, 53.16, -17.51)
    box("Metal2", 46.0, -23.2, 53.2, -22.8)
    for i, name in enumerate("DOD"):
        x = 46.0 + 2.6 * i
        cell.pcell("pmosHV", x, -24.0, w="12u", l="0.45u", ng="2")
        gate_contacts(x, -17.8, (0.34, 1.17), 0.45)
        via("Metal1", "Metal2", x + 0.15, -20.6)
        via("Metal1", "Metal2", x + 1.81, -20.6)
        via("Metal1", "Metal2", x + 0.98, -19.8 if name == "D" else -23.0)
        if i < 2:
            box("Metal1", x + 2.13, -19.95, x + 2.43, -17.51)
            via("Metal1", "Metal2", x + 2.28, -19.8)
    x = 54.5
    cell.pcell("pmosHV", x, -28.0, w="20u", l="0.5u", ng="2")
    gate_contacts(x, -17.8, (0.34, 1.22), 0.5)
    box("Metal1", x + 0.1, -17.77, x + 1.96, -17.51)
    box("Metal1", x + 0.93, -18.05, x + 1.13, -17.51)
    via("Metal1", "Metal2", x + 0.15, -20.6)
    via("Metal1", "Metal2", x + 1.91, -20.6)
    via("Metal1", "Metal2", x + 1.03, -27.5)

    # turn the cascode bias chain so that its terminals face north
    cell.pcell("rppd", 31.3, -30.8, rotation=2, w="0.5u", l="30u", b="0", NumberOfSegments="16")
    cell.pcell("rppd", 38.7, -30.8, rotation=2, w="0.5u", l="18u", b="0", NumberOfSegments="4")
    via("Metal1", "Metal3", 1.05, -30.52)
    box("Metal3", west, -30.7, 1.2, -30.35)
    box("Metal1", 30.82, -30.67, 32.68, -30.37)
    via("Metal1", "Metal4", 32.45, -30.52)
    box("Metal4", 32.3, -30.67, 41.85, -30.37)
    box("Metal4", 39.9, -30.67, 40.2, -9.49)
    via("Metal1", "Metal2", 38.45, -30.52)
    box("Metal2", 38.3, -30.67, 38.6, -27.3)
    box("Metal2", 38.3, -27.7, 55.68, -27.3)
    cell.pcell("cmim", 43.0, -41.0, w="10u", l="10u")
    top_plate(40.88, -32.8, 45.0, -29.7, "Metal4", 41.7, -30.52)
    box("Metal5", 42.4, -45.0, 53.6, -41.6)
    cell.via("Metal2", "Metal5", 42.6, -45.0, 52.2, -44.2)
    box("Metal2", 42.6, -45.0, 54.2, -44.2)
    box("Metal2", 53.4, -64.5, 54.2, -44.2)

    # load DET and bring it to the south edge
    cell.pcell("rppd", 56.6, -30.8, rotation=2, w="2u", l="30u", b="0")
    box("Metal3", 52.75, south, 53.05, -22.85)
    via("Metal2", "Metal3", 52.9, -23.0)
    via("Metal1", "Metal3", 55.6, -30.52)
    box("Metal3", 52.75, -30.67, 55.75, -30.37)
    via("Metal1", "Metal2", 55.6, -61.08)
    box("Metal2", 55.45, -64.5, 55.75, -61.0)
    cell.pin("Metal3", "DET", 52.6, south, 53.2, south + 1.0)

    # switch IDET and DET to VSS from DET_OFF
    for x, width, drain, net_x in ((36.0, 2.0, -53.0, 26.1), (46.0, 1.0, -52.5, 52.9)):
        cell.pcell("nmosHV", x, -52.0 - width, w=f"{width}u", l="0.45u", ng="1")
        gate_contacts(x, -51.8, (0.34,), 0.45)
        via("Metal1", "Metal2", x + 0.98, drain)
        box("Metal2", min(x + 0.85, net_x - 0.15), drain - 0.15, max(x + 1.13, net_x + 0.15), drain + 0.15)
        via("Metal2", "Metal3", net_x, drain)
        cell.pcell("ptap1", x - 0.35, -56.0 + (2.0 - width), w="1u", l="1u")
        box("Metal1", x + 0.07, -55.2 + (2.0 - width), x + 0.23, -52.0 - width)
        via("Metal1", "Metal2", x + 0.15, -55.5 + (2.0 - width))
        box("Metal2", x, -64.5, x + 0.3, -55.4 + (2.0 - width))
    box("Metal1", 36.3, -51.77, 46.85, -51.51)
    via("Metal1", "Metal3", 40.0, -51.64)
    box("Metal3", 39.85, south, 40.15, -51.5)
    cell.pin("Metal3", "DET_OFF", 39.7, south, 40.3, south + 1.0)
    return cell


DRAWN = {
    "eurypa_pair": draw_pair,
    "eurypa_varactor": draw_varactor,
    "eurypa_pump_switch": draw_pump_switch,
    "eurypa_bias": draw_bias,
    "eurypa_detector": draw_detector,
}

# floorplan of the core: where each cell's origin sits, in um, and whether it is mirrored in y
# The varactors sit over the collector ports, the detector above them with its taps turned down,
# the switch beside the varactors' P and the bias mirror beside the cascode bases. The coils,
# the tank and the input and output networks lie outside the core.
FLOORPLAN = {
    "eurypa_pair": (0.0, 0.0, False),
    "eurypa_varactor": (90.4, 57.0, False),
    "eurypa_pump_switch": (38.0, 57.0, False),
    "eurypa_detector": (64.3, 153.5, True),
    "eurypa_bias": (-165.0, 25.0, False),
}
WIRES = [
    ("eurypa_pair", "CP", "eurypa_varactor", "CP"),
    ("eurypa_pair", "CN", "eurypa_varactor", "CN"),
    ("eurypa_pair", "CP", "eurypa_detector", "CP"),
    ("eurypa_pair", "CN", "eurypa_detector", "CN"),
    ("eurypa_varactor", "P", "eurypa_pump_switch", "P"),
    ("eurypa_bias", "VCAS", "eurypa_pair", "CAS"),
]


def draw_floorplan():
    """Place the drawn cells as the floorplan has them, with no wiring, and print the RF wires' lengths."""
    layout = db.Layout()
    layout.dbu = 0.001
    core = layout.create_cell("eurypa_core")
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    ports = {}
    for name, (x, y, mirrored) in FLOORPLAN.items():
        layout.read(str(OUT / f"{name}.gds"), options)
        cell = layout.cell(name)
        placement = db.DTrans(0, mirrored, x, y)
        core.insert(db.DCellInstArray(cell.cell_index(), placement))

        # note where each port lands
        for index in layout.layer_indexes():
            if layout.get_info(index).datatype != 25:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    ports[(name, shape.text.string)] = placement * shape.dtext.trans.disp.to_p()
    layout.write(str(OUT / "eurypa_core.gds"))
    print(f"wrote {(OUT / 'eurypa_core.gds').relative_to(ROOT)}")

    # measure each wire as a Manhattan route between port centres
    for first, first_port, second, second_port in WIRES:
        a, b = ports[(first, first_port)], ports[(second, second_port)]
        print(f"{first}.{first_port} to {second}.{second_port}: {abs(a.x - b.x) + abs(a.y - b.y):.1f} um")
    return layout, core


def picture(path):
    """A PNG of the floorplan, device labels hidden."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(OUT / "eurypa_core.gds"), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(path), 1200, 800)
    print(f"wrote {path}")


# draw each cell in turn, or those named by -rd cells=a,b, then the floorplan and its picture (-rd png=file)
chosen = globals().get("cells", "") or ",".join(DRAWN)
for name in chosen.split(","):
    DRAWN[name]().write()
if set(DRAWN) <= {path.stem for path in OUT.glob("*.gds")}:
    draw_floorplan()
if globals().get("png"):
    picture(ROOT / png)
