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
    cascode_low, cascode_high, cascode_middle = (ce + 1.7, ce + 2.3), (ce + 4.6, ce + 5.2), (ce + 3.2, ce + 3.7)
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

    # pick the rail that a column lands on: the P rail is low on the left for bases and
    # cascode emitters, high on the left for collectors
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

            # join the collector to the cascode emitter and tap it onto its rail
            via("Metal1", "Metal2", x - 0.8, common_emitter + 1.01, x + 0.8, common_emitter + 1.25)
            box("Metal2", x - 0.6, common_emitter + 1.03, x + 0.6, common_base - 0.5)
            landing = rail(cascode_low, cascode_high, positive, side)
            via("Metal2", "Metal3", x - 0.6, y + landing[0], x + 0.6, y + landing[1])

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

    # draw the cascode emitter rails and join them row to row at both ends
    for y in rows:
        low, high, middle = [(y + a, y + b) for a, b in (cascode_low, cascode_high, cascode_middle)]
        swapped_rails("Metal3", "Metal4", low, high, middle, 0.3, 0.7, 0.6, left - 3.0, right + 3.0)
    for end, sign in ((left, -1), (right, 1)):
        for level, offset in ((cascode_low, 0.4), (cascode_high, 1.8)):
            box("Metal4", end + sign * offset, rows[0] + level[0], end + sign * (offset + 0.8), rows[1] + level[1])
            for y in rows:
                via("Metal3", "Metal4", end + sign * offset, y + level[0], end + sign * (offset + 0.8), y + level[1])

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
    return cell


def draw_pump_switch():
    cell = Cell("eurypa_pump_switch")
    return cell


def draw_bias():
    cell = Cell("eurypa_bias")
    return cell


def draw_detector():
    cell = Cell("eurypa_detector")
    return cell


DRAWN = {
    "eurypa_pair": draw_pair,
    "eurypa_varactor": draw_varactor,
    "eurypa_pump_switch": draw_pump_switch,
    "eurypa_bias": draw_bias,
    "eurypa_detector": draw_detector,
}

# draw each cell in turn, or those named by -rd cells=a,b
chosen = globals().get("cells", "") or ",".join(DRAWN)
for name in chosen.split(","):
    DRAWN[name]().write()
