import re
from pathlib import Path

import pytest

LOG = Path(__file__).parents[1] / "build/rtl/yosys.log"


def own_warnings(text):
    """Yosys's warnings, leaving out the notes that ABC prints about its own network."""
    return re.findall(r"^Warning: .*$", text, re.MULTILINE)


def test_abc_notes_are_not_counted():
    text = ("ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n"
            "Warning: Latch inferred for signal `\\tdc_ctrl.\\code [0]'\n"
            "Warning: Complex async reset for dff `\\range_q'.\n")
    assert len(own_warnings(text)) == 2


def test_synthesis_has_no_warning():
    if not LOG.is_file():
        pytest.fail(f"{LOG} is missing: run make rtl")
    assert own_warnings(LOG.read_text()) == []
