# ============================================================================
# test_rtl_table.py                 Loop setting table in the datasheet
# ============================================================================

import pytest

from censa import rtl_table

DISTANCES = range(-3, 4)


def by_distance(*codes):
    return dict(zip(DISTANCES, codes))


@pytest.fixture
def small_table(monkeypatch):
    monkeypatch.setattr(rtl_table.loop_setting, "BAND_TYPICAL", {24: 4, 25: 5, 26: 5, 27: 6})
    monkeypatch.setattr(rtl_table.loop_setting, "GM_CODE", {
        24: by_distance(0, 0, 1, 1, 1, 3, 3),
        25: by_distance(0, 0, 1, 1, 1, 3, 3),
        26: by_distance(0, 1, 1, 2, 1, 1, 3),
        27: by_distance(2, 2, 2, 2, 2, 2, 2),
    })
    monkeypatch.setattr(rtl_table.loop_setting, "WIN_CODE", {
        24: by_distance(3, 3, 2, 1, 1, 0, 0),
        25: by_distance(3, 3, 2, 1, 1, 0, 0),
        26: by_distance(3, 3, 2, 1, 1, 0, 0),
        27: by_distance(3, 1, 1, 1, 1, 1, 1),
    })


SMALL = """\
=====  ============  ===========================  ==========================
N      Typical band  gm code by distance          win code by distance
=====  ============  ===========================  ==========================
24–25  4, 5          ≤ −2: 0, −1 to 1: 1, ≥ 2: 3  ≤ −2: 3, −1: 2, 0 to 1: 1,
                                                  ≥ 2: 0
26     5             ≤ −3: 0, −2 to −1: 1, 0: 2,  same as N = 24
                     1 to 2: 1, ≥ 3: 3
27     6             all: 2                       ≤ −3: 3, ≥ −2: 1
=====  ============  ===========================  ==========================
"""


# ----------------------------------------------------------------------------
# Datasheet against the model's table
# ----------------------------------------------------------------------------

def test_datasheet_holds_the_generated_table():
    text = rtl_table.DATASHEET.read_text(encoding="utf-8")
    _, table, _ = rtl_table.split_datasheet(text)
    assert table.strip("\n") == rtl_table.datasheet_table().strip("\n"), \
        f"rerun {rtl_table.COMMAND} --datasheet after a change to loop_setting.py"


def test_every_line_stays_within_its_column():
    lines = rtl_table.datasheet_table().splitlines()
    starts = [index for index, char in enumerate(lines[0]) if char == "=" and (index == 0 or lines[0][index - 1] == " ")]
    for line in lines[1:]:
        for start in starts[1:]:
            assert line[start - 2:start].strip() == "", line


# ----------------------------------------------------------------------------
# Hand-made table
# ----------------------------------------------------------------------------

def test_small_table_is_rendered_exactly(small_table):
    assert rtl_table.datasheet_table() == SMALL


def test_a_moved_boundary_does_not_match(small_table, monkeypatch):
    moved = dict(rtl_table.loop_setting.GM_CODE)
    moved[24] = by_distance(0, 0, 1, 1, 1, 1, 3)
    monkeypatch.setattr(rtl_table.loop_setting, "GM_CODE", moved)
    rendered = rtl_table.datasheet_table()
    assert rendered != SMALL

    rows = [" ".join(line.split()) for line in rendered.splitlines()]
    assert "24 4 ≤ −2: 0, −1 to 2: 1, ≥ 3: 3 ≤ −2: 3, −1: 2, 0 to 1: 1," in rows
    assert "25 5 ≤ −2: 0, −1 to 1: 1, ≥ 2: 3 same as N = 24" in rows


@pytest.mark.parametrize("codes, expected", [
    (by_distance(0, 0, 1, 1, 1, 3, 3), ["≤ −2: 0", "−1 to 1: 1", "≥ 2: 3"]),
    (by_distance(0, 1, 1, 1, 1, 1, 1), ["≤ −3: 0", "≥ −2: 1"]),
    (by_distance(1, 1, 1, 2, 1, 1, 1), ["≤ −1: 1", "0: 2", "≥ 1: 1"]),
    (by_distance(0, 0, 0, 0, 0, 0, 0), ["all: 0"]),
])
def test_ranges(codes, expected):
    assert rtl_table.ranges(codes) == expected


def test_a_table_with_a_gap_is_refused(small_table, monkeypatch):
    gap = {n: {d: code for d, code in codes.items() if d != 0} for n, codes in rtl_table.loop_setting.GM_CODE.items()}
    monkeypatch.setattr(rtl_table.loop_setting, "GM_CODE", gap)
    monkeypatch.setattr(rtl_table.loop_setting, "WIN_CODE", gap)
    with pytest.raises(ValueError):
        rtl_table.datasheet_table()


# ----------------------------------------------------------------------------
# Rewrite in place
# ----------------------------------------------------------------------------

def test_rewrite_replaces_only_the_marked_table(small_table, tmp_path):
    path = tmp_path / "datasheet.rst"
    before = "2. Operation\n============\n\nThe table below.\n\n" + rtl_table.TABLE_START + "\n"
    after = rtl_table.TABLE_END + "\n\nText after.\n"
    path.write_text(before + "\nold table\n\n" + after, encoding="utf-8")
    rtl_table.main(["--datasheet", str(path)])
    assert path.read_text(encoding="utf-8") == before + "\n" + SMALL + "\n" + after


@pytest.mark.parametrize("text", ["no markers\n",
                                  rtl_table.TABLE_START + "\n",
                                  rtl_table.TABLE_END + "\n" + rtl_table.TABLE_START + "\n"])
def test_rewrite_needs_one_pair_of_markers(tmp_path, text):
    path = tmp_path / "datasheet.rst"
    path.write_text(text, encoding="utf-8")
    with pytest.raises(ValueError):
        rtl_table.main(["--datasheet", str(path)])
    assert path.read_text(encoding="utf-8") == text
