import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tdc import conversions, junctions

CASE = Path(__file__).parent / "cases" / "junctions_small.spice"


def small():
    subckts, top = junctions.parse([CASE.read_text()])
    return subckts, top[0]


def test_flatten_names_nodes_as_ngspice_does():
    devices = junctions.flatten(*small())
    assert len(devices) == 6
    by_path = {path: rest for path, *rest in devices}
    assert by_path["xtop.x1.xp"] == ["p", "xtop.mid", "vsup", "vsup"]
    assert by_path["xtop.x2.xn"] == ["n", "b", "0", "0"]
    assert by_path["xtop.xw"] == ["p", "xtop.nwell", "vsup", "vsup"]
    assert by_path["xtop.xpair"] == ["p", "b", "xtop.tail", "xtop.nwell"]


def test_groups_by_type_and_body():
    groups = junctions.body_groups(junctions.flatten(*small()))
    assert groups == {
        ("n", "0"): ["b", "xtop.mid"],
        ("p", "vsup"): ["b", "xtop.mid", "xtop.nwell"],
        ("p", "xtop.nwell"): ["b", "xtop.tail"],
    }


@pytest.mark.parametrize("text, message", [
    (".subckt a x y\nXM x y x y sky130_fd_pr__nfet_01v8\n", "not closed"),
    (".subckt a x y\n.subckt b z\n.ends\n.ends\n", "opens inside"),
    (".ends\n", "no open"),
    ("+ x y\n", "continuation"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(junctions.NetlistError, match=message):
        junctions.parse([text])


def test_wrong_port_count_and_missing_parts_fail():
    subckts, _ = small()
    with pytest.raises(junctions.NetlistError, match="ports"):
        junctions.flatten(subckts, ("xtop", ["a", "b", "vsup", "0"], "top"))
    with pytest.raises(junctions.NetlistError, match="not defined"):
        junctions.flatten(subckts, ("xtop", ["a"], "missing"))
    unknown, _ = junctions.parse([".subckt top a b\nXB a b bias\n.ends\n"])
    with pytest.raises(junctions.NetlistError, match="bias is not defined"):
        junctions.flatten(unknown, ("xtop", ["a", "b"], "top"))
    empty, _ = junctions.parse([".subckt r a b\nXR a b b sky130_fd_pr__res_high_po_0p69\n.ends\n"])
    with pytest.raises(junctions.NetlistError, match="no MOSFET"):
        junctions.flatten(empty, ("x1", ["a", "b"], "r"))


GROUPS = {("n", "0"): ["a"], ("p", "vdd"): ["a"]}


def trace_of(nmos, pmos):
    time = np.linspace(0, 10e-9, 11)
    return {"time": time, "junction0": np.array(nmos, float), "junction1": np.array(pmos, float)}


def test_worst_picks_the_larger_group_in_both_orders():
    low = [0.0] * 5 + [0.1] + [0.0] * 5
    high = [0.0] * 7 + [0.4] + [0.0] * 3
    windows = [(0, 10e-9)]
    assert junctions.worst(trace_of(high, low), GROUPS, windows) == pytest.approx((0.4, "NMOS body 0", 7e-9))
    assert junctions.worst(trace_of(low, high), GROUPS, windows) == pytest.approx((0.4, "PMOS body vdd", 7e-9))


def test_worst_ignores_points_outside_the_windows():
    nmos = [0.0, 0.9] + [0.0] * 7 + [0.2, 0.0]
    worst = junctions.worst(trace_of(nmos, [0.0] * 11), GROUPS, [(2e-9, 4e-9), (8e-9, 10e-9)])
    assert worst == pytest.approx((0.2, "NMOS body 0", 9e-9))


def test_missing_vector_or_empty_window_fails():
    trace = trace_of([0.0] * 11, [0.0] * 11)
    del trace["junction1"]
    with pytest.raises(junctions.NetlistError, match="junction1"):
        junctions.worst(trace, GROUPS, [(0, 10e-9)])
    with pytest.raises(junctions.NetlistError, match="no trace point"):
        junctions.worst(trace_of([0.0] * 11, [0.0] * 11), GROUPS, [(20e-9, 30e-9)])


# Stand-ins for the kit's devices, so the folding lines run in ngspice without the PDK.
STAND_INS = """
.subckt sky130_fd_pr__pfet_01v8 d g s b
r1 d b 1meg
r2 s b 1meg
r3 g b 1meg
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b
r1 d b 1meg
r2 s b 1meg
r3 g b 1meg
.ends
.subckt cell p q body nbody
XP p 0 q body sky130_fd_pr__pfet_01v8
XN q 0 p nbody sky130_fd_pr__nfet_01v8
.ends
"""


@pytest.mark.parametrize("swap", [False, True])
def test_folded_vectors_in_ngspice(tmp_path, swap):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the folding lines cannot run")
    # p peaks at 1.0 V at 1 ns, q at 0.5 V at 3 ns and dips to -0.4 V at 4 ns
    rising = "PWL(0 0 1n 1.0 2n 0)"
    dipping = "PWL(0 0 3n 0.5 4n -0.4 5n 0)"
    first, second = (dipping, rising) if swap else (rising, dipping)
    netlist = STAND_INS + "XC p q body nbody cell\n"
    subckts, top = junctions.parse([netlist])
    groups = junctions.body_groups(junctions.flatten(subckts, top[0]))
    assert groups == {("n", "nbody"): ["p", "q"], ("p", "body"): ["p", "q"]}
    lines = ["* folding check", netlist, f"VP p 0 {first}", f"VQ q 0 {second}",
             "VB body 0 0.2", "VNB nbody 0 0.1", ".control", "tran 10p 6n 0 10p"]
    lines += junctions.control_lines(groups)
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata out.txt junction0 junction1",
              ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    trace = conversions.read_trace(tmp_path / "out.txt")
    each = junctions.each_worst(trace, groups, [(0, 6e-9)])
    # NMOS: 0.1 V body against the -0.4 V dip; PMOS: the 1.0 V peak against 0.2 V
    assert each[0] == pytest.approx((0.5, "NMOS body nbody", 4e-9), abs=1e-3)
    assert each[1] == pytest.approx((0.8, "PMOS body body", 1e-9), abs=1e-3)
    late = junctions.each_worst(trace, groups, [(2.5e-9, 6e-9)])
    assert late[1][0] == pytest.approx(0.3, abs=1e-3)
