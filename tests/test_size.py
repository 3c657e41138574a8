import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("size_tool", ROOT / "tools" / "size.py")
size = importlib.util.module_from_spec(spec)
spec.loader.exec_module(size)


def rows(instances):
    return [(i.line, i.subckt, i.name, i.device, i.w, i.l, i.comment) for i in instances]


# instance lines

def test_known_instances():
    text = (CASES / "size_instances.spice").read_text()
    assert rows(size.parse_instances(text, "case.spice")) == [
        (5, "demo", "XM1", "nfet_01v8", "2.5", "0.5", "input device"),
        (6, "demo", "XM2", "pfet_01v8", "1", "0.15", "continued line"),
        (8, "demo", "XR1", "res_high_po_5p73", "5.73", "27", "width from the name"),
        (9, "demo", "XC1", "cap_mim_m3_1", "2", "2", ""),
        (10, "demo", "XM3", "nfet_01v8", "{wn}", "0.15", ""),
        (14, "(top)", "CW", "C 40f", "", "", "wire load"),
    ]


@pytest.mark.parametrize("line", [
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 ad=0.725",
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=x2.5 L=0.5",
    "XM1 A B VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5",
    "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W= L=0.5",
    "XR1 A B VSS sky130_fd_pr__res_high_po_5p73",
    "CW A 0",
])
def test_garbled_line_raises(line):
    with pytest.raises(ValueError):
        size.parse_instances(f".subckt demo A B VDD VSS\n{line}\n.ends\n", "bad.spice")


def test_spice_number_suffixes():
    assert size.spice_number("40f") == pytest.approx(40e-15)
    assert size.spice_number("2.5") == pytest.approx(2.5)
    assert size.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        size.spice_number("abc")


# tables

def test_subthreshold_sweep_gives_known_ratios():
    slope = 1.5 * 0.02585
    early = 10.0
    vgs = np.linspace(0, 1.8, 73)
    current = 1e-12 * np.exp(vgs / slope)
    gm = current / slope
    gds = current / early
    table = size.gm_id_table(vgs[::-1], current[::-1], gm[::-1], gds[::-1], width=2.0)
    assert table[:, 0] == pytest.approx(1 / slope, rel=1e-9)
    assert table[:, 1] == pytest.approx(1e-12 * np.exp(size.VGS_PRINTED / slope) / 2.0 * 1e6, rel=2e-2)
    assert table[:, 2] == pytest.approx(early / slope, rel=1e-9)


def test_sweep_with_zero_current_fails():
    vgs = np.linspace(0, 1.8, 10)
    with pytest.raises(size.SizeError):
        size.gm_id_table(vgs, np.zeros(10), np.ones(10), np.ones(10), width=1.0)


def test_delays_read_and_missing_one_fails():
    lines = []
    for index in range(len(size.RATIOS)):
        lines += [f"fo4_{index}_hl = {20e-12 * (index + 1):e}", f"fo4_{index}_lh = {30e-12:e}"]
    rows = size.read_delays("\n".join(lines))
    assert rows[1] == (size.RATIOS[1], pytest.approx(40.0), pytest.approx(30.0))
    with pytest.raises(size.SizeError):
        size.read_delays("\n".join(lines[:-1]))


def test_units_after_the_suffix_are_ignored():
    assert size.spice_number("10pF") == pytest.approx(10e-12)
