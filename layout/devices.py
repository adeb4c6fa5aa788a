"""Transistor strips for CORDIAL cells: Activ, gate poly and contacts on a straight strip.

Rule numbers come from the kit's layout rules, named by rule, where the technology of
c4m-pdk-ihpsg13g2 does not carry them.
"""

import math

import rows
from template import TemplateError, prims, tech

# contacts and vias
CONT = prims["Cont"].width
CONT_SPACE = prims["Cont"].min_space
CONT_ACTIV_ENCLOSURE = 0.07     # Cnt.c
CONT_POLY_ENCLOSURE = 0.07      # Cnt.d
CONT_GATE_SPACE = 0.11          # Cnt.f
POLY_CONT_ACTIV_SPACE = 0.14    # Cnt.e
VIA1 = prims["Via1"].width
METAL_ENDCAP = 0.05             # M1.c1, V1.c1, M2.c1

# poly and Activ
POLY_WIDTH = prims["GatPoly"].min_width
POLY_SPACE = prims["GatPoly"].min_space
POLY_ENDCAP = 0.18              # Gat.c
POLY_ACTIV_SPACE = 0.07         # Gat.d
ACTIV_SPACE = prims["Activ"].min_space
ACTIV_AREA = prims["Activ"].min_area

# metals
M1_WIDTH = prims["Metal1"].min_width
M1_SPACE = prims["Metal1"].min_space
M2_WIDTH = prims["Metal2"].min_width
M2_SPACE = prims["Metal2"].min_space

# wells and implants
NWELL_PACTIV_ENCLOSURE = 0.31   # NW.c
NWELL_NACTIV_SPACE = 0.31       # NW.d
NWELL_TIE_ENCLOSURE = 0.24      # NW.e
PSD_PACTIV_ENCLOSURE = 0.18     # pSD.c
PSD_PGATE_ENCLOSURE = 0.30      # pSD.i
PSD_NACTIV_SPACE = 0.18         # pSD.d
PSD_NWELL_TIE_SPACE = 0.03      # pSD.d1

END_COLUMN = CONT_ACTIV_ENCLOSURE + CONT + CONT_GATE_SPACE
INNER_COLUMN = 2 * CONT_GATE_SPACE + CONT


def grid(value):
    return round(value / tech.grid) * tech.grid


def contact_rows(y0, y1):
    """Contact bottoms in an Activ span y0..y1, centred, as many as fit."""
    room = y1 - y0 - 2 * CONT_ACTIV_ENCLOSURE
    if room < CONT - 1e-9:
        raise TemplateError(f"Activ {y1 - y0:.3f} um is too narrow for a contact")
    count = int(math.floor((room - CONT) / (CONT + CONT_SPACE) + 1e-9)) + 1
    height = count * CONT + (count - 1) * CONT_SPACE
    start = grid(y0 + (y1 - y0 - height) / 2)
    return [start + k * (CONT + CONT_SPACE) for k in range(count)]


class Column:
    def __init__(self, net, y0, y1, cont_x):
        self.net = net
        self.y0, self.y1 = y0, y1
        self.cont_x = cont_x
        self.cont_y = contact_rows(y0, y1)

    @property
    def centre(self):
        return self.cont_x + CONT / 2

    @property
    def cont_bottom(self):
        return self.cont_y[0]

    @property
    def cont_top(self):
        return self.cont_y[-1] + CONT


class Gate:
    def __init__(self, name, net, x0, x1, y0, y1):
        self.name = name
        self.net = net
        self.x0, self.x1 = x0, x1
        self.y0, self.y1 = y0, y1     # channel (Activ) span

    @property
    def centre(self):
        return (self.x0 + self.x1) / 2


