"""Row template shared by every CORDIAL cell generator.

PDKMaster (with c4m-pdk-ihpsg13g2) holds the technology and draws the
shapes on the process layers; klayout.db adds the kit's boundary layer and
the port texts, checks the NWell island rules and writes the GDS.
"""

import math
import os
from pathlib import Path

import klayout.db as kdb
from c4m.pdk import ihpsg13g2
from pdkmaster.technology import geometry as geo
from pdkmaster.io.klayout import export as pdkexport

import rows

tech = ihpsg13g2.tech
prims = tech.primitives
DBU = 0.001


class TemplateError(ValueError):
    pass


def _um(value):
    return round(value / tech.grid) * tech.grid


def _box(x0, y0, x1, y1):
    return kdb.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU))


def check_island(island, vdd_nwell, width):
    """Raise TemplateError unless every island polygon keeps the row rules.

    island and vdd_nwell are klayout.db Regions in database units of 1 nm.
    """
    low, high = (round(v / DBU) for v in rows.ISLAND_Y)
    edge = round(rows.ISLAND_EDGE_CLEARANCE / DBU)
    clearance = round(rows.ISLAND_NWELL_CLEARANCE / DBU)
    right = round(width / DBU)
    for polygon in island.merged().each():
        box = polygon.bbox()
        if box.bottom < low or box.top > high:
            raise TemplateError(
                f"island y {box.bottom * DBU:.3f}..{box.top * DBU:.3f} leaves"
                f" {rows.ISLAND_Y[0]}..{rows.ISLAND_Y[1]}")
        if box.left < edge or right - box.right < edge:
            raise TemplateError(
                f"island x {box.left * DBU:.3f}..{box.right * DBU:.3f} is closer"
                f" than {rows.ISLAND_EDGE_CLEARANCE} to a cell edge")
        near = kdb.Region(polygon).separation_check(
            vdd_nwell, clearance, False, kdb.Metrics.Euclidian)
        if not near.is_empty():
            raise TemplateError(
                f"island at x {box.left * DBU:.3f} is closer than"
                f" {rows.ISLAND_NWELL_CLEARANCE} to VDD NWell")
        if not (kdb.Region(polygon) & vdd_nwell).is_empty():
            raise TemplateError("island overlaps VDD NWell")


def check_edge_strips(vdd_nwell, width):
    """Raise TemplateError unless VDD NWell keeps the kit's profile at both cell edges."""
    ext = rows.NWELL_EDGE_EXTENSION
    strip = rows.NWELL_EDGE_STRIP_END
    y0, y1 = rows.VDD_NWELL_Y
    for side, box in (("left", (-ext, y0, strip, y1)), ("right", (width - strip, y0, width + ext, y1))):
        if not (kdb.Region(_box(*box)) - vdd_nwell).is_empty():
            raise TemplateError(f"VDD NWell does not fill the {side} edge strip {box}")
    if strip + ext < prims["NWell"].min_width:
        raise TemplateError("edge strip narrower than the NWell minimum width")


def check_pin(name, x0, y0, x1, y1):
    """Raise TemplateError unless a signal pin sits in the pin band over a track line."""
    if y0 < rows.PIN_BAND_Y[0] - 1e-9 or y1 > rows.PIN_BAND_Y[1] + 1e-9:
        raise TemplateError(f"pin {name} y {y0}..{y1} leaves the pin band")
    via_half = prims["Via1"].width / 2
    lines = [rows.TRACK_PITCH * k for k in range(1, 200)]
    if not any(x0 + via_half - 1e-9 <= x <= x1 - via_half + 1e-9 for x in lines):
        raise TemplateError(f"pin {name} covers no Metal2 track line with room for Via1")


