"""cordial_tiehi_vddl: constant 1 at the VDDL level, with no island.

Floorplan, left to right. Upper half, in the VDD NWell: MP1 with its VDDL column at the left end
and Y beside it, then MP0. Lower half: MN1 and the diode MN0 on one strip, MN0's gate in line
with MP0's, so TD is one straight poly line. The VDDL column of MP1 drops in Metal1 onto a Via1
on the VDDL track, left of the NMOS strip. Gate landings sit just above the NMOS strip.

Every width and length comes from SIZES, and the cell width follows.
"""

import math

import devices as dev
import rows
from devices import Strip, device_items, grid, via1
from template import RowCell, TemplateError

NAME = "cordial_tiehi_vddl"
MAX_SITES = 6

# w and l in um, from doc/spec.rst (Tie cell); one finger each
SIZES = {
    "MN0": {"w": 0.30, "l": 0.13},
    "MP0": {"w": 0.30, "l": 0.13},
    "MN1": {"w": 0.30, "l": 0.13},
    "MP1": {"w": 1.00, "l": 0.13},
}

# strip edges: NMOS Activ bottom, PMOS Activ top
NMOS_BOTTOM = 0.50
PMOS_TOP = 3.18
EDGE_MARGIN = 0.20

PAD = dev.CONT + 2 * dev.CONT_POLY_ENCLOSURE
# Via1 landing on the VDDL track: half width of its Metal1 and its reach above and below the via
VIA_SIDE = dev.VIA1 / 2 + 0.01
VIA_REACH = 0.12


def _check_sizes(sizes):
    if set(sizes) != set(SIZES):
        raise TemplateError(f"sizes must name exactly {', '.join(SIZES)}")
    for name, size in sizes.items():
        if set(size) != {"w", "l"}:
            raise TemplateError(f"{name}: sizes need w and l (one finger)")


