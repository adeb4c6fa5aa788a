"""The current-mirror level converters on the row template: layout and CDL of every variant.

Floorplan, left to right. Lower half: MN2 and MN1 on one strip, the VDDL island with MP0 and
its tie, MN0, then the output NMOS. Upper half: the mirror and its cascodes in the left VDD
NWell, the output PMOS in the right VDD NWell on the gates of the output NMOS. A strip of VDD
NWell under the VDD rail joins both wells and carries the well tie over the island.

Every width, length and finger count comes from the variant's sizes, and the cell width
follows. MN1 and MN2 are units of one device size, and so are MP2 and each unit of MP1, which
is a stack of MP2-sized units in series. The mirror gain and the ratio of the two pull-downs
are then counts, which every process corner and temperature keeps, where a ratio of unlike
lengths moves with the corner.
"""

import math

import devices as dev
import rows
from devices import Strip, device_items, grid, poly_pad, via1
from template import RowCell, TemplateError, prims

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

# the x4 has four times the output stack, and four units each of MN2, MP2 and MP2C, so that
# BN keeps the x1's edge rate under the larger gate load
X4_SIZES = dict(SIZES, **{
    "MN2": dict(SIZES["MN2"], nf=4),
    "MP2": dict(SIZES["MP2"], nf=4),
    "MP2C": dict(SIZES["MP2C"], nf=4),
    **{name: {"w": 0.60, "l": 0.13, "nf": 2} for name in ("MP3", "MP3C", "MN3", "MN3C")},
})

# the reference: no cascodes, MP1 diode-connected, and an unstacked output inverter
CMLC_SIZES = {name: size for name, size in SIZES.items() if name not in ("MP1C", "MP2C", "MP3C", "MN3C")}

# footprint: a variant drawn in another's footprint keeps its width and its A and Z pins
VARIANTS = {
    "cordial_lcmlc_x1": {"sizes": SIZES, "cascodes": True, "stacked": True, "max_sites": 25},
    "cordial_lcmlc_x4": {"sizes": X4_SIZES, "cascodes": True, "stacked": True, "max_sites": 36},
    "cordial_cmlc_x1": {"sizes": CMLC_SIZES, "cascodes": False, "stacked": False, "max_sites": 25,
                        "footprint": "cordial_lcmlc_x1"},
}

# finger counts this floorplan routes; every other device has one
FINGERS = {"MP0": (1, 2, 3, 4), "MN0": (1, 2), "MN1": (1, 2), "MN2": (1, 2, 4), "MP2": (1, 2, 4),
           "MP2C": (1, 2, 4), "MP3": (1, 2), "MP3C": (1, 2), "MN3": (1, 2), "MN3C": (1, 2)}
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


def _check_sizes(sizes, cascodes, stacked):
    needed = set(SIZES) - ({"MP1C", "MP2C"} if not cascodes else set()) \
        - ({"MP3C", "MN3C"} if not stacked else set())
    if set(sizes) != needed:
        raise TemplateError(f"sizes need exactly {', '.join(sorted(needed))}")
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
        if len({(sizes[name]["w"], sizes[name]["l"]) for name in pair}) != 1:
            raise TemplateError(f"{' and '.join(pair)} are units of one size")
    if sizes["MN2"]["nf"] % sizes["MN1"]["nf"]:
        raise TemplateError("MN2 needs a whole number of MN1's units")
    if sizes["MP1"]["nf"] != 1:
        raise TemplateError("MP1: its units are drawn with one finger each")
    groups = [[name for name in group if name in sizes]
              for group in (("MP1", "MP1C", "MP2", "MP2C"), ("MP3", "MP3C"), ("MN3", "MN3C"))]
    for group in groups:
        if len({sizes[name]["w"] for name in group}) != 1:
            raise TemplateError(f"{', '.join(group)} share one Activ run and need one width")
    for group in (("MP2", "MP2C"), ("MP3", "MP3C", "MN3", "MN3C")):
        if len({sizes[name]["nf"] for name in group if name in sizes}) != 1:
            raise TemplateError(f"{', '.join(name for name in group if name in sizes)} need one finger count")
    for pmos, nmos in (("MP3", "MN3"), ("MP3C", "MN3C")):
        if pmos in sizes and sizes[pmos]["l"] != sizes[nmos]["l"]:
            raise TemplateError(f"{pmos} and {nmos} share a gate and need one length")


