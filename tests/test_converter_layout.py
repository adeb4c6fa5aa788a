import copy

import pytest

import converter
import devices
import rows
from template import TemplateError


VARIANTS = list(converter.VARIANTS)


def plan(name="cordial_lcmlc_x1", **changes):
    sizes = copy.deepcopy(converter.VARIANTS[name]["sizes"])
    for key, value in changes.items():
        device, attribute = key.rsplit("_", 1)
        sizes[device][attribute] = value
    return converter.floorplan(name, sizes)


def pin_centres(cell):
    return {text: x for layer, text, x, _ in cell.labels if text in ("A", "Z")}


def mirror(w):
    return {"MP1_w": w, "MP1C_w": w, "MP2_w": w, "MP2C_w": w}


@pytest.mark.parametrize("name, sites", [("cordial_lcmlc_x1", 25), ("cordial_lcmlc_x4", 36),
                                         ("cordial_cmlc_x1", 25)])
def test_site_count_with_pins_on_track_lines(name, sites):
    floorplan = plan(name)
    assert floorplan.sites == sites
    for track in (floorplan.a_track, floorplan.z_track):
        assert track / rows.TRACK_PITCH == pytest.approx(round(track / rows.TRACK_PITCH))


@pytest.mark.parametrize("name", VARIANTS)
def test_default_layout_keeps_the_row_rules(name):
    # to_klayout runs the island and edge-strip checks of the template
    converter.build(name).to_klayout()


def test_reference_has_the_x1_width_and_pins():
    x1, cmlc = plan("cordial_lcmlc_x1"), plan("cordial_cmlc_x1")
    assert (cmlc.width, cmlc.a_track, cmlc.z_track) == (x1.width, x1.a_track, x1.z_track)
    drawn = pin_centres(converter.build("cordial_cmlc_x1"))
    assert drawn == pytest.approx(pin_centres(converter.build("cordial_lcmlc_x1")))
    assert drawn == pytest.approx({"A": x1.a_track, "Z": x1.z_track})


# listed miss: the footprint's pins are not enforced, and this size draws A two tracks left of the x1's
def test_reference_size_that_moves_its_a_pin_fails():
    # MN1 and MN2 at 1.77 um keep the island where the x1's is, at 1.78 um MP0's other VDDL column
    # takes the A pin
    plan("cordial_cmlc_x1", MN1_l=1.77, MN2_l=1.77)
    with pytest.raises(TemplateError, match="leaves the footprint of cordial_lcmlc_x1: 25 sites, A at 6.72"):
        plan("cordial_cmlc_x1", MN1_l=1.78, MN2_l=1.78)


def test_reference_has_no_cascodes_and_one_output_pair():
    floorplan = plan("cordial_cmlc_x1")
    assert list(floorplan.pmos.gates) == ["MP2.1", "MP1.1", "MP1.2", "MP1.3"]
    assert list(floorplan.out_n.gates) == ["MN3"]
    assert list(floorplan.out_p.gates) == ["MP3"]


def test_x4_has_four_units_and_two_output_stacks():
    floorplan = plan("cordial_lcmlc_x4")
    assert len(converter.gates_of(floorplan.nmos, "MN2")) == 4
    assert len(converter.gates_of(floorplan.pmos, "MP2")) == 4
    assert len(converter.gates_of(floorplan.pmos, "MP2C")) == 4
    assert list(floorplan.out_p.gates) == ["MP3.1", "MP3C.1", "MP3C.2", "MP3.2"]
    assert [column.net for column in floorplan.out_n.columns] == ["VSS", "Z", "VSS"]


def test_x4_width_limit_just_inside_and_just_past():
    assert plan("cordial_lcmlc_x4", MP1_l=0.34, MP2_l=0.34).sites == 36
    with pytest.raises(TemplateError, match="cordial_lcmlc_x4 needs 37 sites, more than 36"):
        plan("cordial_lcmlc_x4", MP1_l=0.35, MP2_l=0.35)


