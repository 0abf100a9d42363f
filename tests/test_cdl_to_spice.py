import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cdl_to_spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_known_netlist_gets_supplies_and_plain_bus_names():
    text = cdl_to_spice.convert((CASES / "harvest_ctrl_small.cdl").read_text(), "harvest_ctrl")
    lines = text.splitlines()
    assert lines[0].split()[:4] == [".subckt", "harvest_ctrl", "VPWR", "VGND"]
    assert lines[0].split().index("test_period_8") < lines[0].split().index("test_period_0")
    assert "Xcell1 test_period_3 VGND VGND VPWR VPWR quarter_0 sky130_fd_sc_hd__inv_1" in lines
    assert "[" not in text


def test_missing_port_fails():
    text = (CASES / "harvest_ctrl_small.cdl").read_text().replace("sample ", "")
    with pytest.raises(ValueError):
        cdl_to_spice.convert(text, "harvest_ctrl")


def test_garbled_line_fails():
    text = (CASES / "harvest_ctrl_small.cdl").read_text().replace("Xcell1", "Rcell1")
    with pytest.raises(ValueError):
        cdl_to_spice.convert(text, "harvest_ctrl")


def test_empty_input_fails():
    with pytest.raises(ValueError):
        cdl_to_spice.convert("", "harvest_ctrl")