def gates_of(strip, device):
    """The gates of one device on a strip, its fingers or series units included."""
    return [gate for name, gate in strip.gates.items()
            if name == device or name.startswith(device + ".")]


def _mirror_items(s, cascodes):
    """The mirror strip: MP2 (with MP2C) on the left, then VDD, MP1's units, MP1C and B."""
    mp1 = []
    for unit in range(1, s["MP1"]["series"] + 1):
        mp1 += [("gap",)] if mp1 else []
        mp1.append(("gate", f"MP1.{unit}", "B", s["MP1"]["w"], s["MP1"]["l"]))
    mp2, fingers = s["MP2"], s["MP2"]["nf"]
    if not cascodes:
        return device_items("MP2", "VDD", "BN", "B", mp2["w"], mp2["l"], fingers,
                            first="drain" if fingers % 2 else "source") + mp1 + [("col", "B")]
    mp1 += [("gap",), ("gate", "MP1C", "A", s["MP1C"]["w"], s["MP1C"]["l"]), ("col", "B")]
    mp2c = s["MP2C"]
    if fingers == 1:
        return [("col", "BN"), ("gate", "MP2C", "A", mp2c["w"], mp2c["l"]), ("gap",),
                ("gate", "MP2", "B", mp2["w"], mp2["l"]), ("col", "VDD")] + mp1
    # more fingers: the cascodes on a run of their own, so that the B bar under MP2 and MP1
    # crosses no cascode gate; the N2 columns are joined on Metal2
    return device_items("MP2C", "BN", "N2", "A", mp2c["w"], mp2c["l"], fingers) + [("break",)] \
        + device_items("MP2", "VDD", "N2", "B", mp2["w"], mp2["l"], fingers) + mp1


def _output_items(s, stacked, kind):
    """The output stack: rail, then each finger's gates, Z in the middle of two fingers."""
    rail, upper, lower = ("VSS", "MN3", "MN3C") if kind == "n" else ("VDD", "MP3", "MP3C")
    fingers = s[upper]["nf"]
    items = [("col", rail)]
    for finger in range(1, fingers + 1):
        tag = "" if fingers == 1 else f".{finger}"
        pair = [("gate", upper + tag, "BN", s[upper]["w"], s[upper]["l"])]
        if stacked:
            pair += [("gap",), ("gate", lower + tag, "BN", s[lower]["w"], s[lower]["l"])]
        items += pair if finger % 2 else pair[::-1]
        items.append(("col", "Z" if finger % 2 else rail))
    return items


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
    def __init__(self, sizes, name="cordial_lcmlc_x1", cascodes=True, stacked=True, max_sites=25,
                 footprint=None):
        _check_sizes(sizes, cascodes, stacked)
        self.name = name
        self.sizes = sizes
        self.cascodes = cascodes
        s = sizes

        # lower left: MN2 then MN1, VSS at both ends; one finger each leaves two Activ runs
        self.nmos = Strip("n", grid(EDGE_MARGIN), NMOS_BOTTOM, _chain([
            device_items("MN2", "VSS", "BN", "A", s["MN2"]["w"], s["MN2"]["l"], s["MN2"]["nf"]),
            device_items("MN1", "VSS", "B", "AN", s["MN1"]["w"], s["MN1"]["l"], s["MN1"]["nf"],
                         first="source" if s["MN1"]["nf"] % 2 == 0 else "drain"),
        ]))

        # upper left: the mirror between its cascodes, MP1's units on B side by side
        self.pmos = Strip("p", grid(EDGE_MARGIN), PMOS_TOP, _mirror_items(s, cascodes))
        self.left_well = grid(self.pmos.x1 + dev.NWELL_PACTIV_ENCLOSURE)

        # island: MP0 with AN on its left end, then the tie; the A pin sits over a VDDL column
        island_left = max(rows.ISLAND_EDGE_CLEARANCE,
                          self.nmos.x1 + dev.NWELL_NACTIV_SPACE,
                          self.left_well + ISLAND_SIDE_CLEARANCE,
                          footprint.island_start if footprint else 0)
        self.island_start = math.ceil(island_left / 0.01 - 1e-9) * 0.01
        self._place_island(self.island_start)

        # MN0 beside the island, AN column facing it
        mn0 = s["MN0"]
        self.mn0 = Strip("n", grid(self.island[2] + dev.NWELL_NACTIV_SPACE), NMOS_BOTTOM,
                         device_items("MN0", "VSS", "AN", "A", mn0["w"], mn0["l"], mn0["nf"],
                                      first="drain"))

        # output stage: gates shared by the NMOS and PMOS below them
        start = grid(max(self.island[2] + ISLAND_SIDE_CLEARANCE + dev.NWELL_PACTIV_ENCLOSURE,
                         self.mn0.x1 + dev.ACTIV_SPACE))
        if footprint:
            # Z on the footprint's column, so that the pins match
            offset = Strip("n", 0, NMOS_BOTTOM, _output_items(s, stacked, "n")).column("Z").centre
            start = grid(max(start, footprint.out_n.column("Z").centre - offset))
        self.out_n = Strip("n", start, NMOS_BOTTOM, _output_items(s, stacked, "n"))
        self.out_p = Strip("p", start, PMOS_TOP, _output_items(s, stacked, "p"))
        self.right_well = grid(start - dev.NWELL_PACTIV_ENCLOSURE)

        z = self.out_n.column("Z").centre
        self.z_track = _nearest_track(z)
        z_right = max(z + dev.CONT / 2 + dev.METAL_ENDCAP, self.z_track + dev.VIA1 / 2 + 0.01)

        self._check_heights()
        right = max(self.out_p.x1 + EDGE_MARGIN, z_right + dev.M1_SPACE / 2,
                    footprint.width if footprint else 0)
        self.sites = math.ceil(right / rows.SITE_WIDTH - 1e-9)
        if self.sites > max_sites:
            raise TemplateError(f"{name} needs {self.sites} sites, more than {max_sites}")
        self.width = grid(self.sites * rows.SITE_WIDTH)
        if footprint and (self.sites, self.a_track, self.z_track) != (footprint.sites, footprint.a_track,
                                                                      footprint.z_track):
            raise TemplateError(f"{name} leaves the footprint of {footprint.name}: {self.sites} sites, A at"
                                f" {self.a_track:.2f} and Z at {self.z_track:.2f}, against {footprint.sites},"
                                f" {footprint.a_track:.2f} and {footprint.z_track:.2f}")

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


