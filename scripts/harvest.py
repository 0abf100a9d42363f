#!/usr/bin/env python3
"""Harvest bench: the whole macro from rest into a 3.3 V cell, and the gate-level logic's supply power."""
import fcntl
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

FREQUENCY = 133.0
CAPACITANCE = 23e-9
AMPLITUDE = 1.0
VCELL = 3.3
CLOCK = 32768.0
# At tt the bench starts from rest. The reset ends at 50 us and the sequencer's discharge eight clock
# periods later. The piezo's current is at its negative peak then, so the open piezo swings evenly
# about zero and its first rising zero comes half a period later. The sequencer loads the period at
# the second rising zero and flips at the low peak that follows, about 17.2 ms in; from the third flip,
# about 24.6 ms in, every flip of every corner's run on commit 24d4de0 went from 3.31 V to the same
# opposite voltage. The window is one period after that: the cell is a fixed source, so one period of
# the steady swing holds both flips and both conductions, and a second period repeats them.
FROM_REST_CORNERS = ("tt",)
RESET_END = 50e-6
DISCHARGE_END = RESET_END + 8 / CLOCK
WINDOW_START = 25e-3
WINDOW_PERIODS = 1
# At the other corners the bench starts in that steady swing (benches/cosim/harvest_cosim_warm.v):
# conducting from VP at 3.315 V, as the run from rest at tt on commit 24d4de0 did 0.3 ms before its
# current reversed, with the sequencer 110 clock periods after the last flip and the monitor's latch
# low (from a free operating point it held FULL, and the sequencer discharged the piezo at once). The
# reset stays released in this start, as in the steady swing, so the latch takes its state from .ic.
# The first flip then goes from the steady voltage, about 0.4 ms in, and the window is the period after it.
WARM_VP = 3.315
WARM_REVERSAL = 0.3e-3
WARM_WINDOW_START = 0.5e-3
MAX_STEP = 2e-6                 # at 10 us ss_cold took a flip of its own inside the window
FLIP_LATENCY = 4 / CLOCK
FLIP_CLOSE = 100e-9             # from a FLIP_REQ rise to both switches closed
RUN_MARGIN = 20e-6              # past the last window, which ends on a rounded stop time
LOGIC_START = 0.3e-3
LOGIC_STOP = LOGIC_START + 32 / CLOCK
LOGIC_SLOTS = 3
SWITCH_SIGNALS = ("v(xanalog.on_p)", "v(xanalog.on_n)", "v(flip_req)")


# MEASUREMENT
def read_columns(path, names):
    """Read an ngspice wrdata file (time, value pairs) into a dict of arrays keyed by names."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number row: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    table = np.array(rows)
    if table.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {table.shape[1]} columns for {len(names)} signals")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time goes backwards")
    return {"time": time, **{name: table[:, 2 * index + 1] for index, name in enumerate(names)}}


def average(time, values, start, stop):
    """Time average of a sampled signal over [start, stop], by the trapezoid rule on uneven steps."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return np.trapezoid(samples, grid) / (stop - start)


def powers(cell_current, cell_voltage, analog_vdd_current, logic_vdd_current, vdd):
    """Gross, control and net power in W from average currents in A (ngspice's sign: into the + node)."""
    gross = cell_current * cell_voltage
    control = -(analog_vdd_current + logic_vdd_current) * vdd
    return gross, control, gross - control


def crossings(values, threshold, rising=True):
    """Mask over samples 1 to n of the rising (or falling) crossings of threshold."""
    above = values > threshold
    return above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1]


def count_edges(values, threshold):
    """Rising crossings of threshold."""
    return int(np.count_nonzero(crossings(values, threshold)))


def edge_times(time, values, threshold, rising=True):
    """Times of the samples just after each rising (or falling) crossing of threshold."""
    return time[1:][crossings(values, threshold, rising)]


def own_flips(time, flip_req, cond, threshold, latency):
    """Flip requests that no COND fall preceded within latency, i.e. flips timed by the logic itself."""
    if len(time) != len(flip_req) or len(time) != len(cond):
        raise ValueError("signals of unequal length")
    falls = edge_times(time, cond, threshold, rising=False)
    flips = edge_times(time, flip_req, threshold)
    return sum(1 for flip in flips if not np.any((falls <= flip) & (falls >= flip - latency)))