class Floorplan:
    def __init__(self, sizes):
        _check_sizes(sizes)
        self.sizes = s = sizes

        # MP1 starts where its Y column lands on the first track line past the edge margin
        mp1 = device_items("MP1", "VDDL", "Y", "TL", s["MP1"]["w"], s["MP1"]["l"], 1)
        mp0 = device_items("MP0", "VDD", "TH", "TD", s["MP0"]["w"], s["MP0"]["l"], 1, first="drain")
        y_offset = Strip("p", 0, PMOS_TOP, mp1).column("Y").centre
        self.y_track = math.ceil((EDGE_MARGIN + y_offset) / rows.TRACK_PITCH - 1e-9) * rows.TRACK_PITCH
        self.pmos = Strip("p", grid(self.y_track - y_offset), PMOS_TOP, mp1 + [("break",)] + mp0)

        # NMOS strip placed so that MN0's gate lies under MP0's
        nmos = (device_items("MN1", "VSS", "TL", "TH", s["MN1"]["w"], s["MN1"]["l"], 1, first="drain")
                + device_items("MN0", "VSS", "TD", "TD", s["MN0"]["w"], s["MN0"]["l"], 1)[1:])
        if s["MN0"]["w"] != s["MN1"]["w"]:
            raise TemplateError("MN0 and MN1 share one Activ run and need one width")
        if s["MN0"]["l"] != s["MP0"]["l"]:
            raise TemplateError("MN0 and MP0 share one poly line and need one length")
        offset = Strip("n", 0, NMOS_BOTTOM, nmos).gates["MN0.1"].x0
        self.nmos = Strip("n", grid(self.pmos.gates["MP0.1"].x0 - offset), NMOS_BOTTOM, nmos)

        self._landings()
        self._check()
        right = max(self.pmos.x1, self.nmos.x1, self.td_pad_x + PAD / 2) + EDGE_MARGIN
        self.sites = math.ceil(right / rows.SITE_WIDTH - 1e-9)
        if self.sites > MAX_SITES:
            raise TemplateError(f"{NAME} needs {self.sites} sites, more than {MAX_SITES}")
        self.width = grid(self.sites * rows.SITE_WIDTH)

    def _landings(self):
        """Place the VDDL via and the three gate landings, each as far in as the rules allow."""
        nmos, pmos = self.nmos, self.pmos
        nmos_top = nmos.runs[0][3]
        self.vddl_x = pmos.column("VDDL").centre
        track = sum(rows.VDDL_TRACK_Y) / 2
        self.via_metal = (self.vddl_x - VIA_SIDE, track - dev.VIA1 / 2 - VIA_REACH,
                          self.vddl_x + VIA_SIDE, track + dev.VIA1 / 2 + VIA_REACH)

        # landings just clear of the NMOS Activ (Gat.d for the poly, Cnt.e for the contact)
        low = grid(nmos_top + dev.POLY_CONT_ACTIV_SPACE - dev.CONT_POLY_ENCLOSURE)

        # TL: right of the via's Metal1, reaching MP1's gate
        self.tl_cont_x = grid(self.via_metal[2] + dev.M1_SPACE)
        self.tl_pad_y = low

        # TH: over MN1's gate, as far right as TD's poly allows, its Metal1 clear of the VSS column
        td_left = pmos.gates["MP0.1"].x0
        self.th_cont_x = grid(td_left - dev.POLY_SPACE - dev.CONT_POLY_ENCLOSURE - dev.CONT)
        vss_top = nmos.column("VSS").cont_top
        self.th_pad_y = grid(max(low, vss_top + dev.M1_SPACE + dev.METAL_ENDCAP - dev.CONT_POLY_ENCLOSURE))

        # TD: over the diode's own column
        self.td_pad_x = nmos.column("TD").centre
        self.td_pad_y = low

        # Y pin from one Metal1 space above TL's landing up to MP1's contacts
        tl_top = self.tl_pad_y + dev.CONT_POLY_ENCLOSURE + dev.CONT + dev.METAL_ENDCAP
        self.y_bottom = grid(max(rows.PIN_BAND_Y[0], tl_top + dev.M1_SPACE))

    def _check(self):
        """Raise TemplateError where a size leaves no room for the landings or the rows."""
        nmos, pmos = self.nmos, self.pmos
        well_floor = max(rows.PMOS_PSD_Y[0] + dev.PSD_PGATE_ENCLOSURE,
                         rows.VDD_NWELL_Y[0] + dev.NWELL_PACTIV_ENCLOSURE)
        if min(run[1] for run in pmos.runs) < well_floor - 1e-9:
            raise TemplateError("MP0 or MP1 is too wide for the upper half")
        if nmos.runs[0][3] > rows.VDD_NWELL_Y[0] - dev.NWELL_NACTIV_SPACE - 1e-9:
            raise TemplateError("MN0 or MN1 is too wide for the lower half")
        if nmos.runs[0][0] < EDGE_MARGIN - 1e-9:
            raise TemplateError("the NMOS strip leaves the cell")

        # TL's landing between the via and MN1's gate, and the TL column clear of the via
        tl_poly_right = self.tl_cont_x + dev.CONT + dev.CONT_POLY_ENCLOSURE
        if nmos.gates["MN1.1"].x0 - tl_poly_right < dev.POLY_SPACE - 1e-9:
            raise TemplateError("no room for TL's landing between the VDDL via and MN1")
        if nmos.column("TL").cont_x - self.via_metal[2] < dev.M1_SPACE - 1e-9:
            raise TemplateError("MN1's drain column is too close to the VDDL via")

        # TH's landing must still touch MN1's gate and reach the TH column in Metal1
        th_poly = (self.th_cont_x - dev.CONT_POLY_ENCLOSURE, self.th_cont_x + dev.CONT + dev.CONT_POLY_ENCLOSURE)
        mn1 = nmos.gates["MN1.1"]
        if th_poly[0] > mn1.x1 or th_poly[1] < mn1.x0:
            raise TemplateError("TH's landing does not reach MN1's gate")
        if self.th_cont_x - (self.y_track + VIA_SIDE) < dev.M1_SPACE - 1e-9:
            raise TemplateError("TH's landing is too close to the Y pin")
        if self.th_cont_x + dev.CONT < pmos.column("TH").cont_x:
            raise TemplateError("TH's landing does not reach MP0's drain column")

        # Y's pin from above TL's landing, with room below MP1's contacts for a Via1
        if self.y_bottom + dev.VIA1 + 2 * dev.METAL_ENDCAP > pmos.column("Y").cont_bottom:
            raise TemplateError("no room for the Y pin below MP1")


def build(sizes=None):
    plan = Floorplan({name: dict(SIZES[name], **(sizes or {}).get(name, {})) for name in SIZES})
    cell = RowCell(NAME, plan.sites)
    cell.frame()
    plan.pmos.draw(cell)
    plan.nmos.draw(cell)

    _vddl(cell, plan)
    _rails(cell, plan)
    _gates(cell, plan)
    _output(cell, plan)
    return cell


def _column_metal(cell, column, y0, y1):
    """Metal1 along a contact column from y0 to y1, at least over its contacts."""
    bottom = min(y0, column.cont_bottom - dev.METAL_ENDCAP)
    top = max(y1, column.cont_top + dev.METAL_ENDCAP)
    cell.rect("Metal1", column.cont_x, grid(bottom), column.cont_x + dev.CONT, grid(top))


