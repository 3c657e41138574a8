import os
import sys
from collections import Counter

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import draw_carray  # noqa: E402
import gen_carray  # noqa: E402


def schematic_units():
    """(bottom, top) of every instance line that gen_carray writes."""
    units = Counter()
    for line in gen_carray.netlist().splitlines():
        if line.startswith("X"):
            units[(line.split()[2], line.split()[1])] += 1
    return units


def centroid(cells):
    rows = [row for row, _ in cells]
    columns = [column for _, column in cells]
    return sum(rows) / len(rows), sum(columns) / len(columns)


def banks_by_side():
    found = {}
    for position, (side, name) in draw_carray.placement().items():
        found.setdefault((side, name), []).append(position)
    return found


# counts

def test_units_match_the_schematic():
    units = Counter(draw_carray.nets(draw_carray.placement()).values())
    assert units == schematic_units()
    assert sum(units.values()) == 650


def test_ballast_change_is_followed(monkeypatch):
    monkeypatch.setattr(gen_carray, "BALLAST", 150)
    units = Counter(draw_carray.nets(draw_carray.placement()).values())
    assert units == schematic_units()
    assert units[("VSS", "TOPP")] == 151


# placement

def test_even_banks_are_centred():
    rows, columns, _ = draw_carray.grid()
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for (side, name), cells in banks_by_side().items():
        if len(cells) % 2 == 0:
            assert centroid(cells) == pytest.approx(centre), (side, name)


def test_single_units_sit_next_to_the_centre():
    rows, columns, _ = draw_carray.grid()
    for side in "PN":
        (row, column), = banks_by_side()[(side, "bit0")]
        assert abs(row - (rows - 1) / 2) <= 0.5
        assert abs(column - (columns - 1) / 2) <= 1.5


def test_n_banks_mirror_p_banks():
    found = banks_by_side()
    for (side, name), cells in found.items():
        if side != "P":
            continue
        mirror = found[("N", name)]
        assert len(mirror) == len(cells)
        assert sorted(row for row, _ in mirror) == sorted(row for row, _ in cells)
        # a bank with an odd count leaves one unit a column apart
        assert centroid(mirror) == pytest.approx(centroid(cells), abs=1e-9 if len(cells) % 2 == 0 else 1.0)


def test_msb_spreads_over_the_array():
    rows, columns, _ = draw_carray.grid()
    cells = banks_by_side()[("P", "bit6")]
    assert {row for row, _ in cells} >= {0, rows - 1}
    assert len({column for _, column in cells}) == columns // 2


def test_column_sides_alternate_in_pairs():
    sides, partner = draw_carray.column_sides(8)
    assert sides == ["P", "N", "N", "P", "P", "N", "N", "P"]
    assert partner == {0: 1, 3: 2, 4: 5, 7: 6}


# bad input

def test_columns_not_a_multiple_of_four_fail(monkeypatch):
    monkeypatch.setattr(gen_carray, "BALLAST", 130)
    assert gen_carray.dummy_count()[1] == 23
    with pytest.raises(ValueError, match="column pairs"):
        draw_carray.grid()


def test_wrong_dummy_count_fails(monkeypatch):
    monkeypatch.setattr(gen_carray, "dummy_count", lambda: (23, 24, 99))
    with pytest.raises(ValueError, match="does not hold"):
        draw_carray.grid()


# picture

def test_png_is_small_and_well_formed(tmp_path):
    path = tmp_path / "array.png"
    draw_carray.write_png(draw_carray.build(), path, width=300)
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(data[16:20], "big") == 300
    assert len(data) < 100_000
