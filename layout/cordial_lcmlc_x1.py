"""cordial_lcmlc_x1: the LCM level converter on the row template.

Floorplan, left to right. Lower half: MN2 and MN1 on one strip, the VDDL island with MP0 and
its tie, MN0, then the output NMOS MN3C and MN3. Upper half: the mirror and cascodes in the
left VDD NWell, the output PMOS in the right VDD NWell on the gates of the output NMOS. A strip
of VDD NWell under the VDD rail joins both wells and carries the well tie over the island.

Every width, length and finger count comes from SIZES, and the cell width follows. MN1 and MN2
are one device size, and so are MP2 and each unit of MP1, which is a stack of MP2-sized units in
series. The mirror gain and the ratio of the two pull-downs are then counts, which every process
corner and temperature keeps, where a ratio of unlike lengths moves with the corner.
"""

import math

import devices as dev
import rows
from devices import Strip, device_items, grid, poly_pad, via1
from template import RowCell, TemplateError, prims

NAME = "cordial_lcmlc_x1"
MAX_SITES = 25

# w per finger and l in um, from the sizing study in doc/spec.rst
SIZES = {
    "MP0": {"w": 0.50, "l": 0.13, "nf": 3},
    "MN0": {"w": 0.30, "l": 0.39, "nf": 1},
    "MN1": {"w": 0.45, "l": 0.90, "nf": 1},
    "MN2": {"w": 0.45, "l": 0.90, "nf": 1},
    "MP1": {"w": 0.60, "l": 0.30, "nf": 1, "series": 3},
    "MP1C": {"w": 0.60, "l": 0.13, "nf": 1},
    "MP2": {"w": 0.60, "l": 0.30, "nf": 1},
    "MP2C": {"w": 0.60, "l": 0.13, "nf": 1},
    "MP3": {"w": 0.30, "l": 0.13, "nf": 1},
    "MP3C": {"w": 0.30, "l": 0.13, "nf": 1},
    "MN3": {"w": 0.30, "l": 0.13, "nf": 1},
    "MN3C": {"w": 0.30, "l": 0.13, "nf": 1},
}

# finger counts this floorplan routes; every other device has one
FINGERS = {"MP0": (1, 2, 3, 4), "MN0": (1, 2), "MN1": (1, 2), "MN2": (1, 2)}
# units in series this floorplan draws, for the one device that has them
SERIES = {"MP1": range(1, 9)}

# strip edges: NMOS Activ bottom, PMOS Activ top, island PMOS Activ top
NMOS_BOTTOM = 0.50
PMOS_TOP = 3.18
ISLAND_PMOS_TOP = 1.20
EDGE_MARGIN = 0.20
TIE_HEIGHT = 0.42
TIE_BOTTOM = 0.66

# Metal2 trunks between the halves (centres): BN low, AN above it, away from the VDDL track
TRUNK_HEIGHT = 0.24
BN_TRUNK_Y = 1.345
AN_TRUNK_Y = BN_TRUNK_Y + TRUNK_HEIGHT + dev.M2_SPACE

# VDD NWell strip under the VDD rail, joining the two wells
NWELL_STRIP_BOTTOM = 3.36
PIN_TOP = 3.20
# horizontal reach that keeps a well corner 1.80 um from an island corner 0.24 um lower
ISLAND_SIDE_CLEARANCE = 1.79
# half width of the A pin between the AN columns of MP0 on either side
A_PIN_REACH = 0.225


def _check_sizes(sizes):
    for name, size in sizes.items():
        keys = ["w", "l", "nf", "series"] if name in SERIES else ["w", "l", "nf"]
        if set(size) != set(keys):
            raise TemplateError(f"{name}: sizes need {', '.join(keys[:-1])} and {keys[-1]}")
        allowed = FINGERS.get(name, (1,))
        if size["nf"] not in allowed:
            raise TemplateError(f"{name}: {size['nf']} fingers are not drawn by this floorplan"
                                f" (allowed {allowed})")
        if name in SERIES and size["series"] not in SERIES[name]:
            raise TemplateError(f"{name}: {size['series']} units in series are not drawn by this floorplan")
    for pair in (("MN1", "MN2"), ("MP1", "MP2")):
        if len({(sizes[name]["w"], sizes[name]["l"], sizes[name]["nf"]) for name in pair}) != 1:
            raise TemplateError(f"{' and '.join(pair)} are units of one size")
    for group in (("MP1", "MP1C", "MP2", "MP2C"), ("MP3", "MP3C"), ("MN3", "MN3C")):
        if len({sizes[name]["w"] for name in group}) != 1:
            raise TemplateError(f"{', '.join(group)} share one Activ run and need one width")
    for pmos, nmos in (("MP3", "MN3"), ("MP3C", "MN3C")):
        if sizes[pmos]["l"] != sizes[nmos]["l"]:
            raise TemplateError(f"{pmos} and {nmos} share a gate and need one length")


