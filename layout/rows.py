"""Row template numbers of CORDIAL cells, in um, in the cell's own frame."""

SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78

# rails
VSS_RAIL_Y = (-0.22, 0.22)
VDD_RAIL_Y = (3.56, 4.00)

# ties under the rails
SUBSTRATE_TIE_Y = (-0.15, 0.15)
SUBSTRATE_TIE_PSD_Y = (-0.18, 0.18)
WELL_TIE_Y = (3.63, 3.93)
TIE_CONT_SIZE = 0.16
TIE_CONT_X0 = 0.16
IMPLANT_EDGE_EXTENSION = 0.07

# VDD NWell and the pSD over it
VDD_NWELL_Y = (1.75, 4.17)
NWELL_EDGE_EXTENSION = 0.24
NWELL_EDGE_STRIP_END = 0.38
PMOS_PSD_Y = (1.76, 3.60)

# VDDL Metal2 track
VDDL_TRACK_Y = (0.69, 0.99)

# VDDL NWell island
ISLAND_Y = (0.39, 1.56)
ISLAND_EDGE_CLEARANCE = 2.17
ISLAND_NWELL_CLEARANCE = 1.80

# signal pins
PIN_BAND_Y = (1.30, 3.30)
TRACK_PITCH = 0.48

# GDS layers of the kit (layer, datatype)
GDS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


def tie_contact_xs(width):
    """Centres of the tie contacts of a cell of the given width."""
    count = round(width / SITE_WIDTH)
    return [TIE_CONT_X0 + TIE_CONT_SIZE / 2 + SITE_WIDTH * k for k in range(count)]