def high_intervals(time, values, threshold):
    """(start, stop) of each stretch above threshold, with the crossings interpolated between samples.

    A stretch open at either end of the run starts or stops there."""
    above = values > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    cross = time[index] + (threshold - values[index]) * (time[index + 1] - time[index]) / (
        values[index + 1] - values[index])
    rising = above[index + 1]
    starts = list(cross[rising])
    stops = list(cross[~rising])
    if above[0]:
        starts.insert(0, time[0])
    if above[-1]:
        stops.append(time[-1])
    return list(zip(starts, stops))


def rise_times(time, values, threshold, after=None):
    """Times of the rising crossings of threshold, later than after (by default the run's start, so that
    a signal high from the start has no rise there)."""
    after = time[0] if after is None else after
    return [start for start, _ in high_intervals(time, values, threshold) if start > after]


def both_on(time, on_p, on_n, flip_req, threshold, flip_close=FLIP_CLOSE):
    """Longest time in s that ON_P and ON_N are both high outside a flip.

    The flip is the first stretch of both high that starts within flip_close after a FLIP_REQ rise. A
    discharge leaves SP and SN open, so a stretch during DISCHARGE counts like any other."""
    signals = (time, on_p, on_n, flip_req)
    if len({len(signal) for signal in signals}) != 1:
        raise ValueError("signals of unequal length")
    if len(time) < 2:
        raise ValueError("fewer than two samples")
    if not all(np.all(np.isfinite(signal)) for signal in signals):
        raise ValueError("a signal holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")

    closed = high_intervals(time, np.minimum(on_p, on_n), threshold)
    requests = rise_times(time, flip_req, threshold)

    flips = set()
    for request in requests:
        for index, (start, _) in enumerate(closed):
            if request <= start <= request + flip_close:
                flips.add(index)
                break

    longest = 0.0
    for index, (start, stop) in enumerate(closed):
        if index in flips:
            continue
        longest = max(longest, stop - start)
    return longest


# DECKS
def kit_subcircuits(deck_text, netlist_text):
    """The kit cells that a deck uses and the netlist does not already define."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text))
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", deck_text)) - {name.lower() for name in defined} - defined
    text = KIT_CELLS.read_text()
    found = []
    for name in sorted(wanted):
        match = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends", text)
        if not match:
            raise ValueError(f"kit cell {name} not found")
        found.append(match.group(0))
    return "\n".join(found)


def piezo_current(amplitude):
    """Peak piezo current in A for an open-circuit amplitude in V."""
    return amplitude * CAPACITANCE * 2 * math.pi * FREQUENCY


def piezo_source(amplitude=AMPLITUDE, phase=90.0):
    """Piezo current amplitude*sin(w*t + phase), phase in degrees; the default cosine lets the piezo,
    open from rest, swing about zero."""
    return f"ipiezo VN VP sin(0 {piezo_current(amplitude):.6e} {FREQUENCY} 0 0 {phase:.4f})"


def phase_at_trough(time):
    """Phase in degrees that puts the piezo current at its negative peak at time."""
    return (-90.0 - 360.0 * FREQUENCY * time) % 360.0


def phase_at_reversal(time):
    """Phase in degrees that puts the piezo current's fall through zero at time."""
    return (180.0 - 360.0 * FREQUENCY * time) % 360.0