def _chain(groups):
    """Join device item lists, merging a shared end column or breaking the Activ run."""
    items = []
    for group in groups:
        if items and items[-1] == group[0] and items[-2][3] == group[1][3]:
            items += group[1:]
        elif items:
            items += [("break",)] + group
        else:
            items = list(group)
    return items


def _nearest_track(x):
    return round(x / rows.TRACK_PITCH) * rows.TRACK_PITCH


class Floorplan:
    def __init__(self, sizes):
        _check_sizes(sizes)
        self.sizes = sizes
        s = sizes

        # lower left: MN2 then MN1, VSS at both ends; one finger each leaves two Activ runs
        fingers = s["MN1"]["nf"]
        self.nmos = Strip("n", grid(EDGE_MARGIN), NMOS_BOTTOM, _chain([
            device_items("MN2", "VSS", "BN", "A", s["MN2"]["w"], s["MN2"]["l"], fingers),
            device_items("MN1", "VSS", "B", "AN", s["MN1"]["w"], s["MN1"]["l"], fingers,
                         first="source" if fingers % 2 == 0 else "drain"),
        ]))

        # upper left: the mirror between its cascodes, MP1's units on B side by side
        mp1 = []
        for unit in range(1, s["MP1"]["series"] + 1):
            mp1 += [("gap",)] if mp1 else []
            mp1.append(("gate", f"MP1.{unit}", "B", s["MP1"]["w"], s["MP1"]["l"]))
        self.pmos = Strip("p", grid(EDGE_MARGIN), PMOS_TOP, [
            ("col", "BN"),
            ("gate", "MP2C", "A", s["MP2C"]["w"], s["MP2C"]["l"]),
            ("gap",),
            ("gate", "MP2", "B", s["MP2"]["w"], s["MP2"]["l"]),
            ("col", "VDD"),
            *mp1,
            ("gap",),
            ("gate", "MP1C", "A", s["MP1C"]["w"], s["MP1C"]["l"]),
            ("col", "B"),
        ])
        self.left_well = grid(self.pmos.x1 + dev.NWELL_PACTIV_ENCLOSURE)

        # island: MP0 with AN on its left end, then the tie; the A pin sits over a VDDL column
        island_left = max(rows.ISLAND_EDGE_CLEARANCE,
                          self.nmos.x1 + dev.NWELL_NACTIV_SPACE,
                          self.left_well + ISLAND_SIDE_CLEARANCE)
        island_left = math.ceil(island_left / 0.01 - 1e-9) * 0.01
        self._place_island(island_left)

        # MN0 beside the island, AN column facing it
        mn0 = s["MN0"]
        self.mn0 = Strip("n", grid(self.island[2] + dev.NWELL_NACTIV_SPACE), NMOS_BOTTOM,
                         device_items("MN0", "VSS", "AN", "A", mn0["w"], mn0["l"], mn0["nf"],
                                      first="drain"))

        # output stage: one column of shared gates
        out_n = [("col", "VSS"), ("gate", "MN3", "BN", s["MN3"]["w"], s["MN3"]["l"]), ("gap",),
                 ("gate", "MN3C", "BN", s["MN3C"]["w"], s["MN3C"]["l"]), ("col", "Z")]
        out_p = [("col", "VDD"), ("gate", "MP3", "BN", s["MP3"]["w"], s["MP3"]["l"]), ("gap",),
                 ("gate", "MP3C", "BN", s["MP3C"]["w"], s["MP3C"]["l"]), ("col", "Z")]
        start = grid(max(self.island[2] + ISLAND_SIDE_CLEARANCE + dev.NWELL_PACTIV_ENCLOSURE,
                         self.mn0.x1 + dev.ACTIV_SPACE))
        self.out_n = Strip("n", start, NMOS_BOTTOM, out_n)
        self.out_p = Strip("p", start, PMOS_TOP, out_p)
        self.right_well = grid(start - dev.NWELL_PACTIV_ENCLOSURE)

        z = self.out_n.column("Z").centre
        self.z_track = _nearest_track(z)
        z_right = max(z + dev.CONT / 2 + dev.METAL_ENDCAP, self.z_track + dev.VIA1 / 2 + 0.01)

        self._check_heights()
        right = max(self.out_p.x1 + EDGE_MARGIN, z_right + dev.M1_SPACE / 2)
        self.sites = math.ceil(right / rows.SITE_WIDTH - 1e-9)
        if self.sites > MAX_SITES:
            raise TemplateError(f"{NAME} needs {self.sites} sites, more than {MAX_SITES}")
        self.width = grid(self.sites * rows.SITE_WIDTH)

    def _place_island(self, left):
        """MP0 and its tie from left on, moved right until a VDDL column lies under a track line."""
        mp0 = self.sizes["MP0"]
        items = device_items("MP0", "VDDL", "AN", "A", mp0["w"], mp0["l"], mp0["nf"], first="drain")
        for step in range(round(rows.TRACK_PITCH / 0.01)):
            x0 = grid(left + step * 0.01)
            strip = Strip("p", grid(x0 + dev.NWELL_PACTIV_ENCLOSURE), ISLAND_PMOS_TOP, items)
            for column in strip.columns:
                track = _nearest_track(column.centre)
                if column.net == "VDDL" and abs(track - column.centre) + dev.VIA1 / 2 + 0.01 <= A_PIN_REACH:
                    self.mp0, self.a_column, self.a_track = strip, column, track
                    break
            else:
                continue
            break
        else:
            raise TemplateError("no VDDL column of MP0 can carry the A pin")

        tie_left = grid(self.mp0.x1 + dev.ACTIV_SPACE)
        self.tie = (tie_left, TIE_BOTTOM, grid(tie_left + dev.CONT + 2 * dev.CONT_ACTIV_ENCLOSURE),
                    grid(TIE_BOTTOM + TIE_HEIGHT))
        mp0_bottom = self.mp0.runs[0][1]
        self.island = (
            grid(self.mp0.runs[0][0] - dev.NWELL_PACTIV_ENCLOSURE),
            grid(min(mp0_bottom - dev.NWELL_PACTIV_ENCLOSURE, self.tie[1] - dev.NWELL_TIE_ENCLOSURE)),
            grid(self.tie[2] + dev.NWELL_TIE_ENCLOSURE),
            grid(max(ISLAND_PMOS_TOP + dev.NWELL_PACTIV_ENCLOSURE, self.tie[3] + dev.NWELL_TIE_ENCLOSURE)),
        )

    def _check_heights(self):
        """Raise TemplateError where a size leaves no room in the height of the row."""
        pad = dev.CONT + 2 * dev.CONT_POLY_ENCLOSURE
        well_floor = max(rows.PMOS_PSD_Y[0] + dev.PSD_PGATE_ENCLOSURE,
                         rows.VDD_NWELL_Y[0] + dev.NWELL_PACTIV_ENCLOSURE)
        nmos_ceiling = rows.VDD_NWELL_Y[0] - dev.NWELL_NACTIV_SPACE

        # mirror: Activ, B bar and landing, above the BN jog and the AN landing on its trunk
        mirror_bottom = self.pmos.runs[0][1]
        b_metal = mirror_bottom - dev.POLY_ACTIV_SPACE - dev.POLY_WIDTH - pad + dev.CONT_POLY_ENCLOSURE \
            - dev.METAL_ENDCAP
        if mirror_bottom < well_floor - 1e-9 or b_metal < self.bn_jog_top() + dev.M1_SPACE - 1e-9:
            raise TemplateError("the mirror PMOS are too wide for the upper half")

        # output stage around the BN landing
        landing = (BN_TRUNK_Y - pad / 2, BN_TRUNK_Y + pad / 2)
        out_top = max(run[3] for run in self.out_n.runs)
        out_bottom = min(run[1] for run in self.out_p.runs)
        if out_bottom < max(well_floor, landing[1] + dev.POLY_ACTIV_SPACE) - 1e-9:
            raise TemplateError("MP3 and MP3C are too wide for the upper half")
        if out_top > min(nmos_ceiling, landing[0] + dev.CONT_POLY_ENCLOSURE
                         - dev.POLY_CONT_ACTIV_SPACE) + 1e-9:
            raise TemplateError("MN3 and MN3C are too wide for the lower half")
        for strip in (self.nmos, self.mn0):
            if max(run[3] for run in strip.runs) > nmos_ceiling + 1e-9:
                raise TemplateError("MN0, MN1 or MN2 is too wide for the lower half")
        if self.mp0.runs[0][1] - dev.NWELL_PACTIV_ENCLOSURE < rows.ISLAND_Y[0] - 1e-9:
            raise TemplateError("MP0 is too wide for the island")

    def bn_jog_top(self):
        """Top of the Metal1 jog that takes BN from MN2 over to the mirror, level with its via."""
        return BN_TRUNK_Y + dev.VIA1 / 2 + 0.12