def floorplan(name, sizes=None):
    """The floorplan of a variant, with sizes changed where given."""
    variant = dict(VARIANTS[name])
    footprint = variant.pop("footprint", None)
    variant["sizes"] = dict(variant["sizes"], **(sizes or {}))
    return Floorplan(name=name, footprint=floorplan(footprint) if footprint else None, **variant)


def build(name="cordial_lcmlc_x1", sizes=None):
    plan = floorplan(name, sizes)
    cell = RowCell(name, plan.sites)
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
    mn1 = gates_of(nmos, "MN1")
    cell.rect("GatPoly", mn1[0].x0, bar_y0, grid(last.centre + 0.15), bar_y0 + dev.POLY_WIDTH)
    for gate in mn1:
        cell.rect("GatPoly", gate.x0, gate.y1, gate.x1, bar_y0 + dev.POLY_WIDTH)

    # the A rail: MN2, MP0 and MN0 gates below, the cascodes above, contacted under the A pin
    rail_y0 = grid(max(plan.an_pad[3] + dev.CONT_POLY_ENCLOSURE + dev.POLY_SPACE,
                       ISLAND_PMOS_TOP + dev.POLY_ACTIV_SPACE))
    rail_y1 = rail_y0 + dev.POLY_WIDTH
    lower = gates_of(nmos, "MN2")
    lower += list(plan.mp0.gates.values()) + list(plan.mn0.gates.values())
    upper = gates_of(pmos, "MP2C") + gates_of(pmos, "MP1C")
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

    # MP1's units and MP2 on a bar under the VDD column next to MP1
    mirror = gates_of(pmos, "MP2") + gates_of(pmos, "MP1")
    b_bar_y1 = grid(pmos.runs[0][1] - dev.POLY_ACTIV_SPACE)
    b_bar_y0 = b_bar_y1 - dev.POLY_WIDTH
    cell.rect("GatPoly", min(gate.x0 for gate in mirror), b_bar_y0, max(gate.x1 for gate in mirror), b_bar_y1)
    for gate in mirror:
        cell.rect("GatPoly", gate.x0, b_bar_y0, gate.x1, gate.y0)
    pad_size = dev.CONT + 2 * dev.CONT_POLY_ENCLOSURE
    vdd = [column for column in pmos.columns if column.net == "VDD"]
    plan.b_pad = poly_pad(cell, vdd[-1].centre, b_bar_y0 - pad_size)


