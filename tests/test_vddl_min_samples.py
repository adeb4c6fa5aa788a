import re
from pathlib import Path

import pytest

import vddl_min_samples
from vddl_min_samples import SearchError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "vddl_min_samples" / "values.csv"
VDD = 1.2


def read(path, samples=4, vddl=0.2):
    return vddl_min_samples.read_levels(path, "lcmlc_x1", samples, "tt_27C", vddl)


def edited(tmp_path, change):
    path = tmp_path / "values.csv"
    path.write_text(change(CASE.read_text()))
    return path


def test_levels_of_every_sample():
    assert read(CASE) == {1: (0.00012, 1.1999), 2: (0.0239, 1.1999), 3: (0.0001, 1.1761), 4: (0.0001, 1.1999)}


def test_samples_just_inside_both_limits_pass():
    assert vddl_min_samples.failing(read(CASE), VDD) == []


@pytest.mark.parametrize("row, sample, value", [
    ("swing_low", 2, "0.0241"), ("swing_high", 3, "1.1759"), ("swing_low", 4, "0.0241"), ("swing_high", 1, "1.1759"),
])
def test_a_sample_just_past_either_limit_fails(tmp_path, row, sample, value):
    path = edited(tmp_path, lambda text: re.sub(rf"(?m)^({row}_lcmlc_x1_samples,tt_27C cload=100f vddl=0.2 sample "
                                                rf"{sample},)\S+?(,V)", rf"\g<1>{value}\2", text))
    assert vddl_min_samples.failing(read(path), VDD) == [sample]


def test_failing_samples_in_order_whichever_level_misses(tmp_path):
    def change(text):
        text = text.replace("sample 4,0.0001,", "sample 4,0.5,")
        return text.replace("sample 1,1.1999,", "sample 1,0.7,")
    assert vddl_min_samples.failing(read(edited(tmp_path, change)), VDD) == [1, 4]


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda text: text.replace("sample 3,0.0001", "sample 3,0.00.01"), "the level is '0.00.01', not a number",
                 id="garbled"),
    pytest.param(lambda text: text.replace("sample 3,0.0001", "sample 3,nan"), "the level is 'nan', not a finite number",
                 id="not_finite"),
    pytest.param(lambda text: re.sub(r"(?m)^swing_high[^\n]* sample 4,.*\n", "", text), "sample 4 lacks a level of Z",
                 id="no_high"),
    pytest.param(lambda text: re.sub(r"(?m)^swing_[^\n]* sample 4,.*\n", "", text),
                 "values for 3 samples, not for samples 1 to 4", id="no_sample"),
    pytest.param(lambda text: text + "swing_low_lcmlc_x1_samples,tt_27C cload=100f vddl=0.2 sample 4,0.0001,V,layout\n",
                 "sample 4 has a second low level", id="twice"),
    pytest.param(lambda text: text.replace("vddl=0.2 sample 2,0.0239", "vddl=0.21 sample 2,0.0239"),
                 "is not tt_27C at vddl=0.2 and cload=100f", id="other_vddl"),
    pytest.param(lambda text: text.replace("cload=100f vddl=0.2 sample 2,0.0239", "cload=0 vddl=0.2 sample 2,0.0239"),
                 "is not tt_27C at vddl=0.2 and cload=100f", id="other_load"),
    pytest.param(lambda text: text.replace("tt_27C cload=100f vddl=0.2 sample 2", "ss_m40C cload=100f vddl=0.2 sample 2"),
                 "is not tt_27C", id="other_corner"),
    pytest.param(lambda text: text.replace("vddl=0.2 sample 2,", "vddl=0.2 sample two,"), "cannot read the point",
                 id="unread_point"),
    pytest.param(lambda text: text.replace("vddl=0.2 sample 2,", "vddl=0.2.0 sample 2,"),
                 "vddl is '0.2.0', not a number", id="garbled_vddl"),
    pytest.param(lambda text: text.replace("row,where,value", "row,where,number"), "not the header", id="header"),
    pytest.param(lambda text: text.replace(",0.0239,V,layout", ",0.0239,V"), "expected 5 columns", id="short_line"),
])
def test_values_that_cannot_be_read_fail(tmp_path, change, message):
    with pytest.raises(SearchError, match=re.escape(message)):
        read(edited(tmp_path, change))


def test_missing_values_fail(tmp_path):
    with pytest.raises(SearchError, match="is missing"):
        read(tmp_path / "values.csv")


def test_more_samples_than_written_fail():
    with pytest.raises(SearchError, match="not for samples 1 to 300"):
        read(CASE, samples=300)


# the search

def counter(limit_mv, seen):
    """Every sample converts at limit_mv and above; below it, one more fails at each step."""
    def count(millivolts):
        seen.append(millivolts)
        return max(0, (limit_mv - millivolts) // 10)
    return count


@pytest.mark.parametrize("start, limit, runs", [
    (200, 230, [200, 210, 220, 230]), (200, 200, [200, 190]), (250, 210, [250, 240, 230, 220, 210, 200]),
    (210, 200, [210, 200, 190]),
])
def test_search_finds_the_lowest_value_from_either_side(start, limit, runs):
    seen = []
    lowest, counts = vddl_min_samples.search(counter(limit, seen), start)
    assert lowest == limit
    assert seen == runs
    assert counts[limit] == 0 and counts[limit - 10] > 0


def test_search_that_never_changes_fails():
    with pytest.raises(SearchError, match="in 20 steps"):
        vddl_min_samples.search(lambda millivolts: 3, 200)


def test_search_to_zero_fails():
    with pytest.raises(SearchError, match="down to 0 V"):
        vddl_min_samples.search(lambda millivolts: 0, 50)


@pytest.mark.parametrize("arguments, message", [
    (["--start", "0.205"], "not on the 10 mV grid"),
    (["--start", "0.20", "--samples", "1"], "--samples must be 2 or more"),
])
def test_bad_arguments_fail(arguments, message):
    base = ["--config", "signoff/cordial.toml", "--corner", "tt_27C", "--samples", "300"]
    with pytest.raises(SearchError, match=re.escape(message)):
        vddl_min_samples.main(base + arguments)
