import random
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import kit_rows  # noqa: E402
import rows  # noqa: E402
from cases import synthetic_rows  # noqa: E402

WIDE_CELLS = {"sg13g2_dlhq_1", "sg13g2_slgcp_1", "sg13g2_o21ai_1", "sg13g2_nor2b_1", "sg13g2_nor2b_2"}


@pytest.fixture(scope="module")
def kit():
    return kit_rows.read_gds(kit_rows.kit_gds())


def listing(entries):
    return ", ".join(f"{name} {side} {value:.3f}" for name, side, value in entries)


# kit cells

def test_kit_overhang(kit):
    wide = kit_rows.check_overhang(kit, limit=0.30)
    print("kit NWell past 0.24 um:", listing(wide))
    assert {name for name, _, _ in wide} == WIDE_CELLS, listing(wide)


@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_fill_1"])
def test_template_matches_kit(kit, name):
    profile = kit_rows.row_profile(kit, name)
    x0, y0, x1, y1 = profile["boundary"]
    width = x1 - x0
    implant = rows.IMPLANT_EDGE_EXTENSION
    nwell = rows.NWELL_EDGE_EXTENSION

    assert (x0, y0, y1) == (0, 0, rows.ROW_HEIGHT)
    assert profile["vss_rail"] == pytest.approx(rows.VSS_RAIL_Y)
    assert profile["vdd_rail"] == pytest.approx(rows.VDD_RAIL_Y)
    assert profile["substrate_tie"] == pytest.approx(rows.SUBSTRATE_TIE_Y)
    assert profile["well_tie"] == pytest.approx(rows.WELL_TIE_Y)
    assert profile["substrate_tie_psd"] == pytest.approx((-implant, width + implant, *rows.SUBSTRATE_TIE_PSD_Y))
    assert profile["pmos_psd"] == pytest.approx((-implant, width + implant, *rows.PMOS_PSD_Y))
    assert profile["vdd_nwell"] == pytest.approx((-nwell, width + nwell, *rows.VDD_NWELL_Y))
    assert profile["tie_contacts"] == pytest.approx(rows.tie_contact_xs(width))


# overhang limits

def test_overhang_just_past_limit(tmp_path):
    path = synthetic_rows.write_row(tmp_path / "row.gds", [("wide", {"right": 0.305})])
    with pytest.raises(kit_rows.RowProfileError, match="wide right 0.305"):
        kit_rows.check_overhang(kit_rows.read_gds(path), limit=0.30)


def test_overhang_at_limit(tmp_path):
    cells = [("wide", {"left": 0.30}), ("plain", {})]
    path = synthetic_rows.write_row(tmp_path / "row.gds", cells)
    assert kit_rows.check_overhang(kit_rows.read_gds(path), limit=0.30) == [("wide", "left", 0.30)]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("flip", [False, True])
def test_widest_overhang(tmp_path, flip, reverse):
    first = {"left": 0.26, "right": 0.28}
    second = {"left": 0.29, "right": 0.25}
    if flip:
        first = {"left": first["right"], "right": first["left"]}
        second = {"left": second["right"], "right": second["left"]}
    cells = [("first", first), ("second", second)]
    if reverse:
        cells.reverse()
    layout = kit_rows.read_gds(synthetic_rows.write_row(tmp_path / "row.gds", cells))

    widest, holders = kit_rows.widest_overhang(layout)
    assert widest == 0.29
    assert holders == [("second", "right" if flip else "left", 0.29)]


@pytest.mark.parametrize("reverse", [False, True])
def test_widest_overhang_tie(tmp_path, reverse):
    cells = [("first", {"right": 0.27}), ("second", {"left": 0.27})]
    if reverse:
        cells.reverse()
    layout = kit_rows.read_gds(synthetic_rows.write_row(tmp_path / "row.gds", cells))
    assert kit_rows.widest_overhang(layout) == (0.27, [("first", "right", 0.27), ("second", "left", 0.27)])


def test_overhang_stops_short(tmp_path):
    path = synthetic_rows.write_row(tmp_path / "row.gds", [("short", {"left": -0.05})])
    reach = kit_rows.nwell_overhang(kit_rows.read_gds(path), "short")
    assert reach == {"left": -0.05, "right": 0.24, "bottom": -1.75, "top": 0.39}


# profile of a drawn cell

def test_synthetic_profile(tmp_path):
    path = synthetic_rows.write_row(tmp_path / "row.gds", [("cell", {"sites": 2})])
    profile = kit_rows.row_profile(kit_rows.read_gds(path), "cell")
    assert profile["vss_rail"] == (-0.22, 0.22)
    assert profile["vdd_rail"] == (3.56, 4.0)
    assert profile["tie_contacts"] == [0.24, 0.72]


@pytest.mark.parametrize("options, supply", [
    ({"vss_rail": False}, "VSS"),
    ({"vdd_rail": False}, "VDD"),
    ({"rail_trim": 0.005}, "VDD"),
])
def test_missing_rail(tmp_path, options, supply):
    layout = kit_rows.read_gds(synthetic_rows.write_row(tmp_path / "row.gds", [("cell", options)]))
    with pytest.raises(kit_rows.RowProfileError, match=f"no {supply} rail"):
        kit_rows.row_profile(layout, "cell")


def test_missing_cell_or_boundary(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("bare").shapes(layout.layer(*rows.GDS["NWell"])).insert(kdb.DBox(0, 0, 1, 1))
    with pytest.raises(kit_rows.RowProfileError, match="no cell"):
        kit_rows.row_profile(layout, "absent")
    with pytest.raises(kit_rows.RowProfileError, match="no prBoundary"):
        kit_rows.row_profile(layout, "bare")
    with pytest.raises(kit_rows.RowProfileError, match="no cell with a prBoundary"):
        kit_rows.widest_overhang(layout)


# unreadable input

def test_missing_gds(tmp_path):
    with pytest.raises(kit_rows.RowProfileError, match="no GDS file"):
        kit_rows.read_gds(tmp_path / "absent.gds")


@pytest.mark.parametrize("head", [b"", kit_rows.GDS_HEADER])
def test_garbled_gds(tmp_path, head):
    path = tmp_path / "garbled.gds"
    path.write_bytes(head + random.Random(7).randbytes(4096))
    with pytest.raises(kit_rows.RowProfileError):
        kit_rows.read_gds(path)


def test_empty_gds(tmp_path):
    path = tmp_path / "empty.gds"
    kdb.Layout().write(str(path))
    with pytest.raises(kit_rows.RowProfileError, match="no cells"):
        kit_rows.read_gds(path)


def test_kit_gds_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit_rows.RowProfileError, match="PDK_ROOT"):
        kit_rows.kit_gds()


def test_every_kit_tie_implant_spans_its_cell(kit):
    # the filler's tie implant reaches 0.11 into each neighbour, which must already have pSD there
    short = []
    for name in kit_rows.bounded_cells(kit):
        profile = kit_rows.row_profile(kit, name)
        x0, _, x1, _ = profile["boundary"]
        psd = profile["substrate_tie_psd"]
        if psd is None or psd[0] > x0 or psd[1] < x1 or psd[2] > -0.18 or psd[3] < 0.18:
            short.append((name, psd))
    assert not short, short