def cosim_deck(header, netlist, vdd, stop, piezo=None, cell=None, reset=None, data="harvest.data",
               signals=("v(VP)-v(VN)", "i(vcell)", "i(vdd)", "v(flip_req)", "v(rect_en)", "v(cond)"),
               max_step=MAX_STEP, switch_data=None, sequencer="harvest_cosim",
               initial=".ic v(VP)=0 v(VN)=0 v(LA)=0 v(LB)=0"):
    piezo = piezo or piezo_source()
    writes = f"wrdata {data} {' '.join(signals)}"
    if switch_data:
        writes += f"\nwrdata {switch_data} {' '.join(SWITCH_SIGNALS)}"
    saves = dict.fromkeys(re.findall(r"[vi]\([^()]*\)", writes))
    cell = cell or f"vcell VOUT 0 {VCELL}"
    reset = reset or f"vreset reset_source 0 pwl(0 0 {RESET_END:.6e} 0 {RESET_END + 10e-9:.6e} {vdd})"
    cosim = (ROOT / "benches/include/harvest_ctrl_cosim.spice").read_text()
    cosim = cosim.replace("$ROOT", str(ROOT)).replace("$SEQUENCER", sequencer)
    body = f"""
.param vdd={vdd}
.include {ROOT}/spice/haivolt.spice

* piezo, pads and inductor
{piezo}
cpiezo VP VN {CAPACITANCE}
cpad_vp VP 0 2p
cpad_vn VN 0 2p
cpad_la LA 0 2p
cpad_lb LB 0 2p
linductor LA lmid 220u
rinductor lmid LB 4.89
* The inductor's self-resonance with the pads (about 10 MHz) is damped as a real part's is;
* the snubber loads the 70.8 kHz flip ring by far less than 0.1 ohm.
rsnubber LA snubber 15k
csnubber snubber LB 5p
{initial}

* cell, supplies and reference
{cell}
vdd VDD 0 {vdd}
vbench bench_vdd 0 {vdd}
vref_source vref_ideal 0 1.2
rref vref_ideal VREF 10k

* clock as a digital event for the co-simulated sequencer, reset through a kit buffer
vclock_control clock_control 0 1
aclock clock_control CLK clock
.model clock d_osc cntl_array=[0 2] freq_array=[{CLOCK} {CLOCK}] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n
{reset}
xreset reset_source 0 0 bench_vdd bench_vdd RST_N sky130_fd_sc_hd__buf_2

xanalog VP VN LA LB VOUT VDD 0 VREF flip_req discharge rect_en sample pol cond full RST_N haivolt_analog
xlogic VDD 0 CLK RST_N pol cond full 0 0 0 0 0 0 0 0 0 0
+ flip_req discharge rect_en sample q6 q5 q4 q3 q2 q1 q0 harvest_ctrl_cosim

.options klu chgtol=1e-16
.tran {max_step:.6e} {stop + RUN_MARGIN:.6e}
.control
save time {" ".join(saves)}
run
{writes}
.endc
"""
    cells = kit_subcircuits(body + cosim + (ROOT / "spice/haivolt.spice").read_text(), netlist)
    return f"* harvest, whole macro co-simulated\n.include {header}\n.include {netlist}\n{cells}\n{cosim}\n{body}\n.end\n"


def logic_deck(header, vdd):
    period = 1.0 / CLOCK
    vibration = 1.0 / FREQUENCY
    gates = ROOT / "build/logic/harvest_ctrl.spice"
    body = f"""
.include {gates}
vdd VDD 0 {vdd}
vbench bench_vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 10n 10n {period / 2 - 10e-9:.6e} {period:.6e})
xclock clock_source 0 0 bench_vdd bench_vdd clk sky130_fd_sc_hd__buf_2
vreset rst_n 0 pwl(0 0 50u 0 50.01u {vdd})
vpol pol 0 pulse(0 {vdd} 200u 10n 10n {vibration / 2:.6e} {vibration:.6e})
vcond cond 0 pulse(0 {vdd} 300u 10n 10n 1m {vibration / 2:.6e})
xlogic VDD 0 clk rst_n pol cond 0 0 0 0 0 0 0 0 0 0 0
+ flip_req discharge rect_en sample q6 q5 q4 q3 q2 q1 q0 harvest_ctrl
* Between clock edges nearly every gate holds still, and bypassing them cut the deck's CPU time by
* a quarter at tt with the average supply current unchanged to 0.1%.
.options klu bypass=1
.tran 1u {LOGIC_STOP + 2e-6:.6e}
.control
save time i(vdd)
run
wrdata logic.data i(vdd)
.endc
"""
    cells = kit_subcircuits(body + gates.read_text(), "")
    return f"* harvest, logic supply power\n.include {header}\n{cells}\n{body}\n.end\n"


def simulate(folder, name, text):
    simulate_together(folder, {name: text})