class Strip:
    """Transistors on straight Activ runs along x, with vertical gates.

    items, left to right:
      ("col", net)              contacted source or drain
      ("gate", name, net, w, l) one gate finger of width w and length l
      ("gap",)                  uncontacted node between two gates of a stack
      ("break",)                end of an Activ run; the next run starts ACTIV_SPACE further on

    NMOS strips are aligned at the bottom of their Activ (edge = bottom), PMOS strips at the
    top (edge = top). Every gate of a run has the same width.
    """

    def __init__(self, kind, x0, edge, items):
        if kind not in ("n", "p"):
            raise TemplateError(f"strip kind {kind!r}")
        self.kind = kind
        self.edge = edge
        self.columns = []
        self.gates = {}
        self.runs = []

        runs = [[]]
        for item in items:
            if item[0] == "break":
                runs.append([])
            else:
                runs[-1].append(item)

        x = x0
        for number, run in enumerate(runs):
            if number:
                x += ACTIV_SPACE
            x = self._run(run, x)
        self.x1 = x

    def _span(self, width):
        if self.kind == "n":
            return self.edge, grid(self.edge + width)
        return grid(self.edge - width), self.edge

    def _run(self, run, x):
        widths = {item[3] for item in run if item[0] == "gate"}
        if len(widths) != 1:
            raise TemplateError(f"an Activ run needs gates of one width, found {sorted(widths)}")
        width = widths.pop()
        y0, y1 = self._span(width)
        if run[0][0] != "col" or run[-1][0] != "col":
            raise TemplateError("an Activ run must start and end with a contact column")

        start = x
        for index, item in enumerate(run):
            kind = item[0]
            if kind == "col":
                if index == 0:
                    cont_x = x + CONT_ACTIV_ENCLOSURE
                    x += END_COLUMN
                elif index == len(run) - 1:
                    cont_x = x + CONT_GATE_SPACE
                    x += END_COLUMN
                else:
                    cont_x = x + CONT_GATE_SPACE
                    x += INNER_COLUMN
                self.columns.append(Column(item[1], y0, y1, grid(cont_x)))
            elif kind == "gate":
                _, name, net, _, length = item
                if name in self.gates:
                    raise TemplateError(f"gate {name} appears twice")
                self.gates[name] = Gate(name, net, grid(x), grid(x + length), y0, y1)
                x += length
            elif kind == "gap":
                x += POLY_SPACE
            else:
                raise TemplateError(f"unknown strip item {item!r}")
        x = grid(x)
        if (x - start) * (y1 - y0) < ACTIV_AREA - 1e-9:
            raise TemplateError(f"Activ run at x {start:.3f} is under the minimum area")
        self.runs.append((grid(start), y0, x, y1))
        return x

    def column(self, net, index=0):
        found = [column for column in self.columns if column.net == net]
        if len(found) <= index:
            raise TemplateError(f"strip has no column {index} of net {net}")
        return found[index]

    def draw(self, cell):
        for x0, y0, x1, y1 in self.runs:
            cell.rect("Activ", x0, y0, x1, y1)
        for column in self.columns:
            for y in column.cont_y:
                cell.rect("Cont", column.cont_x, y, column.cont_x + CONT, y + CONT)
        for gate in self.gates.values():
            cell.rect("GatPoly", gate.x0, gate.y0 - POLY_ENDCAP, gate.x1, gate.y1 + POLY_ENDCAP)


def device_items(name, net_source, net_drain, gate_net, w, l, fingers, first="source"):
    """Items of a plain device with its fingers, contact columns alternating source and drain.

    The strip starts with the column named by first; with an even finger count it also ends on
    that net.
    """
    nets = (net_source, net_drain) if first == "source" else (net_drain, net_source)
    items = [("col", nets[0])]
    for finger in range(fingers):
        items.append(("gate", f"{name}.{finger + 1}", gate_net, w, l))
        items.append(("col", nets[(finger + 1) % 2]))
    return items


def poly_pad(cell, x_centre, y0):
    """A contacted poly landing 0.30 um square, bottom at y0; returns the contact box."""
    size = CONT + 2 * CONT_POLY_ENCLOSURE
    x0 = grid(x_centre - size / 2)
    cell.rect("GatPoly", x0, y0, x0 + size, y0 + size)
    cx, cy = x0 + CONT_POLY_ENCLOSURE, y0 + CONT_POLY_ENCLOSURE
    cell.rect("Cont", cx, cy, cx + CONT, cy + CONT)
    return (cx, cy, cx + CONT, cy + CONT)


def via1(cell, x_centre, y_centre):
    x0 = grid(x_centre - VIA1 / 2)
    y0 = grid(y_centre - VIA1 / 2)
    cell.rect("Via1", x0, y0, x0 + VIA1, y0 + VIA1)
    return (x0, y0, x0 + VIA1, y0 + VIA1)


def to_rail(cell, column, rail):
    """Metal1 from a column's contacts to its rail, with endcaps along x."""
    x0 = column.cont_x - METAL_ENDCAP
    x1 = column.cont_x + CONT + METAL_ENDCAP
    if rail == "VSS":
        cell.rect("Metal1", x0, 0, x1, column.cont_top)
    else:
        cell.rect("Metal1", x0, column.cont_bottom, x1, rows.VDD_RAIL_Y[0] + 0.01)
