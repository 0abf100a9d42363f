#!/usr/bin/env python3
"""Figures of the routed logic: router violations, and worst setup and hold slack over the slow and fast corners."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def count_violations(report_text):
    """Router violations listed in a detailed-route DRC report."""
    return len(re.findall(r"(?m)^violation type:", report_text))


def worst_slacks(sta_text):
    """(setup, hold) worst slack in ns from report_worst_slack -max and -min."""
    found = {}
    for kind, value in re.findall(r"(?m)^worst slack (max|min) (-?\d+(?:\.\d+)?)\s*$", sta_text):
        if kind in found:
            raise ValueError(f"two worst {kind} slacks reported")
        found[kind] = float(value)
    if set(found) != {"max", "min"}:
        raise ValueError(f"missing worst slack: {sorted({'max', 'min'} - set(found))}")
    return found["max"], found["min"]


def main(work):
    results = work / "results/sky130hd/harvest_ctrl/base"
    reports = work / "reports/sky130hd/harvest_ctrl/base"
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FileNotFoundError(results / name)
    violations = count_violations((reports / "5_route_drc.rpt").read_text())

    setup, hold = [], []
    for corner, library in CORNERS.items():
        environment = dict(os.environ, FLOW_RESULTS=str(results), CORNER_LIB=str(LIBRARY / library))
        done = subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "flow/slack.tcl")],
                              capture_output=True, text=True, env=environment)
        (work / f"slack_{corner}.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise RuntimeError(f"OpenSTA failed at the {corner} corner")
        corner_setup, corner_hold = worst_slacks(done.stdout)
        setup.append(corner_setup)
        hold.append(corner_hold)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"flow figures failed: {error}", file=sys.stderr)
        sys.exit(1)