def logic_slot():
    """Hold one of LOGIC_SLOTS machine-wide locks until the returned file is closed.

    Each gate-level logic deck holds about 2.2 GB of expanded kit-cell models, and nine at once ran a
    24 GB machine out of memory, so the benches that run one take turns."""
    folder = Path(tempfile.gettempdir()) / "haivolt-logic-slots"
    folder.mkdir(exist_ok=True)
    while True:
        for index in range(LOGIC_SLOTS):
            handle = open(folder / f"slot{index}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        time.sleep(2)


def simulate_together(folder, decks, gated=("logic",)):
    """Run ngspice on each deck (name: text) at once, one process each, and fail if any run failed.

    The gate-level logic deck takes minutes of its own, so it runs beside the analog decks rather than after
    them, once it holds a logic slot; the CPU time is the same."""
    runs, slots = {}, {}
    for name in sorted(decks, key=lambda name: name in gated):
        (folder / f"{name}.sp").write_text(decks[name])
        if name in gated:
            slots[name] = logic_slot()
        runs[name] = subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder)
    codes = {}
    for name in sorted(runs, key=lambda name: name not in gated):
        codes[name] = runs[name].wait()
        if name in slots:
            slots[name].close()
    failures = []
    for name, code in codes.items():
        log = (folder / f"{name}.log").read_text(errors="replace")
        errors = [line for line in log.splitlines() if re.match(r"\s*(error|.*simulation interrupted)", line, re.I)]
        if code or errors:
            failures.append(f"{name}: ngspice failed: {'; '.join(errors[:3]) or code}")
    if failures:
        raise RuntimeError("; ".join(failures))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if os.environ["SIGNOFF_CORNER"] in FROM_REST_CORNERS:
        start = WINDOW_START
        start_at = {"piezo": piezo_source(phase=phase_at_trough(DISCHARGE_END))}
    else:
        start = WARM_WINDOW_START
        start_at = {"piezo": piezo_source(phase=phase_at_reversal(WARM_REVERSAL)),
                    "reset": f"vreset reset_source 0 {vdd}", "sequencer": "harvest_cosim_warm",
                    "initial": f".ic v(VP)={WARM_VP} v(VN)=0 v(LA)=0 v(LB)=0\n"
                               ".ic v(xanalog.xend.flip)=0 v(xanalog.xend.done)=0\n"
                               f".ic v(xanalog.xmon.full)=0 v(xanalog.xmon.fullb)={vdd}"}
    stop = start + WINDOW_PERIODS / FREQUENCY

    simulate_together(folder, {"harvest": cosim_deck(header, netlist, vdd, stop, switch_data="switches.data",
                                                     **start_at),
                               "logic": logic_deck(header, vdd)})

    run = read_columns(folder / "harvest.data", ["vpiezo", "icell", "ivdd", "flip_req", "rect_en", "cond"])
    switches = read_columns(folder / "switches.data", ["on_p", "on_n", "flip_req"])
    logic = read_columns(folder / "logic.data", ["ivdd"])
    cell_current = average(run["time"], run["icell"], start, stop)
    analog_vdd = average(run["time"], run["ivdd"], start, stop)
    logic_vdd = average(logic["time"], logic["ivdd"], LOGIC_START, LOGIC_STOP)
    gross, control, net = powers(cell_current, VCELL, analog_vdd, logic_vdd, vdd)

    window = run["time"] >= start
    own = own_flips(run["time"][window], run["flip_req"][window], run["cond"][window], vdd / 2, FLIP_LATENCY)
    overlap = both_on(switches["time"], switches["on_p"], switches["on_n"], switches["flip_req"], vdd / 2)
    print(f"net_power_uw = {net * 1e6:.4f}")
    print(f"gross_power_uw = {gross * 1e6:.4f}")
    print(f"control_power_uw = {control * 1e6:.4f}")
    print(f"flips_in_window = {count_edges(run['flip_req'][window], vdd / 2)}")
    print(f"own_flips_in_window = {own}")
    print(f"piezo_peak_v = {np.max(np.abs(run['vpiezo'])):.4f}")
    print(f"both_on_ns = {overlap * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"harvest bench failed: {error}", file=sys.stderr)
        sys.exit(1)
