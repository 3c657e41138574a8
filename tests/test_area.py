import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "tools"))
spec = importlib.util.spec_from_file_location("area_tool", ROOT / "tools" / "area.py")
area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area)

# leaf at w=2: channel 1 + diffusion 1.16, strip 5.73 x 10
LEAF_2 = 1.0 + 1.16 + 57.3
LEAF_4 = 2.0 + 2.32 + 57.3
CAP = 2 * 15.0
GATE = 0.15 + 0.58
NAND = 3.75


def library():
    return area.parse_subckts((CASES / "area_blocks.spice").read_text(), "case.spice")


def cells():
    return area.cell_areas(CASES / "liberty_small.lib")


# known answers

def test_leaf_with_default_and_given_width():
    lib = library()
    assert area.subckt_area("leaf", lib, cells()) == pytest.approx(LEAF_2)
    assert area.subckt_area("leaf", lib, cells(), {"w": 4.0}) == pytest.approx(LEAF_4)


def test_top_through_the_hierarchy():
    total = LEAF_2 + LEAF_4 + CAP + GATE + NAND + 4.0
    assert area.subckt_area("top", area.parse_subckts(
        (CASES / "area_blocks.spice").read_text().replace("tdc_hd__nand", "tdc_hd__demo_nand")),
        {"sky130_fd_sc_hd__demo_nand": NAND}) == pytest.approx(total)


def test_table_takes_the_drawn_area_where_drawn():
    lib = library()
    lib["top"].instances = [i for i in lib["top"].instances if i[2] != "tdc_hd__nand"]
    rows = {row[0]: row for row in area.block_table(lib, {}, {"array": 100.0}, top="top")}
    assert rows["leaf"][1] == 2
    assert rows["leaf"][2] == pytest.approx(LEAF_2 + LEAF_4)
    assert rows["leaf"][3] == pytest.approx((LEAF_2 + LEAF_4) * (1 + area.WIRING))
    assert rows["array"][2:] == (pytest.approx(4.0), 100.0, True)
    assert rows["devices"][1:3] == (2, pytest.approx(CAP + GATE))


def test_liberty_areas():
    areas = cells()
    assert areas["demo_nand"] == pytest.approx(NAND)
    assert "demo_reset_only" not in areas


# broken inputs

@pytest.mark.parametrize("line", [
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58",
    "XM1 A B VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58",
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=x2 L=0.5 ad=0.58 as=0.58",
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W={wx} L=0.5 ad=0.58 as=0.58",
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W={2*} L=0.5 ad=0.58 as=0.58",
    "XR1 A B VSS sky130_fd_pr__res_generic_po l=3",
    "XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=2",
    "XU A B VDD VSS missing_block",
    "XS A B VDD VSS demo",
    "M1 A B VSS VSS nfet W=1 L=1",
])
def test_garbled_line_fails(line):
    text = f".subckt demo A B VDD VSS\n{line}\n.ends demo\n"
    with pytest.raises(area.AreaError):
        area.subckt_area("demo", area.parse_subckts(text, "bad.spice"), {})


def test_unclosed_subckt_fails():
    with pytest.raises(area.AreaError):
        area.parse_subckts(".subckt demo A\nXC A VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2\n")


def test_missing_liberty_and_layout_fail(tmp_path):
    with pytest.raises(area.AreaError):
        area.cell_areas(tmp_path / "none.lib")
    with pytest.raises(area.AreaError):
        area.drawn_area(tmp_path / "none.gds")


def test_missing_netlists_fail(tmp_path):
    assert area.main(["--spice", str(tmp_path)]) == 1
