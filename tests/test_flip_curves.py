import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flip_curves  # noqa: E402

PRINTED = (Path(__file__).resolve().parent / "cases" / "flip_sim_print.txt").read_text()
VOLTAGES = [3.0, 3.3, 3.6]


def test_efficiencies_are_read_for_each_cell_voltage():
    # lines out of order, with low_efficiency_pct and efficiency_p_pct beside the figure
    found = flip_curves.read_efficiencies(PRINTED, "ss_hot", VOLTAGES)
    assert found == {3.0: pytest.approx(78.007), 3.3: pytest.approx(79.25), 3.6: pytest.approx(80.538)}


@pytest.mark.parametrize("text, corner, voltages", [
    (PRINTED, "tt", VOLTAGES),
    (PRINTED, "ss_hot", [3.0, 3.9]),
    (PRINTED + PRINTED.splitlines()[0] + "\n", "ss_hot", VOLTAGES),
    (PRINTED.replace("efficiency_pct=78.007", "efficiency_pct=7a.0"), "ss_hot", VOLTAGES),
    (PRINTED.replace("efficiency_pct=78.007", "efficiency_pct=nan"), "ss_hot", VOLTAGES),
    (PRINTED.replace(" efficiency_pct=79.25,", ""), "ss_hot", VOLTAGES),
    ("", "ss_hot", VOLTAGES),
])
def test_missing_or_garbled_print_fails(text, corner, voltages):
    with pytest.raises(ValueError):
        flip_curves.read_efficiencies(text, corner, voltages)


def test_netlist_from_the_closing_note():
    assert flip_curves.simulated_netlist(PRINTED) == "extracted"
    schematic = PRINTED.replace("Schematic of bias,", "Schematic of flip_switch, bias,")
    assert flip_curves.simulated_netlist(schematic) == "schematic"


def test_missing_closing_note_fails():
    with pytest.raises(ValueError):
        flip_curves.simulated_netlist(PRINTED.replace("Not a sign-off.", ""))


def test_table_round_trip(tmp_path):
    rows = [{"corner": "ss_hot", "vcell_v": 3.0, "netlist": "extracted", "efficiency_pct": 78.0},
            {"corner": "tt", "vcell_v": 3.6, "netlist": "schematic", "efficiency_pct": 82.2}]
    path = tmp_path / "flip.csv"
    flip_curves.write_table(path, rows, "heading")
    assert path.read_text().startswith("# heading\ncorner,vcell_v,netlist,efficiency_pct\n")
    assert flip_curves.read_table(path) == rows


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "flip.csv"
    path.write_text("# heading\ncorner,vcell_v,netlist,efficiency_pct\ntt,3.0,layout,80.0\n")
    with pytest.raises(ValueError):
        flip_curves.read_table(path)
    path.write_text("corner,vcell_v,netlist,efficiency_pct\ntt,3.0,schematic,80.0\n")
    with pytest.raises(ValueError):
        flip_curves.read_table(path)
