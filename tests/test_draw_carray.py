import os
import sys
from collections import Counter

import gdstk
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


@pytest.mark.parametrize("ballast", [147, 237])
def test_each_column_wires_its_own_side(monkeypatch, ballast):
    # with 237 ballast units some fill dummies sit in the first row of a P column
    monkeypatch.setattr(gen_carray, "BALLAST", ballast)
    units = draw_carray.nets(draw_carray.placement())
    rows, columns, _ = draw_carray.grid()
    tops = draw_carray.column_tops(units)
    for column in range(1, columns + 1):
        for row in range(1, rows + 1):
            assert units[(row, column)][1] in ("VSS", tops[column])
    assert sorted(tops.values()).count("TOPP") == columns // 2


def test_mixed_column_fails():
    units = draw_carray.nets(draw_carray.placement())
    column = next(column for column, top in draw_carray.column_tops(units).items() if top == "TOPP")
    units[(2, column)] = ("VSS", "TOPN")
    with pytest.raises(ValueError, match="not one side"):
        draw_carray.column_tops(units)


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


# substrate ring

def rectangles(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return found


def inside(inner, outer, margin):
    return (inner[0] - outer[0] >= margin - 1e-9 and inner[1] - outer[1] >= margin - 1e-9
            and outer[2] - inner[2] >= margin - 1e-9 and outer[3] - inner[3] >= margin - 1e-9)


def enclosed(inner, outers, margin):
    return any(inside(inner, outer, margin) for outer in outers)


@pytest.fixture(scope="module")
def drawn():
    return draw_carray.build().top_level()[0]


def test_ring_surrounds_the_array(drawn):
    metal = [box for layer in (draw_carray.MET2, draw_carray.MET3, draw_carray.MET4, draw_carray.MET5)
             for box in rectangles(drawn, layer)]
    ring = rectangles(drawn, draw_carray.TAP)
    assert len(ring) == 4
    left = min(box[0] for box in ring)
    right = max(box[2] for box in ring)
    bottom = min(box[1] for box in ring)
    top = max(box[3] for box in ring)
    width = draw_carray.RING_WIDTH
    inner = (left + width, bottom + width, right - width, top - width)
    # the VSS stubs are the only metal that crosses into the ring
    crossing = [box for box in metal if not inside(box, inner, 0.0)]
    assert len(crossing) == 2
    assert all(box[1] == pytest.approx(-draw_carray.TRUNK_DROP - draw_carray.TRUNK_WIDTH / 2) for box in crossing)


def test_ring_contacts_follow_the_rules(drawn):
    taps = rectangles(drawn, draw_carray.TAP)
    implants = rectangles(drawn, draw_carray.PSDM)
    li = rectangles(drawn, draw_carray.LI)
    met1 = rectangles(drawn, draw_carray.MET1)
    licons = rectangles(drawn, draw_carray.LICON)
    mcons = rectangles(drawn, draw_carray.MCON)
    for box in licons + mcons:
        assert box[2] - box[0] == pytest.approx(0.17) and box[3] - box[1] == pytest.approx(0.17)
    assert all(enclosed(box, taps, 0.12) and enclosed(box, li, 0.08) for box in licons)
    assert all(enclosed(box, li, 0.0) and enclosed(box, met1, 0.06) for box in mcons)
    assert all(enclosed(box, implants, 0.125) for box in taps)


def test_ring_contact_count(drawn):
    taps = rectangles(drawn, draw_carray.TAP)
    width = max(box[2] for box in taps) - min(box[0] for box in taps)
    height = max(box[3] for box in taps) - min(box[1] for box in taps)
    # one licon and one mcon for every micrometre of ring
    expected = 2 * (width + height)
    for layer in (draw_carray.LICON, draw_carray.MCON):
        assert abs(len(rectangles(drawn, layer)) - expected) < 10


def test_ring_contacts_keep_their_spacing(drawn):
    for layer, space in ((draw_carray.LICON, 0.17), (draw_carray.MCON, 0.19)):
        centres = sorted(((box[0] + box[2]) / 2, (box[1] + box[3]) / 2) for box in rectangles(drawn, layer))
        for (x0, y0), (x1, y1) in zip(centres, centres[1:]):
            assert max(abs(x1 - x0), abs(y1 - y0)) >= 0.17 + space - 1e-9


def test_ring_sits_on_the_grid(drawn):
    for layer in (draw_carray.TAP, draw_carray.PSDM, draw_carray.LICON, draw_carray.LI, draw_carray.MCON):
        for box in rectangles(drawn, layer):
            for value in box:
                assert abs(value / 0.005 - round(value / 0.005)) < 1e-6, (layer, box)


def test_vss_trunk_lands_on_the_ring(drawn):
    taps = rectangles(drawn, draw_carray.TAP)
    ring_met1 = [box for box in rectangles(drawn, draw_carray.MET1) if box in taps]
    met2 = rectangles(drawn, draw_carray.MET2)
    landed = [box for box in rectangles(drawn, draw_carray.VIA1)
              if enclosed(box, ring_met1, 0.085) and enclosed(box, met2, 0.085)]
    assert len(landed) == 2
    assert {round((box[1] + box[3]) / 2, 3) for box in landed} == {-draw_carray.TRUNK_DROP}
    assert landed[0][0] < 0 < draw_carray.grid()[1] * draw_carray.PITCH_X < landed[1][0] or \
        landed[1][0] < 0 < draw_carray.grid()[1] * draw_carray.PITCH_X < landed[0][0]


def test_ring_around_nothing_fails():
    with pytest.raises(ValueError, match="nothing drawn"):
        draw_carray.substrate_ring(gdstk.Cell("empty"))