def test_island_clear_of_both_wells_and_the_edges():
    floorplan = plan()
    x0, _, x1, top = floorplan.island
    assert x0 - floorplan.left_well >= converter.ISLAND_SIDE_CLEARANCE - 1e-9
    assert floorplan.right_well - x1 >= converter.ISLAND_SIDE_CLEARANCE - 1e-9
    assert converter.NWELL_STRIP_BOTTOM - top >= rows.ISLAND_NWELL_CLEARANCE
    assert min(x0, floorplan.width - x1) >= rows.ISLAND_EDGE_CLEARANCE


def test_width_limit_just_inside_and_just_past():
    assert plan(MN1_l=1.80, MN2_l=1.80).sites == converter.VARIANTS["cordial_lcmlc_x1"]["max_sites"]
    with pytest.raises(TemplateError, match="26 sites"):
        plan(MN1_l=1.82, MN2_l=1.82)


def test_mirror_units_lie_on_one_b_bar():
    floorplan = plan(MP1_series=3)
    names = list(floorplan.pmos.gates)
    assert names == ["MP2C", "MP2", "MP1.1", "MP1.2", "MP1.3", "MP1C"]
    lengths = {round(gate.x1 - gate.x0, 3) for name, gate in floorplan.pmos.gates.items() if "C" not in name}
    assert lengths == {converter.SIZES["MP2"]["l"]}


def test_mirror_height_just_inside_and_just_past():
    plan(**mirror(0.96))
    with pytest.raises(TemplateError, match="mirror PMOS"):
        plan(**mirror(0.97))


def test_island_height_just_inside_and_just_past():
    plan(MP0_w=0.50)
    with pytest.raises(TemplateError, match="MP0 is too wide"):
        plan(MP0_w=0.51)


def test_a_pin_between_the_an_columns():
    floorplan = plan()
    assert floorplan.a_column.net == "VDDL"
    assert abs(floorplan.a_track - floorplan.a_column.centre) + 0.105 <= converter.A_PIN_REACH + 1e-9


def test_lower_half_height_just_inside_and_just_past():
    plan(MN0_w=0.94, MN1_w=0.94, MN2_w=0.94)
    with pytest.raises(TemplateError, match="lower half"):
        plan(MN0_w=0.95, MN1_w=0.95, MN2_w=0.95)


@pytest.mark.parametrize("changes, message", [
    ({"MP0_nf": 5}, "MP0: 5 fingers"),
    ({"MN0_nf": 3}, "MN0: 3 fingers"),
    ({"MN1_nf": 3, "MN2_nf": 3}, "MN1: 3 fingers"),
    ({"MP1_series": 9}, "MP1: 9 units in series"),
    ({"MN1_l": 0.91}, "MN1 and MN2 are units of one size"),
    ({"MN1_nf": 2}, "MN2 needs a whole number of MN1's units"),
    ({"MP2_l": 0.31}, "MP1 and MP2 are units of one size"),
    ({"MP3_nf": 3}, "MP3: 3 fingers"),
    ({"MP3_nf": 2}, "MP3, MP3C, MN3, MN3C need one finger count"),
    ({"MP1C_w": 0.35}, "one width"),
    ({"MN3_l": 0.26}, "one length"),
])
def test_sizes_the_floorplan_cannot_draw(changes, message):
    with pytest.raises(TemplateError, match=message):
        plan(**changes)


@pytest.mark.parametrize("name, changes, message", [
    ("cordial_lcmlc_x4", {"MN2_nf": 3}, "MN2: 3 fingers"),
    ("cordial_lcmlc_x4", {"MP2_nf": 2}, "MP2, MP2C need one finger count"),
    ("cordial_cmlc_x1", {"MP3_nf": 3}, "MP3: 3 fingers"),
    ("cordial_cmlc_x1", {"MN3_l": 0.26}, "MP3 and MN3 share a gate"),
    ("cordial_cmlc_x1", {"MN1_l": 1.90, "MN2_l": 1.90}, "cordial_cmlc_x1 needs 26 sites, more than 25"),
])
def test_sizes_the_other_variants_cannot_draw(name, changes, message):
    with pytest.raises(TemplateError, match=message):
        plan(name, **changes)


