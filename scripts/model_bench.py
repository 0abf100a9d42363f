#!/usr/bin/env python3
"""Model bench: block simulations give the model its parameters, then the real-number model harvests.

The model's flip efficiency is eta = exp(-pi R / (2 Z0)). The loop resistance R is the inductor's plus that of
each switch, swept on the transistors with its pad routes and drawn wiring in series and weighted by the flip
current. The transistor flip deck runs beside it for the comparison. Control power comes from the idle analog
blocks and the gate-level logic.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import harvest  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
INDUCTANCE = 220e-6
INDUCTOR_RESISTANCE = 4.89
PIEZO_CAPACITANCE = 23e-9
PAD_CAPACITANCE = 2e-12
BRIDGE_POWER = PIEZO_CAPACITANCE * harvest.FREQUENCY * harvest.AMPLITUDE ** 2
TEST_CURRENT = 20e-3
ROUTE_RESISTANCE = 0.25
IDLE_START, IDLE_STOP = 0.3e-3, 1.3e-3
NET_POWER_CORNERS = ("tt",)


# MODEL EQUATIONS
def characteristic_impedance():
    return math.sqrt(INDUCTANCE / (PIEZO_CAPACITANCE + PAD_CAPACITANCE / 2))


def flip_efficiency(loop_resistance):
    """Share of the piezo voltage kept by half a ring of a series RLC loop."""
    return math.exp(-math.pi * loop_resistance / (2 * characteristic_impedance()))


def weighted_resistance(levels, resistance, vcell, points=400):
    """On-resistance of one switch over a flip, weighted by the square of the flip current.

    The pin of the switch falls from vcell to VSS as cos(pi t) in the first half of the ring and stays at
    VSS in the second, while the current goes as sin(pi t); for the switch on the rising pin the same
    holds mirrored in time, so one table serves both.
    """
    phase = (np.arange(points) + 0.5) / points
    pin = np.where(phase < 0.5, vcell * np.cos(np.pi * phase), 0.0)
    weight = np.sin(np.pi * phase) ** 2
    return float(np.sum(np.interp(pin, levels, resistance) * weight) / np.sum(weight))


# DECKS
def resistance_deck(header, netlist, vdd, vcell):
    body = f"""
vout VOUT 0 {vcell}
vdd VDD 0 {vdd}
vbench bench_vdd 0 {vdd}
von on_source 0 {vdd}
xon on_source 0 0 bench_vdd bench_vdd on sky130_fd_sc_hd__buf_2
vlevel level 0 0

* SP carries the test current into a pin held at the level, SN likewise in a second copy, each
* through the pad routes outside the drawn cell and the drawn wiring that its extraction leaves out
.include {ROOT}/spice/flip_wiring.spice
xp VPp_switch VNp LAp_switch LBp VOUT VDD 0 on on flip_switch
rp_route_vp VPp VPp_route {ROUTE_RESISTANCE}
rp_wire_vp VPp_route VPp_switch {{wire_vp}}
rp_wire_la LAp_switch LAp_route {{wire_la}}
rp_route_la LAp_route level {ROUTE_RESISTANCE}
ip 0 VPp {TEST_CURRENT}
rp_vn VNp 0 1meg
rp_lb LBp 0 1meg
xn VPn VNn_switch LAn LBn_switch VOUT VDD 0 on on flip_switch
rn_route_vn VNn VNn_route {ROUTE_RESISTANCE}
rn_wire_vn VNn_route VNn_switch {{wire_vn}}
rn_wire_lb LBn_switch LBn_route {{wire_lb}}
rn_route_lb LBn_route level {ROUTE_RESISTANCE}
in 0 VNn {TEST_CURRENT}
rn_vp VPn 0 1meg
rn_la LAn 0 1meg

.dc vlevel 0 {vcell} 0.05
.control
save v(VPp) v(VNn) v(level)
run
wrdata switch.data v(VPp)-v(level) v(VNn)-v(level)
.endc
"""
    cells = harvest.kit_subcircuits(body, Path(netlist).read_text())
    return f"* model bench, switch resistance\n.include {header}\n.include {netlist}\n{cells}\n{body}\n.end\n"


def flip_deck(header, netlist, vdd, vcell):
    """The project's flip bench with the corner's models, at one cell voltage."""
    text = (ROOT / "benches/flip.sp").read_text().replace("$ROOT", str(ROOT))
    lines = text.splitlines()
    body = "\n".join(lines[1:])
    cells = harvest.kit_subcircuits(body, Path(netlist).read_text())
    return f"* model bench, transistor flip\n.include {header}\n.include {netlist}\n.param vdd={vdd} vcell={vcell}\n{cells}\n{body}\n"


def idle_deck(header, netlist, vdd, vcell):
    body = f"""
