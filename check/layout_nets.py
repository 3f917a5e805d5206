# ----------------------------------------------------------------------------
# layout_nets.py     SG13G2 layers and flat connectivity of a cell
# ----------------------------------------------------------------------------

import collections
import os

import klayout.db as db

KIT_DEVICE = "npn13G2"

# Minimum widths of the kit's DRC rules Act.a and M1.a, in um. Two shapes
# that meet over less than this are not joined by the check.
ACTIV_MIN = 0.15
METAL1_MIN = 0.16

# The kit's npn13G2 draws its pSD outline 0.90 um outside its TRANS marker
# on every side. The outline is the extent that a ring must enclose.
NPN_MARGIN = 0.90

# The kit's rppd draws pSD 0.18 um outside its GatPoly, heads included.
RPPD_MARGIN = 0.18

# ---- layers ----------------------------------------------------------------

DRAWN = {
    "activ":     (1, 0),
    "gatpoly":   (5, 0),
    "cont":      (6, 0),
    "res":       (24, 0),
    "trans":     (26, 0),
    "emwind":    (33, 0),
    "polyres":   (128, 0),
    "salblock":  (28, 0),
    "extblock":  (111, 0),
    "nsd":       (7, 0),
    "nsd_block": (7, 21),
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "psd":       (14, 0),
    "via1":      (19, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "nwell":     (31, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
    "topvia2":   (133, 0),
    "topmetal2": (134, 0),
}

TEXTS = {
    (8, 25):   "metal1",
    (10, 25):  "metal2",
    (30, 25):  "metal3",
    (50, 25):  "metal4",
    (67, 25):  "metal5",
    (126, 25): "topmetal1",
    (134, 25): "topmetal2",
}

CUTS = ("cont", "via1", "via2", "via3", "via4", "topvia1", "topvia2")

# lower conductor, cut, upper conductor
STACK = (
    ("ptap",      "cont",    "metal1"),
    ("ntap",      "cont",    "metal1"),
    ("diff",      "cont",    "metal1"),
    ("poly",      "cont",    "metal1"),
    ("metal1",    "via1",    "metal2"),
    ("metal2",    "via2",    "metal3"),
    ("metal3",    "via3",    "metal4"),
    ("metal4",    "via4",    "metal5"),
    ("metal5",    "topvia1", "topmetal1"),
    ("topmetal1", "topvia2", "topmetal2"),
)


class LayoutError(Exception):
    pass


# ---- reading ---------------------------------------------------------------

def load(path, cell_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no such file: {path}")
    if not os.access(path, os.R_OK):
        raise LayoutError(f"cannot read {path}: permission denied")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown error"
        raise LayoutError(f"cannot read {path}: {reason}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"cell {cell_name} is not in {path}")
    return layout, cell


def is_kit_device(cell):
    # KLayout renames a cell that clashes on a merged read to npn13G2$1
    return cell.name == KIT_DEVICE or cell.name.startswith(KIT_DEVICE + "$")


def devices(layout, cell):
    """Every kit npn13G2 below cell, as (transformation in um, its cell)."""
    targets = [other.cell_index() for other in layout.each_cell()
               if is_kit_device(other)]
    if not targets:
        return []
    found = []
    iterator = cell.begin_instances_rec()
    iterator.targets = targets
    while not iterator.at_end():
        found.append((iterator.dtrans() * iterator.inst_dtrans(),
                      iterator.inst_cell()))
        iterator.next()
    return found


# ---- connectivity ----------------------------------------------------------

Label = collections.namedtuple("Label", "text conductor point")

# Centre, outline and body box in um, heads from the bottom left
Resistor = collections.namedtuple("Resistor", "centre outline body heads")
Head = collections.namedtuple("Head", "net point contacted")


class Nets:
    """Flat nets of one cell, from diffusion up to TopMetal2.

    Substrate ties are not joined through the substrate, so a ring counts as
    tied only through its own contacts and metal.
    """

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.regions = {}
        for name, (number, datatype) in DRAWN.items():
            self.regions[name] = self._flat(number, datatype)

        # diffusion kinds, after the kit's LVS derivations
        region = self.regions
        activ = region["activ"] - region["gatpoly"]
        region["ptap"] = (activ & region["psd"]) - region["nwell"]
        region["ntap"] = ((activ & region["nwell"]) - region["psd"]) - region["nsd_block"]
        region["diff"] = (activ - region["ptap"]) - region["ntap"]

        # GatPoly under a resistor marker is a resistor body, no conductor
        region["poly"] = region["gatpoly"] - region["polyres"] - region["res"]

        self.extractor = db.LayoutToNetlist(cell.name, layout.dbu)
        names = sorted({name for layers in STACK for name in layers} | {"nwell"})
        for name in names:
            self.extractor.register(region[name], name)
            self.extractor.connect(region[name])
        for lower, cut, upper in STACK:
            self.extractor.connect(region[lower], region[cut])
            self.extractor.connect(region[cut], region[upper])
        self.extractor.connect(region["ntap"], region["nwell"])
        self.extractor.extract_netlist()

    def _flat(self, number, datatype):
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def region(self, name):
        return self.regions[name]

    def net_at(self, conductor, point):
        """Cluster id of the net on conductor at point (um), or None."""
        net = self.extractor.probe_net(self.regions[conductor], point)
        if net is None:
            return None
        return net.cluster_id

    def labels(self):
        """Texts of the cell's own x/25 layers, not those of its subcells."""
        found = []
        for (number, datatype), conductor in TEXTS.items():
            index = self.layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    text = shape.dtext
                    found.append(Label(text.string, conductor,
                                       db.DPoint(text.x, text.y)))
        return found

    def tie_pieces(self):
        """Contacted tie diffusion, one drawn polygon per piece that holds
        together over at least the minimum Activ width, and whether that
        piece closes around a hole.  Every kit npn13G2 carries an
        uncontacted Activ/pSD ring of its own, which is no guard ring."""
        tie = self.regions["ptap"].merged()
        shrink = under_half(ACTIV_MIN, self.layout.dbu)
        pieces = tie.sized(-shrink).merged().overlapping(self.regions["cont"])
        found = []
        for piece in pieces.each():
            drawn = (db.Region(piece).sized(shrink) & tie).merged()
            polygon = max(drawn.each(), key=lambda part: part.area())
            found.append((polygon, piece.holes() > 0))

        # numbered from the left, then from the bottom, so that a listing
        # does not depend on the order of the merge
        found.sort(key=lambda item: (item[0].bbox().left, item[0].bbox().bottom))
        return found

    def tie_loops(self):
        """Drawn polygons of the contacted tie pieces that close a loop."""
        return [polygon for polygon, loop in self.tie_pieces() if loop]

    # ---- devices -----------------------------------------------------------

    def emitters(self):
        """npn13G2 emitter windows found by layers, each with the outline of
        its device in um."""
        region = self.regions
        trans = region["trans"].merged()
        found = []
        for emitter in (region["emwind"] & trans).merged().each():
            marker = trans.interacting(db.Region(emitter)).bbox()
            outline = db.CplxTrans(self.layout.dbu) * marker
            found.append((self._centre(emitter), outline.enlarged(NPN_MARGIN, NPN_MARGIN)))
        return found

    def gates(self):
        """MOS gates found by layers, each with the outline of its active
        area in um."""
        region = self.regions
        activ = region["activ"].merged()
        gate = ((region["gatpoly"] & activ) - region["polyres"] - region["res"]
                - region["trans"]).merged()
        found = []
        for polygon in gate.each():
            area = activ.interacting(db.Region(polygon)).bbox()
            found.append((self._centre(polygon),
                          db.CplxTrans(self.layout.dbu) * area))
        return found

    def resistors(self):
        """rppd bodies found by layers, after the body and port derivation
        of the kit's LVS deck, listed from the bottom left."""
        region = self.regions
        to_um = db.CplxTrans(self.layout.dbu)
        gatpoly = region["gatpoly"].merged()
        marker = (region["polyres"] & region["extblock"]
                  - region["activ"] - region["trans"] - region["emwind"])
        body = (marker & region["psd"] & region["salblock"]
                - region["nsd_block"] - region["nsd"]).merged()
        body = body.interacting(gatpoly)
        outside = gatpoly - body
        metal_cuts = region["cont"] & region["metal1"]
        found = []
        for polygon in body.each():
            extent = polygon.bbox()
            heads = []
            for head in outside.interacting(db.Region(polygon)).each():
                extent += head.bbox()
                point = to_um * inner_point(head)
                contacted = not metal_cuts.interacting(db.Region(head)).is_empty()
                heads.append(Head(self.net_at("poly", point), point, contacted))
            heads.sort(key=lambda head: (round(head.point.y, 6), round(head.point.x, 6)))
            found.append(Resistor(self._centre(polygon),
                                  (to_um * extent).enlarged(RPPD_MARGIN, RPPD_MARGIN),
                                  to_um * polygon.bbox(), heads))
        found.sort(key=lambda unit: (round(unit.centre.y, 6), round(unit.centre.x, 6)))
        return found

    def _centre(self, polygon):
        return (db.CplxTrans(self.layout.dbu) * polygon.bbox()).center()

    def label_names(self):
        """Label names of every labelled net, keyed by cluster id."""
        names = {}
        for label in self.labels():
            net = self.net_at(label.conductor, label.point)
            if net is not None:
                names.setdefault(net, set()).add(label.text)
        return names


# ---- geometry --------------------------------------------------------------

def under_half(width, dbu):
    """Just under half a width, in database units.  A region shrunk by it
    comes apart where two parts meet over less than the width, or only at a
    corner."""
    return round(width / dbu) // 2 - 1


def inner_point(polygon):
    """A point inside a polygon, the mean corner of its first trapezoid,
    which lies inside because a trapezoid is convex."""
    corners = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(round(sum(point.x for point in corners) / len(corners)),
                    round(sum(point.y for point in corners) / len(corners)))


# ---- formatting ------------------------------------------------------------

def um(value):
    # rounding first keeps -0.000 out of the listings
    return f"{round(value, 6) + 0.0:.3f}"


def where(point):
    return f"{um(point.x)} {um(point.y)}"


def count(number, noun):
    if number == 1:
        return f"{number} {noun}"
    if noun.endswith("y"):
        return f"{number} {noun[:-1]}ies"
    return f"{number} {noun}s"


def box_text(box):
    return f"{um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)}"