def test_reference_refuses_cascode_sizes():
    with pytest.raises(TemplateError, match="sizes need exactly MN0, MN1, MN2, MN3, MP0, MP1, MP2, MP3$"):
        converter.floorplan("cordial_cmlc_x1", {"MP1C": dict(converter.SIZES["MP1C"])})


def test_mn2_may_have_a_whole_number_of_mn1_units():
    floorplan = plan(MN2_nf=2)
    assert [column.net for column in floorplan.nmos.columns] == ["VSS", "BN", "VSS", "B", "VSS"]
    assert floorplan.sites == 25


def test_size_without_finger_count_fails():
    sizes = copy.deepcopy(converter.SIZES)
    del sizes["MN2"]["nf"]
    with pytest.raises(TemplateError, match="w, l and nf"):
        converter.Floorplan(sizes)


def test_mirror_without_series_count_fails():
    sizes = copy.deepcopy(converter.SIZES)
    del sizes["MP1"]["series"]
    with pytest.raises(TemplateError, match="w, l, nf and series"):
        converter.Floorplan(sizes)


def test_two_fingers_share_the_middle_vss_column():
    floorplan = plan(MN1_nf=2, MN2_nf=2, MN1_l=0.50, MN2_l=0.50)
    assert [column.net for column in floorplan.nmos.columns] == ["VSS", "BN", "VSS", "B", "VSS"]
    assert len(floorplan.nmos.runs) == 1
    one = plan()
    assert [column.net for column in one.nmos.columns] == ["VSS", "BN", "B", "VSS"]
    assert len(one.nmos.runs) == 2


def test_unequal_widths_break_the_activ_run():
    first = devices.device_items("MA", "VSS", "X", "G", 0.30, 0.13, 2)
    same = devices.device_items("MB", "VSS", "Y", "G", 0.30, 0.13, 2)
    wider = devices.device_items("MB", "VSS", "Y", "G", 0.40, 0.13, 2)
    assert ("break",) not in converter._chain([first, same])
    chained = converter._chain([first, wider])
    assert ("break",) in chained
    assert len(devices.Strip("n", 0, 0.5, chained).runs) == 2


def test_strip_refuses_mixed_widths_in_one_run():
    items = [("col", "S"), ("gate", "M.1", "G", 0.30, 0.13), ("col", "D"),
             ("gate", "M.2", "G", 0.40, 0.13), ("col", "S")]
    with pytest.raises(TemplateError, match="one width"):
        devices.Strip("n", 0, 0.5, items)


def test_strip_refuses_a_finger_too_narrow_to_contact():
    with pytest.raises(TemplateError, match="too narrow"):
        devices.Strip("n", 0, 0.5, devices.device_items("M", "S", "D", "G", 0.29, 0.13, 1))
    devices.Strip("n", 0, 0.5, devices.device_items("M", "S", "D", "G", 0.30, 0.13, 1))


def test_strip_column_positions():
    strip = devices.Strip("n", 0.2, 0.5, devices.device_items("M", "S", "D", "G", 0.30, 0.26, 2))
    assert [column.net for column in strip.columns] == ["S", "D", "S"]
    assert strip.columns[0].cont_x == pytest.approx(0.27)
    assert strip.gates["M.1"].x0 == pytest.approx(0.54)
    assert strip.columns[1].centre == pytest.approx(0.99)
    assert strip.x1 == pytest.approx(0.2 + 2 * devices.END_COLUMN + devices.INNER_COLUMN + 0.52)