class RowCell:
    """One cell on the row template; generators add their devices and wires."""

    def __init__(self, name, sites):
        if sites < 1 or int(sites) != sites:
            raise TemplateError(f"{name}: width must be a whole number of sites")
        self.name = name
        self.sites = int(sites)
        self.width = _um(self.sites * rows.SITE_WIDTH)
        self.layout = ihpsg13g2.layoutfab.new_layout()
        self.labels = []
        self.island_boxes = []
        self.vdd_nwell_boxes = []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        shape = geo.Rect(left=_um(x0), bottom=_um(y0), right=_um(x1), top=_um(y1))
        self.layout.add_shape(layer=prims[layer], net=net, shape=shape)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    # rails, ties and implants

    def rails(self):
        width = self.width
        for net, (y0, y1) in (("VSS", rows.VSS_RAIL_Y), ("VDD", rows.VDD_RAIL_Y)):
            self.rect("Metal1", 0, y0, width, y1)
            self.rect("Metal1.pin", 0, y0, width, y1)
            self.label("Metal1.text", net, width / 2, (y0 + y1) / 2)

    def substrate_tie(self):
        width = self.width
        self.rect("Activ", 0, rows.SUBSTRATE_TIE_Y[0], width, rows.SUBSTRATE_TIE_Y[1])
        ext = rows.IMPLANT_EDGE_EXTENSION
        bottom, top = rows.SUBSTRATE_TIE_PSD_Y

        # A 1-site cell alone is short of the pSD minimum area. Its tie implant reaches further
        # past both edges, where every row neighbour has the same implant, because growing it
        # upwards comes within 0.18 of a neighbour's n+ Activ (rule pSD.d).
        least = prims["pSD"].min_area / (top - bottom)
        if width + 2 * ext < least:
            ext = math.ceil((least - width) / 2 / tech.grid - 1e-6) * tech.grid
        self.rect("pSD", -ext, bottom, width + ext, top)
        self._contacts(0, width, sum(rows.SUBSTRATE_TIE_Y) / 2)

    def well_tie(self, spans):
        """Well tie under the VDD rail, only over the x spans that have VDD NWell below."""
        for x0, x1 in spans:
            self.rect("Activ", x0, rows.WELL_TIE_Y[0], x1, rows.WELL_TIE_Y[1])
            self._contacts(x0, x1, sum(rows.WELL_TIE_Y) / 2)

    def _contacts(self, x0, x1, y):
        size = rows.TIE_CONT_SIZE
        for x in rows.tie_contact_xs(self.width):
            if x - size / 2 >= x0 and x + size / 2 <= x1:
                self.rect("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vdd_nwell(self, x0=None, x1=None, y0=None):
        """VDD NWell from y0 (default the row's 1.75) up past the VDD rail."""
        ext = rows.NWELL_EDGE_EXTENSION
        x0 = -ext if x0 is None else x0
        x1 = self.width + ext if x1 is None else x1
        y0 = rows.VDD_NWELL_Y[0] if y0 is None else y0
        self.rect("NWell", x0, y0, x1, rows.VDD_NWELL_Y[1])
        self.vdd_nwell_boxes.append((x0, y0, x1, rows.VDD_NWELL_Y[1]))

    def pmos_implant(self, x0=None, x1=None):
        ext = rows.IMPLANT_EDGE_EXTENSION
        x0 = -ext if x0 is None else x0
        x1 = self.width + ext if x1 is None else x1
        self.rect("pSD", x0, rows.PMOS_PSD_Y[0], x1, rows.PMOS_PSD_Y[1])

    def vddl_track(self):
        y0, y1 = rows.VDDL_TRACK_Y
        self.rect("Metal2", 0, y0, self.width, y1)
        self.rect("Metal2.pin", 0, y0, self.width, y1)
        self.label("Metal2.text", "VDDL", self.width / 2, (y0 + y1) / 2)

    def island(self, x0, y0, x1, y1):
        self.rect("NWell", x0, y0, x1, y1)
        self.island_boxes.append((x0, y0, x1, y1))

    def signal_pin(self, name, x0, y0, x1, y1):
        check_pin(name, x0, y0, x1, y1)
        self.rect("Metal1", x0, y0, x1, y1)
        self.rect("Metal1.pin", x0, y0, x1, y1)
        self.label("Metal1.text", name, (x0 + x1) / 2, (y0 + y1) / 2)

    def frame(self):
        """The plain row: rails, both ties, full-width VDD NWell and pSD, the VDDL track."""
        self.rails()
        self.substrate_tie()
        self.vdd_nwell()
        self.pmos_implant()
        self.well_tie([(0, self.width)])
        self.vddl_track()

    # output

    def to_klayout(self):
        layout = kdb.Layout()
        layout.dbu = DBU
        cell = layout.create_cell(self.name)
        pdkexport.export2db(
            self.layout, pya_layout=layout, pya_cell=cell,
            gds_layers=ihpsg13g2.gds_layers, merge=True)

        boundary = layout.layer(*rows.GDS["prBoundary"])
        cell.shapes(boundary).insert(_box(0, 0, self.width, rows.ROW_HEIGHT))
        for layer, text, x, y in self.labels:
            index = layout.layer(*rows.GDS[layer])
            cell.shapes(index).insert(kdb.Text(text, round(x / DBU), round(y / DBU)))

        island = kdb.Region()
        for box in self.island_boxes:
            island.insert(_box(*box))
        vdd_nwell = kdb.Region()
        for box in self.vdd_nwell_boxes:
            vdd_nwell.insert(_box(*box))
        check_edge_strips(vdd_nwell.merged(), self.width)
        check_island(island, vdd_nwell.merged(), self.width)
        return layout

    def write(self, folder):
        layout = self.to_klayout()
        path = Path(folder) / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        layout.write(str(path), options)
        return path


def gds_folder():
    return Path(os.environ.get("CORDIAL_GDS", "build/gds"))
