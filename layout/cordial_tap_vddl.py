from template import RowCell

# landing for a two-row Via2 array from the block's Metal3 strap
LANDING = (0.48, 0.69, 1.44, 1.45)


def build():
    cell = RowCell("cordial_tap_vddl", 4)
    cell.frame()
    cell.rect("Metal2", *LANDING)
    cell.rect("Metal2.pin", *LANDING)
    return cell
