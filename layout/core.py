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
    return cell


def draw_varactor():
    cell = Cell("eurypa_varactor")

    # mirror every shape about the axis x = 0
    def both(layer, u1, y1, u2, y2):
        cell.box(layer, -u2, y1, -u1, y2)
        cell.box(layer, u1, y1, u2, y2)

    # varactor nmos, gate strap on top and P comb below
    inner, finger = 1.4, 0.51
    for x in (-inner - 8.46, inner):
        cell.pcell("nmos", x, 0, w="32u", l="0.13u", ng=16)
    both("GatPoly", inner + 0.24, 2.18, inner + 8.22, 2.48)
    for k in range(16):
        u = inner + 0.405 + finger * k
        both("Cont", u - 0.08, 2.25, u + 0.08, 2.41)
    both("Metal1", inner + 0.27, 2.2, inner + 8.19, 2.46)
    cell.box("Metal1", -inner - 8.39, -0.5, inner + 8.39, 0)

    # P up to TopMetal1 on the axis, out at the bottom
    cell.box("Metal1", -0.8, -0.5, 0.8, 1.0)
    cell.via("Metal1", "TopMetal1", -0.8, 0.2, 0.8, 1.8)
    cell.pin("TopMetal1", "P", -0.82, -2.0, 0.82, 1.82)

    # substrate tie row under both devices
    cell.pcell("ptap1", -10.5, -1.4, w="21u", l="0.5u")
    cell.pin("Metal1", "VSS", -10.28, -1.28, -8.0, -1.02)

    # gate strap up to the coupling cap plate
    for x in (-inner - 8.2, inner + 0.4):
        cell.via("Metal1", "Metal5", x, 2.23, x + 7.8, 2.43)
    both("Metal5", inner + 0.3, 2.23, inner + 8.16, 3.2)
    for x in (-17.2, 1.2):
        cell.pcell("cmim", x, 3.6, w="16u", l="16u")
    cell.pin("TopMetal1", "CP", -20.0, 9.6, -16.0, 13.6)
    cell.pin("TopMetal1", "CN", 16.0, 9.6, 20.0, 13.6)

    # gate feed from VVAR along the outer edges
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

    # DC block, P on its top plate
    cell.pcell("cmim", 0.6, 0.6, w="26u", l="26u")
    cell.pin("TopMetal1", "P", 11.6, -1.0, 15.6, 2.0)

    # switch above the block, drains down to SWD and sources up to VSS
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

    # gate strap over the finger ends
    cell.box("GatPoly", x0 + 0.24, y0 + 2.18, x0 + 7.71, y0 + 2.48)
    for k in range(15):
        u = x0 + 0.405 + finger * k
        cell.box("Cont", u - 0.08, y0 + 2.25, u + 0.08, y0 + 2.41)
    cell.box("Metal1", 17.23, y0 + 2.2, x0 + 7.68, y0 + 2.46)

    # substrate tie and VSS bar above the gate
    cell.pcell("ptap1", x0 - 0.2, y0 + 2.8, w="8.35u", l="0.5u")
    cell.via("Metal1", "Metal2", x0, y0 + 2.92, x0 + 8.0, y0 + 3.18)
    cell.pin("Metal2", "VSS", x0 - 0.2, y0 + 2.75, 28.5, y0 + 3.35)

    # gate feed from PUMP_OFF, out on the left edge
    cell.pcell("rppd", 17.1, 30.28, rotation=1, w="0.5u", l="9.6u")
    cell.via("Metal1", "Metal2", 7.07, 30.3, 7.37, 30.76)
    cell.pin("Metal2", "PUMP_OFF", 0, 30.3, 7.37, 30.76)

    # DC hold from SWD to VSS beside the block
    cell.pcell("rppd", 28.0, 6.0, w="0.5u", l="20u")
    cell.via("Metal1", "Metal5", 26.8, 5.3, 27.7, 6.15)
    cell.box("Metal1", 27.5, 5.57, 28.1, 5.87)
    cell.box("Metal1", 28.02, 26.13, 28.48, y0 + 3.3)
    cell.via("Metal1", "Metal2", 28.02, y0 + 2.8, 28.48, y0 + 3.3)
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
