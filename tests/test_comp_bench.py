import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "comparator.spice"
FIGURE = re.compile(r"^(\w+) = ([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", re.MULTILINE)

# plate, switch junction and comparator input in reset
PLATE_F = 2.8e-12
PERIOD_S = 7e-9
STEP_S = 35e-9
COMMON_MODES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
RISING_NA = (100, 200, 300, 400, 500, 600)



def figure_name(common):
    return f"kickback_cm_0p{round(common * 10)}_mv"


def leak(name, plate, currents_na):
    """A current source that drains one plate by a fixed current in each 35 ns step."""
    points = []
    for step, current in enumerate(currents_na + (0,)):
        start = step * STEP_S + 2e-9
        points += [f"{start:.4g} {current}n", f"{start + STEP_S - 0.2e-9:.4g} {current}n"]
    return f"{name} {plate} 0 pwl(0 {currents_na[0]}n " + " ".join(points) + ")"


def run_deck(tmp, name, edits, netlist=ROOT / "spice" / "tdc_comp.spice"):
    """Run the comparator bench with text edits and return its figures and log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the comparator bench cannot run")
    text = DECK.read_text().replace("spice/tdc_comp.spice", str(netlist))
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    folder = tmp / name
    folder.mkdir()
    (folder / "deck.spice").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    return {key: float(value) for key, value in FIGURE.findall(log)}, log


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("comp")
    probe = "vprobe inp topp dc 0 ac 1"
    duts = "XDUT inp inn clkc vddcomp outp outn valid vddcomp 0 tdc_comp"
    cases = {
        # 3 mV in series with INP, so the plates balance at -3 mV
        "shifted": [(probe, "vprobe inp topp dc 3m ac 1")],
        # leaks that move one plate by a known amount in each 7 ns decision, rising and falling
        "leak_p": [(duts, duts + "\n" + leak("ileakp", "topp", RISING_NA))],
        "leak_n": [(duts, duts + "\n" + leak("ileakn", "topn", RISING_NA[::-1]))],
        # CLKC held low: no decision is ever made
        "no_clock": [(duts, "XDUT inp inn 0 vddcomp outp outn valid vddcomp 0 tdc_comp")],
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_deck, tmp, name, edits) for name, edits in cases.items()}
        futures["no_netlist"] = pool.submit(run_deck, tmp, "no_netlist", [], tmp / "missing.spice")
        return {name: future.result() for name, future in futures.items()}


def expected_kick_mv(current_na):
    return current_na * 1e-9 * PERIOD_S / PLATE_F * 1e3


# offset

def test_series_offset_reads_minus_three_mv(runs):
    figures, _ = runs["shifted"]
    for common in COMMON_MODES:
        assert figures[f"offset_cm_0p{round(common * 10)}_mv"] == pytest.approx(-3.0, abs=0.1)
    assert figures["offset_mv"] == pytest.approx(-3.0, abs=0.1)
    assert figures["offset_spread_mv"] < 0.1


# kickback

def test_leak_on_p_gives_known_kick_and_worst_at_top(runs):
    figures, _ = runs["leak_p"]
    first = figures[figure_name(0.1)]
    for common, current in zip(COMMON_MODES, RISING_NA):
        assert figures[figure_name(common)] == pytest.approx(expected_kick_mv(current), rel=0.1)
        assert figures[figure_name(common)] / first == pytest.approx(current / RISING_NA[0], rel=0.06)
    assert figures["kickback_mv"] == figures[figure_name(0.6)]
    assert figures["common_mode_drift_mv"] == pytest.approx(figures["kickback_mv"] / 2, rel=0.03)


def test_leak_on_n_gives_known_kick_and_worst_at_bottom(runs):
    figures, _ = runs["leak_n"]
    for common, current in zip(COMMON_MODES, RISING_NA[::-1]):
        assert figures[figure_name(common)] == pytest.approx(expected_kick_mv(current), rel=0.1)
    assert figures["kickback_mv"] == figures[figure_name(0.1)]


def test_shifted_run_has_no_kick(runs):
    figures, _ = runs["shifted"]
    assert figures["kickback_mv"] < 0.05


# decisions and failures

def test_decision_figures_in_range(runs):
    figures, _ = runs["shifted"]
    assert 0.5 < figures["decision_ns"] < 4.5
    assert figures["valid_after_output_ps"] > 0
    assert 0 < figures["power_uw"] < 1000
    assert 50 < figures["noise_estimate_uv_rms"] < 1000


def test_no_clock_prints_no_decision_or_offset(runs):
    figures, log = runs["no_clock"]
    for name in ("decision_ns", "offset_mv", "offset_cm_0p1_mv", "offset_spread_mv"):
        assert name not in figures
    assert "decisions without VALID" in log
    assert "offset beyond" in log
    assert "failed" in log


def test_missing_netlist_prints_nothing(runs):
    figures, _ = runs["no_netlist"]
    assert not any(name.startswith(("offset", "kickback", "decision", "noise")) for name in figures)