.include {ROOT}/spice/haivolt.spice
cpiezo VP VN {PIEZO_CAPACITANCE}
linductor LA lmid {INDUCTANCE}
rinductor lmid LB {INDUCTOR_RESISTANCE}
rsnubber LA snubber 15k
csnubber snubber LB 5p
vout VOUT 0 {vcell}
vdd VDD 0 {vdd}
vref_source vref_ideal 0 1.2
rref vref_ideal VREF 10k
vlow low 0 0
vhigh high 0 {vdd}
vreset reset 0 pwl(0 0 10u 0 10.01u {vdd})
xanalog VP VN LA LB VOUT VDD 0 VREF low low high low pol cond full reset haivolt_analog
.ic v(xanalog.xend.flip)=0 v(xanalog.xend.done)=0
.tran 1u {IDLE_STOP}
.control
save time i(vout) i(vdd)
run
wrdata idle.data i(vout) i(vdd)
.endc
"""
    cells = harvest.kit_subcircuits(body + (ROOT / "spice/haivolt.spice").read_text(), Path(netlist).read_text())
    return f"* model bench, idle analog blocks\n.include {header}\n.include {netlist}\n{cells}\n{body}\n.end\n"


def model_power(folder, eta, control):
    """Net power of the real-number model and sequencer in W."""
    binary = ROOT / "build/tests/tb_model_power.vvp"
    done = subprocess.run(["vvp", "-n", str(binary), f"+eta={eta:.6f}", f"+vcell={harvest.VCELL}"],
                          capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"(?m)^model_power_w = (\S+)$", done.stdout)
    if done.returncode or len(found) != 1:
        raise RuntimeError("the real-number model run failed")
    return float(found[0]) - control


def flip_figure(log_text):
    """efficiency_pct as the flip deck printed it."""
    found = re.findall(r"(?m)^efficiency_pct = (\S+)", log_text)
    if len(found) != 1:
        raise ValueError("the flip deck printed no single efficiency_pct")
    return float(found[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcell = float(os.environ["SIGNOFF_VCELL"])

    # BLOCK SIMULATIONS, side by side
    # The model's net power is judged at typical only, so the control-power decks (the idle analog
    # blocks and the gate-level logic, which alone takes minutes) run only there.
    net_power_here = os.environ["SIGNOFF_CORNER"] in NET_POWER_CORNERS
    decks = {"switch": resistance_deck(header, netlist, vdd, vcell), "flip": flip_deck(header, netlist, vdd, vcell)}
    if net_power_here:
        decks["idle"] = idle_deck(header, netlist, vdd, harvest.VCELL)
        decks["logic"] = harvest.logic_deck(header, vdd)
    harvest.simulate_together(folder, decks)

    # FLIP EFFICIENCY, MODEL AGAINST TRANSISTORS
    sweep = harvest.read_columns(folder / "switch.data", ["sp", "sn"])
    levels = sweep["time"]
    loop = (weighted_resistance(levels, sweep["sp"] / TEST_CURRENT, vcell)
            + weighted_resistance(levels, sweep["sn"] / TEST_CURRENT, vcell) + INDUCTOR_RESISTANCE)
    eta = flip_efficiency(loop)
    transistor = flip_figure((folder / "flip.log").read_text(errors="replace"))
    print(f"loop_resistance_ohm = {loop:.3f}")
    print(f"model_efficiency_pct = {eta * 100:.3f}")
    print(f"flip_error_pts = {abs(eta * 100 - transistor):.3f}")
    if not net_power_here:
        return

    # NET POWER
    idle = harvest.read_columns(folder / "idle.data", ["iout", "ivdd"])
    logic = harvest.read_columns(folder / "logic.data", ["ivdd"])
    control = (-harvest.average(idle["time"], idle["iout"], IDLE_START, IDLE_STOP) * harvest.VCELL
               - harvest.average(idle["time"], idle["ivdd"], IDLE_START, IDLE_STOP) * vdd
               - harvest.average(logic["time"], logic["ivdd"], harvest.LOGIC_START, harvest.LOGIC_STOP) * vdd)
    net = model_power(folder, eta, control)
    print(f"model_control_power_uw = {control * 1e6:.4f}")
    print(f"model_net_power_uw = {net * 1e6:.4f}")
    print(f"net_power_ratio = {net / BRIDGE_POWER:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
