from template import RowCell


def build():
    cell = RowCell("cordial_fill_vddl_1", 1)
    cell.frame()
    return cell