def build(sizes=None):
    plan = Floorplan(dict(SIZES, **(sizes or {})))
    cell = RowCell(NAME, plan.sites)
    width = cell.width

    # row frame with the well split around the island
    cell.rails()
    cell.substrate_tie()
    cell.vdd_nwell(x1=plan.left_well)
    cell.vdd_nwell(x0=plan.right_well)
    cell.vdd_nwell(x0=plan.left_well, x1=plan.right_well, y0=NWELL_STRIP_BOTTOM)
    cell.pmos_implant(x1=plan.left_well)
    cell.pmos_implant(x0=plan.right_well)
    cell.well_tie([(0, width)])
    cell.vddl_track()

    for strip in (plan.nmos, plan.pmos, plan.mp0, plan.mn0, plan.out_n, plan.out_p):
        strip.draw(cell)

    _island(cell, plan)
    _gates(cell, plan)
    _left_block(cell, plan)
    _an(cell, plan)
    _output(cell, plan)
    return cell


def _column_metal(cell, column, y0, y1, width=dev.M1_WIDTH):
    """Metal1 along a contact column from y0 to y1, at least over its contacts."""
    half = width / 2
    x = column.centre
    bottom = min(y0, column.cont_bottom - dev.METAL_ENDCAP)
    top = max(y1, column.cont_top + dev.METAL_ENDCAP)
    cell.rect("Metal1", grid(x - half), grid(bottom), grid(x + half), grid(top))


