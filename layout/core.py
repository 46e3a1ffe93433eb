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