def _left_block(cell, plan):
    nmos, pmos = plan.nmos, plan.pmos

    # VSS and VDD columns to the rails
    for column in nmos.columns + plan.mn0.columns:
        if column.net == "VSS":
            dev.to_rail(cell, column, "VSS")
    for column in pmos.columns:
        if column.net == "VDD":
            dev.to_rail(cell, column, "VDD")

    # B: the landing joined to the drains of MN1 and of MP1C (MP1 in the reference)
    b_pad = plan.b_pad
    b_low = b_pad[1] - dev.METAL_ENDCAP
    b_high = b_low + dev.M1_WIDTH
    cell.rect("Metal1", b_pad[0], b_low, b_pad[2], b_pad[3] + dev.METAL_ENDCAP)
    mirror_b, nmos_b = pmos.column("B"), nmos.column("B")
    right = max(mirror_b.centre, nmos_b.centre) + dev.M1_WIDTH / 2
    cell.rect("Metal1", b_pad[0], b_low, right, b_high)
    _column_metal(cell, mirror_b, b_low, mirror_b.cont_top)
    _column_metal(cell, nmos_b, nmos_b.cont_bottom, b_high)

    # BN: MN2's first drain up to a jog under the B landing, across the mirror's BN columns,
    # onto the BN trunk; MN2's other drains rise to the trunk alone
    nmos_bn = [column for column in nmos.columns if column.net == "BN"]
    mirror_bn = [column for column in pmos.columns if column.net == "BN"]
    jog_top = plan.bn_jog_top()
    jog_bottom = jog_top - dev.M1_WIDTH
    _column_metal(cell, nmos_bn[0], nmos_bn[0].cont_bottom, jog_top)
    centres = [column.centre for column in mirror_bn] + [nmos_bn[0].centre]
    cell.rect("Metal1", min(centres) - dev.M1_WIDTH / 2, jog_bottom, max(centres) + dev.M1_WIDTH / 2, jog_top)
    for column in mirror_bn:
        _column_metal(cell, column, jog_bottom, column.cont_top)
    for column in nmos_bn:
        if column is not nmos_bn[0]:
            _column_metal(cell, column, column.cont_bottom, BN_TRUNK_Y)
        _via_metal(cell, column.centre, BN_TRUNK_Y)
    plan.bn_start = nmos_bn[0].centre

    # N2, between MP2's fingers and their cascodes, on Metal2 across the mirror
    n2 = [column for column in pmos.columns if column.net == "N2"]
    if n2:
        y = (pmos.runs[0][1] + pmos.runs[0][3]) / 2
        for column in n2:
            _column_metal(cell, column, column.cont_bottom, column.cont_top)
            _via_metal(cell, column.centre, y)
        _trunk(cell, y, n2[0].centre, n2[-1].centre)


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
    for strip, rail in ((out_n, "VSS"), (out_p, "VDD")):
        for column in strip.columns:
            if column.net == rail:
                dev.to_rail(cell, column, rail)

    # shared gates, joined with a landing over the rail columns
    pad_size = dev.CONT + 2 * dev.CONT_POLY_ENCLOSURE
    pad_y0 = grid(BN_TRUNK_Y - pad_size / 2)
    for gate_n, gate_p in zip(out_n.gates.values(), out_p.gates.values()):
        cell.rect("GatPoly", gate_n.x0, gate_n.y1, gate_n.x1, gate_p.y0)
    column = out_n.column("VSS")
    poly_pad(cell, column.centre, pad_y0)
    cell.rect("GatPoly", grid(column.centre - pad_size / 2), pad_y0,
              max(gate.x1 for gate in out_n.gates.values()), pad_y0 + pad_size)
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


# CDL

PAPER = "A 16 ns, 28 fJ Wide-Range Subthreshold Level Converter Using Low-Voltage Current Mirror"
MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
ABOUT = {
    "cordial_lcmlc_x1": "low-voltage current-mirror level converter",
    "cordial_lcmlc_x4": "low-voltage current-mirror level converter, four times the output drive",
    "cordial_cmlc_x1": "plain current-mirror level converter, the reference without cascodes",
}