def _to_rail(cell, column, rail):
    """Metal1 from a column's contacts to its rail, with endcaps along x."""
    x0 = column.cont_x - dev.METAL_ENDCAP
    x1 = column.cont_x + dev.CONT + dev.METAL_ENDCAP
    if rail == "VSS":
        cell.rect("Metal1", x0, 0, x1, column.cont_top)
    else:
        cell.rect("Metal1", x0, column.cont_bottom, x1, rows.VDD_RAIL_Y[0] + 0.01)


def _landing_metal(cell, cont, y_top):
    """Metal1 from a poly landing's contact up to y_top, with endcaps along x at the contact."""
    x0, y0, x1, _ = cont
    cell.rect("Metal1", x0 - dev.METAL_ENDCAP, y0, x1 + dev.METAL_ENDCAP, y_top)


def _via_metal(cell, x, y):
    """Via1 at (x, y) with Metal1 and Metal2 landings."""
    box = via1(cell, x, y)
    side = 0.01
    # tall enough for the Metal1 minimum area
    reach = 0.12
    cell.rect("Metal1", box[0] - side, box[1] - reach, box[2] + side, box[3] + reach)
    cell.rect("Metal2", box[0] - dev.METAL_ENDCAP, box[1] - side, box[2] + dev.METAL_ENDCAP, box[3] + side)
    return box


def _trunk(cell, y, x0, x1):
    half = TRUNK_HEIGHT / 2
    pad = dev.VIA1 / 2 + dev.METAL_ENDCAP
    cell.rect("Metal2", grid(x0 - pad), grid(y - half), grid(x1 + pad), grid(y + half))