def _vddl(cell, plan):
    """Via1 on the VDDL track under MP1's source column, joined to it in Metal1."""
    track = sum(rows.VDDL_TRACK_Y) / 2
    box = via1(cell, plan.vddl_x, track)
    cell.rect("Metal1", *plan.via_metal)
    cell.rect("Metal2", box[0] - dev.METAL_ENDCAP, box[1] - 0.01, box[2] + dev.METAL_ENDCAP, box[3] + 0.01)
    _column_metal(cell, plan.pmos.column("VDDL"), plan.via_metal[1], plan.via_metal[3])


def _rails(cell, plan):
    dev.to_rail(cell, plan.nmos.column("VSS"), "VSS")
    dev.to_rail(cell, plan.pmos.column("VDD"), "VDD")


def _landing(cell, cont_x, pad_y):
    """Contacted poly landing with its contact at cont_x; Metal1 ends along y."""
    cell.rect("GatPoly", cont_x - dev.CONT_POLY_ENCLOSURE, pad_y, cont_x + dev.CONT + dev.CONT_POLY_ENCLOSURE,
              pad_y + PAD)
    cont_y = pad_y + dev.CONT_POLY_ENCLOSURE
    cell.rect("Cont", cont_x, cont_y, cont_x + dev.CONT, cont_y + dev.CONT)
    cell.rect("Metal1", cont_x, cont_y - dev.METAL_ENDCAP, cont_x + dev.CONT, cont_y + dev.CONT + dev.METAL_ENDCAP)
    return cont_y - dev.METAL_ENDCAP, cont_y + dev.CONT + dev.METAL_ENDCAP


def _bridge(cell, gate, pad_x0, pad_x1, y0, y1):
    """Poly across from a gate line to a landing, over the landing's height."""
    cell.rect("GatPoly", min(gate.x0, pad_x0), y0, max(gate.x1, pad_x1), y1)


def _gates(cell, plan):
    nmos, pmos = plan.nmos, plan.pmos

    # TD: one poly line from MN0 to MP0, landed over the diode's drain column
    mn0, mp0 = nmos.gates["MN0.1"], pmos.gates["MP0.1"]
    cell.rect("GatPoly", mn0.x0, mn0.y1, mn0.x1, mp0.y0)
    td_cont_x = grid(plan.td_pad_x - dev.CONT / 2)
    _landing(cell, td_cont_x, plan.td_pad_y)
    _bridge(cell, mn0, td_cont_x - dev.CONT_POLY_ENCLOSURE, td_cont_x, plan.td_pad_y, plan.td_pad_y + PAD)
    _column_metal(cell, nmos.column("TD"), nmos.column("TD").cont_bottom, plan.td_pad_y + PAD)

    # TH: MN1's gate up to its landing, joined to MP0's drain column
    mn1 = nmos.gates["MN1.1"]
    th_x1 = plan.th_cont_x + dev.CONT + dev.CONT_POLY_ENCLOSURE
    cell.rect("GatPoly", mn1.x0, mn1.y1, mn1.x1, plan.th_pad_y)
    _landing(cell, plan.th_cont_x, plan.th_pad_y)
    _bridge(cell, mn1, plan.th_cont_x - dev.CONT_POLY_ENCLOSURE, th_x1, plan.th_pad_y, plan.th_pad_y + PAD)
    th_bottom = plan.th_pad_y + dev.CONT_POLY_ENCLOSURE - dev.METAL_ENDCAP
    column = pmos.column("TH")
    _column_metal(cell, column, th_bottom, column.cont_top)
    cell.rect("Metal1", plan.th_cont_x, th_bottom, column.cont_x + dev.CONT,
              th_bottom + dev.CONT + 2 * dev.METAL_ENDCAP)

    # TL: MP1's gate down to its landing, joined to MN1's drain column
    mp1 = pmos.gates["MP1.1"]
    tl_x1 = plan.tl_cont_x + dev.CONT + dev.CONT_POLY_ENCLOSURE
    cell.rect("GatPoly", mp1.x0, plan.tl_pad_y, mp1.x1, mp1.y0)
    _, tl_top = _landing(cell, plan.tl_cont_x, plan.tl_pad_y)
    _bridge(cell, mp1, plan.tl_cont_x - dev.CONT_POLY_ENCLOSURE, tl_x1, plan.tl_pad_y, plan.tl_pad_y + PAD)
    column = nmos.column("TL")
    _column_metal(cell, column, column.cont_bottom, tl_top)
    cell.rect("Metal1", plan.tl_cont_x, tl_top - dev.CONT - 2 * dev.METAL_ENDCAP, column.cont_x + dev.CONT, tl_top)


def _output(cell, plan):
    """Y: MP1's drain column widened into the pin over its track line."""
    column = plan.pmos.column("Y")
    top = column.cont_top + dev.METAL_ENDCAP
    cell.signal_pin("Y", plan.y_track - VIA_SIDE, plan.y_bottom, plan.y_track + VIA_SIDE, top)
    _column_metal(cell, column, plan.y_bottom, top)
