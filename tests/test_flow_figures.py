import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flow_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_counts_router_violations():
    assert flow_figures.count_violations((CASES / "route_drc_two.rpt").read_text()) == 2
    assert flow_figures.count_violations("") == 0


def test_worst_slacks_keep_setup_and_hold_apart():
    assert flow_figures.worst_slacks("worst slack max 24400.1234\nworst slack min 0.2510\n") == (24400.1234, 0.251)
    assert flow_figures.worst_slacks("worst slack min -0.0300\nworst slack max 12.5000\n") == (12.5, -0.03)


@pytest.mark.parametrize("text", ["", "worst slack max 1.0\n", "worst slack max abc\nworst slack min 1\n",
                                  "worst slack max 1.0\nworst slack min 2.0\nworst slack min 3.0\n"])
def test_worst_slacks_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        flow_figures.worst_slacks(text)