def _island(cell, plan):
    x0, y0, x1, y1 = plan.island
    cell.island(x0, y0, x1, y1)

    # MP0 implant, kept off the tie; where it would come closer than pSD.b to the substrate
    # tie's implant, it reaches down and merges with it
    run = plan.mp0.runs[0]
    gates = list(plan.mp0.gates.values())
    enclosure = max(dev.PSD_PACTIV_ENCLOSURE, dev.PSD_PGATE_ENCLOSURE)
    left = min(run[0] - dev.PSD_PACTIV_ENCLOSURE, gates[0].x0 - dev.PSD_PGATE_ENCLOSURE)
    right = plan.tie[0] - dev.PSD_NWELL_TIE_SPACE
    bottom = run[1] - enclosure
    tie_top = rows.SUBSTRATE_TIE_PSD_Y[1]
    if bottom - tie_top < prims["pSD"].min_space:
        bottom = tie_top - 0.02
    cell.rect("pSD", grid(left), grid(bottom), grid(right), grid(run[3] + enclosure))

    # tie and VDDL columns down to the track
    track = sum(rows.VDDL_TRACK_Y) / 2
    tx0, ty0, tx1, ty1 = plan.tie
    cell.rect("Activ", tx0, ty0, tx1, ty1)
    centre = (tx0 + tx1) / 2
    cont_y = grid(track - dev.CONT / 2)
    cell.rect("Cont", grid(centre - dev.CONT / 2), cont_y, grid(centre + dev.CONT / 2), cont_y + dev.CONT)
    _via_metal(cell, centre, track)
    for column in plan.mp0.columns:
        if column.net == "VDDL":
            _column_metal(cell, column, track, track, width=dev.VIA1 + 0.02)
            _via_metal(cell, column.centre, track)


def _gates(cell, plan):
    """MN1's AN bar and landing, the A rail with every A gate, the mirror's B bar."""
    nmos, pmos = plan.nmos, plan.pmos
    nmos_top = nmos.runs[-1][3]

    # MN1 gates: a bar over B, contacted over the VSS column at the strip's right end
    bar_y0 = grid(nmos_top + dev.POLY_ACTIV_SPACE)
    last = nmos.columns[-1]
    plan.an_pad = poly_pad(cell, last.centre, bar_y0)
    mn1 = [gate for name, gate in nmos.gates.items() if name.startswith("MN1.")]
    cell.rect("GatPoly", mn1[0].x0, bar_y0, grid(last.centre + 0.15), bar_y0 + dev.POLY_WIDTH)
    for gate in mn1:
        cell.rect("GatPoly", gate.x0, gate.y1, gate.x1, bar_y0 + dev.POLY_WIDTH)

    # the A rail: MN2, MP0 and MN0 gates below, the cascodes above, contacted under the A pin
    rail_y0 = grid(max(plan.an_pad[3] + dev.CONT_POLY_ENCLOSURE + dev.POLY_SPACE,
                       ISLAND_PMOS_TOP + dev.POLY_ACTIV_SPACE))
    rail_y1 = rail_y0 + dev.POLY_WIDTH
    lower = [gate for name, gate in nmos.gates.items() if name.startswith("MN2.")]
    lower += list(plan.mp0.gates.values()) + list(plan.mn0.gates.values())
    upper = [pmos.gates["MP2C"], pmos.gates["MP1C"]]
    cell.rect("GatPoly", min(gate.x0 for gate in lower + upper), rail_y0,
              max(gate.x1 for gate in lower), rail_y1)
    for gate in lower:
        cell.rect("GatPoly", gate.x0, gate.y1, gate.x1, rail_y1)
    for gate in upper:
        cell.rect("GatPoly", gate.x0, rail_y0, gate.x1, gate.y0)
    a_pad = poly_pad(cell, plan.a_column.centre, rail_y0)

    # A pin over the VDDL column, covering its track line
    half = dev.VIA1 / 2 + 0.01
    x0 = min(a_pad[0] - dev.METAL_ENDCAP, plan.a_track - half)
    x1 = max(a_pad[2] + dev.METAL_ENDCAP, plan.a_track + half)
    cell.rect("Metal1", x0, a_pad[1], x1, PIN_TOP)
    cell.signal_pin("A", plan.a_track - half, max(rows.PIN_BAND_Y[0], a_pad[1]),
                    plan.a_track + half, PIN_TOP)

    # MP1's units and MP2 on a bar under the VDD column
    mirror = [gate for name, gate in pmos.gates.items() if name == "MP2" or name.startswith("MP1.")]
    b_bar_y1 = grid(pmos.runs[0][1] - dev.POLY_ACTIV_SPACE)
    b_bar_y0 = b_bar_y1 - dev.POLY_WIDTH
    cell.rect("GatPoly", min(gate.x0 for gate in mirror), b_bar_y0, max(gate.x1 for gate in mirror), b_bar_y1)
    for gate in mirror:
        cell.rect("GatPoly", gate.x0, b_bar_y0, gate.x1, gate.y0)
    pad_size = dev.CONT + 2 * dev.CONT_POLY_ENCLOSURE
    plan.b_pad = poly_pad(cell, pmos.column("VDD").centre, b_bar_y0 - pad_size)