def _device(name, drain, gate, source, bulk, size, fingers=None):
    kind = "p" if name.startswith("MP") else "n"
    count = size["nf"] if fingers is None else fingers
    return (f"{name} {drain} {gate} {source} {bulk} {MODELS[kind]} "
            f"w={size['w']:.2f}u l={size['l']:.2f}u m={count}")


def netlist(name):
    """The CDL of a variant, written from its topology and sizes."""
    variant = VARIANTS[name]
    s, cascodes, stacked = variant["sizes"], variant["cascodes"], variant["stacked"]
    _check_sizes(s, cascodes, stacked)
    lines = [
        f"* {name}: {ABOUT[name]}, A on VDDL, Z = A on VDD",
        f"* topology of \"{PAPER}\", Section 3.1 (Structure of LCM LC)"
        + ("" if cascodes else ", without the cascodes MP1C and MP2C"),
        "* written by layout/converter.py from the sizes that draw its layout; w is per finger",
        f".SUBCKT {name} A Z VDD VDDL VSS",
        "*.PININFO A:I Z:O VDD:B VDDL:B VSS:B",
        "",
        "* input inverter on VDDL, MP0 in the VDDL island",
        _device("MP0", "AN", "A", "VDDL", "VDDL", s["MP0"]),
        _device("MN0", "AN", "A", "VSS", "VSS", s["MN0"]),
        "",
        "* pull-down pair, units of one size",
        _device("MN1", "B", "AN", "VSS", "VSS", s["MN1"]),
        _device("MN2", "BN", "A", "VSS", "VSS", s["MN2"]),
        "",
    ]

    units = s["MP1"]["series"]
    gain = s["MP2"]["nf"] * units
    top = "N1" if cascodes else "B"
    lines.append(f"* {'low-voltage cascode' if cascodes else 'plain'} current mirror: MP1 is {units} units of"
                 f" MP2's size in series, so the mirror gain is {gain}")
    nodes = ["VDD"] + [f"N1_{unit}" for unit in range(1, units)] + [top]
    for unit in range(1, units + 1):
        lines.append(_device(f"MP1_{unit}", nodes[unit], "B", nodes[unit - 1], "VDD", s["MP1"]))
    if cascodes:
        lines.append(_device("MP1C", "B", "A", "N1", "VDD", s["MP1C"]))
        lines.append(_device("MP2", "N2", "B", "VDD", "VDD", s["MP2"]))
        lines.append(_device("MP2C", "BN", "A", "N2", "VDD", s["MP2C"]))
    else:
        lines.append(_device("MP2", "BN", "B", "VDD", "VDD", s["MP2"]))
    lines.append("")

    if not stacked:
        lines += ["* output inverter",
                  _device("MP3", "Z", "BN", "VDD", "VDD", s["MP3"]),
                  _device("MN3", "Z", "BN", "VSS", "VSS", s["MN3"])]
    else:
        # each finger of the stack has its own middle nodes, as the layout draws them
        fingers = s["MP3"]["nf"]
        lines.append("* stacked output inverter" + (f", {fingers} stacks in parallel" if fingers > 1 else ""))
        for finger in range(1, fingers + 1):
            tag = "" if fingers == 1 else f"_{finger}"
            lines += [_device(f"MP3{tag}", f"N3{tag}", "BN", "VDD", "VDD", s["MP3"], 1),
                      _device(f"MP3C{tag}", "Z", "BN", f"N3{tag}", "VDD", s["MP3C"], 1),
                      _device(f"MN3C{tag}", "Z", "BN", f"N4{tag}", "VSS", s["MN3C"], 1),
                      _device(f"MN3{tag}", f"N4{tag}", "BN", "VSS", "VSS", s["MN3"], 1)]
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    from pathlib import Path

    parser = argparse.ArgumentParser(description="write the CDL of the converters")
    parser.add_argument("--cdl", required=True, help="folder for the CDL files")
    parser.add_argument("cells", nargs="*", default=list(VARIANTS))
    args = parser.parse_args(argv)
    for name in args.cells:
        path = Path(args.cdl) / f"{name}.cdl"
        path.write_text(netlist(name))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
