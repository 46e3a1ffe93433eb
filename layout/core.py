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
    cell.pcell("rppd", 34.7, -30.8, rotation=2, w="0.5u", l="18u", b="0", NumberOfSegments="2")
    via("Metal1", "Metal3", 1.05, -30.52)
    box("Metal3", west, -30.7, 1.2, -30.35)
    box("Metal1", 30.82, -30.67, 32.68, -30.37)
    via("Metal1", "Metal4", 32.45, -30.52)
    box("Metal4", 32.3, -30.67, 41.85, -30.37)
    box("Metal4", 39.9, -30.67, 40.2, -9.49)
    via("Metal1", "Metal2", 34.45, -30.52)
    box("Metal2", 34.3, -30.67, 34.6, -27.3)
    box("Metal2", 34.3, -27.7, 55.68, -27.3)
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
    for x, width, drain, net_x in ((36.0, 2.0, -51.0, 26.1), (46.0, 1.0, -50.5, 52.9)):
        cell.pcell("nmosHV", x, -50.0 - width, w=f"{width}u", l="0.45u", ng="1")
        gate_contacts(x, -49.8, (0.34,), 0.45)
        via("Metal1", "Metal2", x + 0.98, drain)
        box("Metal2", min(x + 0.85, net_x - 0.15), drain - 0.15, max(x + 1.13, net_x + 0.15), drain + 0.15)
        via("Metal2", "Metal3", net_x, drain)
        cell.pcell("ptap1", x - 0.35, -54.0 + (2.0 - width), w="1u", l="1u")
        box("Metal1", x + 0.07, -53.2 + (2.0 - width), x + 0.23, -50.0 - width)
        via("Metal1", "Metal2", x + 0.15, -53.5 + (2.0 - width))
        box("Metal2", x, -64.5, x + 0.3, -53.4 + (2.0 - width))
    box("Metal1", 36.3, -49.77, 46.85, -49.51)
    via("Metal1", "Metal3", 40.0, -49.64)
    box("Metal3", 39.85, south, 40.15, -49.5)
    cell.pin("Metal3", "DET_OFF", 39.7, south, 40.3, south + 1.0)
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