def _left_block(cell, plan):
    nmos, pmos = plan.nmos, plan.pmos

    # VSS and VDD columns to the rails
    for column in nmos.columns + plan.mn0.columns:
        if column.net == "VSS":
            _to_rail(cell, column, "VSS")
    _to_rail(cell, pmos.column("VDD"), "VDD")

    # B: the landing under the VDD column joined to the drains of MN1 and MP1C
    b_pad = plan.b_pad
    b_low = b_pad[1] - dev.METAL_ENDCAP
    b_high = b_low + dev.M1_WIDTH
    cell.rect("Metal1", b_pad[0], b_low, b_pad[2], b_pad[3] + dev.METAL_ENDCAP)
    mirror_b, nmos_b = pmos.column("B"), nmos.column("B")
    right = max(mirror_b.centre, nmos_b.centre) + dev.M1_WIDTH / 2
    cell.rect("Metal1", b_pad[0], b_low, right, b_high)
    _column_metal(cell, mirror_b, b_low, mirror_b.cont_top)
    _column_metal(cell, nmos_b, nmos_b.cont_bottom, b_high)

    # BN: MN2's drain up to a jog under the B landing, across to the mirror, onto the BN trunk
    nmos_bn, mirror_bn = nmos.column("BN"), pmos.column("BN")
    jog_top = plan.bn_jog_top()
    jog_bottom = jog_top - dev.M1_WIDTH
    _column_metal(cell, nmos_bn, nmos_bn.cont_bottom, jog_top)
    cell.rect("Metal1", mirror_bn.centre - dev.M1_WIDTH / 2, jog_bottom,
              nmos_bn.centre + dev.M1_WIDTH / 2, jog_top)
    _column_metal(cell, mirror_bn, jog_bottom, mirror_bn.cont_top)
    _via_metal(cell, nmos_bn.centre, BN_TRUNK_Y)
    plan.bn_start = nmos_bn.centre


def _an(cell, plan):
    """AN: MN1's landing joined in Metal1 to MP0's first column, then every drain on the trunk."""
    pad = plan.an_pad
    first = plan.mp0.columns[0]
    cell.rect("Metal1", pad[0] - dev.METAL_ENDCAP, pad[1], first.centre + dev.M1_WIDTH / 2, pad[3])
    drains = [c for c in plan.mp0.columns + plan.mn0.columns if c.net == "AN"]
    for column in drains:
        _column_metal(cell, column, column.cont_bottom, AN_TRUNK_Y)
        _via_metal(cell, column.centre, AN_TRUNK_Y)
    _trunk(cell, AN_TRUNK_Y, min(c.centre for c in drains), max(c.centre for c in drains))


def _output(cell, plan):
    out_n, out_p = plan.out_n, plan.out_p
    _to_rail(cell, out_n.column("VSS"), "VSS")
    _to_rail(cell, out_p.column("VDD"), "VDD")

    # shared gates, joined with a landing over the rail columns
    pad_size = dev.CONT + 2 * dev.CONT_POLY_ENCLOSURE
    pad_y0 = grid(BN_TRUNK_Y - pad_size / 2)
    for name_n, name_p in (("MN3", "MP3"), ("MN3C", "MP3C")):
        gate_n, gate_p = out_n.gates[name_n], out_p.gates[name_p]
        cell.rect("GatPoly", gate_n.x0, gate_n.y1, gate_n.x1, gate_p.y0)
    column = out_n.column("VSS")
    poly_pad(cell, column.centre, pad_y0)
    cell.rect("GatPoly", grid(column.centre - pad_size / 2), pad_y0,
              out_n.gates["MN3C"].x1, pad_y0 + pad_size)
    _via_metal(cell, column.centre, BN_TRUNK_Y)
    _trunk(cell, BN_TRUNK_Y, plan.bn_start, column.centre)

    # Z joins both drains and is the pin, covering its track line
    z_n, z_p = out_n.column("Z"), out_p.column("Z")
    half = dev.VIA1 / 2 + 0.01
    x0 = min(z_n.centre - half, plan.z_track - half)
    x1 = max(z_n.centre + half, plan.z_track + half)
    cell.rect("Metal1", x0, z_n.cont_bottom - dev.METAL_ENDCAP, x1, z_p.cont_top + dev.METAL_ENDCAP)
    cell.signal_pin("Z", plan.z_track - half, rows.PIN_BAND_Y[0], plan.z_track + half,
                    min(rows.PIN_BAND_Y[1], z_p.cont_top + dev.METAL_ENDCAP))
