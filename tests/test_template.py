import klayout.db as kdb
import pytest

import kit_rows
import rows
import template
from template import RowCell, TemplateError

import cordial_fill_vddl_1
import cordial_tap_vddl


def region(*boxes):
    result = kdb.Region()
    for box in boxes:
        result.insert(template._box(*box))
    return result


WIDTH = 23 * rows.SITE_WIDTH
EDGE_STRIPS = region((-0.24, 1.75, 0.38, 4.17), (WIDTH - 0.38, 1.75, WIDTH + 0.24, 4.17))


# island rules

def test_island_inside_rules():
    template.check_island(region((2.17, 0.39, 4.0, 1.56)), EDGE_STRIPS, WIDTH)
    template.check_island(region((WIDTH - 4.0, 0.39, WIDTH - 2.17, 1.56)), EDGE_STRIPS, WIDTH)


@pytest.mark.parametrize("box, message", [
    ((2.5, 0.385, 4.0, 1.56), "leaves"),
    ((2.5, 0.39, 4.0, 1.565), "leaves"),
    ((2.165, 0.39, 4.0, 1.56), "cell edge"),
    ((2.5, 0.39, WIDTH - 2.165, 1.56), "cell edge"),
])
def test_island_just_past_row_limits(box, message):
    with pytest.raises(TemplateError, match=message):
        template.check_island(region(box), EDGE_STRIPS, WIDTH)


def test_island_distance_to_vdd_nwell():
    # a VDD NWell pocket in the middle of the cell, above the island
    island = region((4.0, 0.39, 6.0, 1.56))
    template.check_island(island, region((5.0, 3.36, 6.0, 4.17)), WIDTH)
    with pytest.raises(TemplateError, match="closer than 1.8"):
        template.check_island(island, region((5.0, 3.355, 6.0, 4.17)), WIDTH)

    # diagonal: 1.27 across and 1.27 up is 1.796 apart
    with pytest.raises(TemplateError, match="closer than 1.8"):
        template.check_island(island, region((7.27, 2.83, 8.0, 4.17)), WIDTH)
    template.check_island(island, region((7.28, 2.84, 8.0, 4.17)), WIDTH)


def test_island_on_vdd_nwell():
    with pytest.raises(TemplateError):
        template.check_island(region((4.0, 0.39, 6.0, 1.56)), region((5.0, 1.0, 6.0, 4.17)), WIDTH)


def test_generated_island_is_checked():
    cell = RowCell("with_island", 23)
    cell.frame()
    cell.island(2.17, 0.39, 4.0, 1.56)
    with pytest.raises(TemplateError, match="closer than 1.8"):
        cell.to_klayout()


# VDD NWell edge strips

def test_edge_strips():
    template.check_edge_strips(EDGE_STRIPS, WIDTH)
    short_left = region((-0.24, 1.75, 0.375, 4.17), (WIDTH - 0.38, 1.75, WIDTH + 0.24, 4.17))
    with pytest.raises(TemplateError, match="left edge strip"):
        template.check_edge_strips(short_left, WIDTH)
    short_right = region((-0.24, 1.75, 0.38, 4.17), (WIDTH - 0.38, 1.755, WIDTH + 0.24, 4.17))
    with pytest.raises(TemplateError, match="right edge strip"):
        template.check_edge_strips(short_right, WIDTH)


def test_cell_without_vdd_nwell_fails():
    cell = RowCell("no_well", 2)
    cell.rails()
    cell.substrate_tie()
    with pytest.raises(TemplateError, match="edge strip"):
        cell.to_klayout()


# pins and width

def test_pin_band():
    template.check_pin("A", 0.33, 1.30, 0.63, 1.80)
    with pytest.raises(TemplateError, match="pin band"):
        template.check_pin("A", 0.33, 1.295, 0.63, 1.80)
    with pytest.raises(TemplateError, match="pin band"):
        template.check_pin("A", 0.33, 2.80, 0.63, 3.305)


def test_pin_over_track_line():
    # Via1 is 0.19 wide, so x = 0.48 needs 0.095 of metal on each side
    template.check_pin("A", 0.385, 1.5, 0.575, 2.0)
    with pytest.raises(TemplateError, match="track line"):
        template.check_pin("A", 0.39, 1.5, 0.70, 2.0)


def test_width_in_sites():
    with pytest.raises(TemplateError):
        RowCell("half", 1.5)
    with pytest.raises(TemplateError):
        RowCell("none", 0)


# generated cells against the template

@pytest.mark.parametrize("module, sites", [(cordial_fill_vddl_1, 1), (cordial_tap_vddl, 4)])
def test_row_cell_profile(tmp_path, module, sites):
    path = module.build().write(tmp_path)
    layout = kit_rows.read_gds(path)
    name = path.stem
    profile = kit_rows.row_profile(layout, name)
    width = sites * rows.SITE_WIDTH

    assert profile["boundary"] == pytest.approx((0, 0, width, rows.ROW_HEIGHT))
    assert profile["vss_rail"] == pytest.approx(rows.VSS_RAIL_Y)
    assert profile["vdd_rail"] == pytest.approx(rows.VDD_RAIL_Y)
    assert profile["substrate_tie"] == pytest.approx(rows.SUBSTRATE_TIE_Y)
    assert profile["well_tie"] == pytest.approx(rows.WELL_TIE_Y)
    assert profile["pmos_psd"] == pytest.approx((-0.07, width + 0.07, *rows.PMOS_PSD_Y))
    assert profile["vdd_nwell"] == pytest.approx((-0.24, width + 0.24, *rows.VDD_NWELL_Y))
    assert profile["tie_contacts"] == pytest.approx(rows.tie_contact_xs(width))

    metal2 = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(10, 0)))
    track = template._box(0, rows.VDDL_TRACK_Y[0], width, rows.VDDL_TRACK_Y[1])
    assert (kdb.Region(track) - metal2).is_empty()

    texts = {shape.text_string for shape in layout.top_cell().each_shape(layout.find_layer(10, 25))}
    assert texts == {"VDDL"}


def test_filler_tie_implant_meets_area():
    # the 1-site tie implant keeps its height and reaches 0.11 past each edge to make 0.25 um2
    layout = cordial_fill_vddl_1.build().to_klayout()
    psd = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(14, 0))).merged()
    tie = [polygon.bbox() for polygon in psd.each() if polygon.bbox().bottom < 0]
    assert len(tie) == 1
    assert (tie[0].left, tie[0].bottom, tie[0].right, tie[0].top) == (-110, -180, 590, 180)
    assert tie[0].area() * 1e-6 >= 0.25


def test_wide_cell_tie_implant_keeps_kit_edges():
    layout = cordial_tap_vddl.build().to_klayout()
    psd = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(14, 0))).merged()
    tie = [polygon.bbox() for polygon in psd.each() if polygon.bbox().bottom < 0]
    assert (tie[0].left, tie[0].right) == (-70, 1990)
