import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import cosim  # noqa: E402
import liberty  # noqa: E402

SMALL = CASES / "liberty_small.lib"


# Liberty tables

def test_pin_capacitance():
    cells = liberty.read_cells(SMALL, ["demo_nand"])
    assert cells["demo_nand"].inputs == {"A": pytest.approx(0.002), "B": pytest.approx(0.003)}


def test_table_corner_and_centre():
    cell = liberty.read_cells(SMALL, ["demo_nand"])["demo_nand"]
    corner = cell.delays("Y", 0.01, 0.001)
    assert corner["cell_rise"] == pytest.approx(0.02)
    assert corner["cell_fall"] == pytest.approx(0.01)
    centre = cell.delays("Y", 0.055, 0.006)
    assert centre["cell_rise"] == pytest.approx(0.08)
    assert centre["cell_fall"] == pytest.approx(0.04)
    assert centre["rise_transition"] == pytest.approx(0.06)


def test_load_and_slew_axes_not_swapped():
    cell = liberty.read_cells(SMALL, ["demo_nand"])["demo_nand"]
    heavy = cell.delays("Y", 0.01, 0.011)["cell_rise"]
    slow = cell.delays("Y", 0.1, 0.001)["cell_rise"]
    assert heavy == pytest.approx(0.12)
    assert slow == pytest.approx(0.04)


def test_clear_arc_left_out_beside_a_data_arc():
    cell = liberty.read_cells(SMALL, ["demo_nand"])["demo_nand"]
    assert cell.delays("Y", 0.055, 0.006)["cell_fall"] == pytest.approx(0.04)


def test_clear_arc_used_where_it_is_the_only_one():
    cell = liberty.read_cells(SMALL, ["demo_reset_only"])["demo_reset_only"]
    timing = cell.delays("Q", 0.05, 0.002)
    assert timing["cell_rise"] == pytest.approx(0.2)
    assert timing["cell_fall"] == pytest.approx(0.4)


def test_missing_cell_fails():
    with pytest.raises(liberty.LibertyError):
        liberty.read_cells(SMALL, ["nokit_nand2"])


def test_unbalanced_braces_fail(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(SMALL.read_text().rsplit("}", 3)[0])
    with pytest.raises(liberty.LibertyError):
        liberty.read_cells(broken, ["demo_reset_only"])


# the controller model

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    netlist = ROOT / "build" / "rtl" / "tdc_ctrl.v"
    assert netlist.exists(), "make rtl writes the controller netlist before the tests"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "cosim.py"), str(netlist), str(folder)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no subcircuit {name} in {path}")


def test_model_has_the_transistor_netlists_ports(model):
    transistors = subckt_ports(ROOT / "build" / "rtl" / "tdc_ctrl.spice", "tdc_ctrl")
    assert subckt_ports(model / "tdc_ctrl_cosim.spice", "tdc_ctrl") == transistors


def test_comparator_clock_gate_stays_transistors(model):
    kept = [line for line in (model / "tdc_ctrl_cosim.spice").read_text().splitlines()
            if line.startswith("XKEPT")]
    assert len(kept) == 1
    assert kept[0].split()[-2:] == ["clkc", "tdc_hd__nor4_1"]


def test_delays_scale_with_the_reference_chain(model):
    text = (model / "tdc_ctrl_cosim.v").read_text()
    assert "scale = ($realtime - released) /" in text
    assert "* scale" in text
    assert (model / "tdc_ctrl_cosim.vvp").exists()


def test_chain_delay_is_a_few_gate_delays():
    cells = liberty.read_cells(Path(os.environ["PDK_ROOT"]) / cosim.LIBERTY,
                               [cosim.KIT_PREFIX + stage for stage in set(cosim.CHAIN)])
    assert 6 * 20 < cosim.chain_delay(cells) < 6 * 200
