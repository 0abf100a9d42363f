# Haivolt

Haivolt is a SKY130 hard macro that charges a 3.0 to 3.6 V reserve cell from a piezo transducer, for
vibration-powered sensor nodes. At each zero of the piezo current a bias-flip rectifier inverts the
piezo voltage through an off-chip 220 uH inductor. The piezo is then left open for a quarter of the
measured vibration period, and an active rectifier connects it to the cell until the current reverses.
The flip is timed by the inductor current itself, the build-up by a counter on the 32.768 kHz clock.

```
                      VOUT (cell, 3.0 to 3.6 V)
          +--------------+---------------------------+
          |              |                           |
     rectifier      vout_monitor --FULL-->   +---------------+
    (PP, PN, GP,         |                   | harvest_ctrl  |<-- CLK, RST_N
     GN, COND) --COND--> | ----------------> | (SystemVerilog|<-- TEST_MODE,
          |            bias                  |  sequencer)   |    TEST_PERIOD
   VP ----+----[ flip_switch SP ]---- LA     |               |--> QUARTER
   piezo  |                            220 uH|               |
   VN ----+----[ flip_switch SN ]---- LB     +---------------+
          |                                    |   |    |
      polarity --POL----------------------->   |   |    |
      flip_end <--FLIP_REQ, DISCHARGE----------+   |    |
      rectifier <--RECT_EN-------------------------+    |
      vout_monitor <--SAMPLE----------------------------+
```

The analog leaf cells are xschem schematics in `xschem/`, the macro top `spice/haivolt.spice` wires
them with kit buffers (sky130_fd_sc_hd) at every logic interface, and the sequencer
`rtl/harvest_ctrl.sv` is synthesised to kit cells for the transistor-level benches or co-simulated
from its RTL through ngspice's d_cosim. `model/haivolt_model.sv` is a real-number model of the power
stage, used by the logic bench and the model bench.

## Results

The datasheet, `doc/datasheet.md`, gives the macro's pins, conditions, electrical table, curves and
inductor choice. The switch matrix flip_switch is drawn, and every bench that holds it simulates
signoff's extraction of the layout. The other analog cells are schematics, so signoff marks these
figures "schematic". The sequencer is co-simulated from its RTL or simulated as synthesised kit
cells. Unless a row names another run, each figure below comes from one `bash .ci/run` in a fresh
clone on commit d293cef, which runs `signoff run` on both configurations in `signoff/`. That run
took 21 minutes of wall time (1265 s) and 135 CPU-minutes (user plus system, as `.ci/run` prints it)
on 8 cores. Every bench that holds the switch matrix counts the drawn wiring of its four flip wires
(0.22 to 0.29 ohm each, a hand count in the design notes) in series at its pins, because the
extraction is capacitance only.

| Row of the specification | Limit | Result | Bench, corners |
|---|---|---|---|
| Flip efficiency from the cell voltage | at least 65% | 76.8% worst (ss_hot, 3.0 V), up to 82.4% | flip, all four corners at 3.0 and 3.6 V |
| Flip efficiency, extracted matrix and kit buffers | at least 65% | 76.8% worst (ss_hot, 3.0 V), up to 82.4% (open, see below) | flip in `signoff/flip_switch.toml`, all four corners |
| Piezo after one flip and a quarter period, share of the cell | at least 70% | 104.1% worst (ff_hot, 3.6 V), up to 110.6% | buildup, all four corners at 3.0 and 3.6 V |
| Rising VOUT threshold error, mean +/- 3 sigma | within 60 mV | 16.4 mV worst (ss_cold) | hysteresis, 30 mismatch samples at each corner |
| Falling VOUT threshold error, mean +/- 3 sigma | within 60 mV | -15.7 mV worst (ss_cold) | hysteresis, 30 mismatch samples at each corner |
| Control quiescent current, VOUT and VDD | at most 1.5 uA | 0.35 uA | quiescent, tt, synthesised logic as kit cells |
| Net power into 3.3 V at 1 V amplitude | at least 9.18 uW (tt), 3.06 uW (corners) | 25.85 uW at tt; 23.84 uW worst (ff_hot), up to 26.65 uW | harvest, all four corners |
| Bias settling after 2 us and 2 ms VOUT ramps | at most 200 us | 2.78 us worst (ss_cold) | bias, all four corners |
| Model net power over the ideal bridge | at least 3x | 8.82x | model, tt |
| Model flip efficiency against the transistors | within 3 points | 0.75 points worst (ss_cold) | model, all four corners |
| Quarter code against period / 4, normal mode | within 1 LSB | 0.70 LSB | logic, RTL on the real-number model |
| Quarter code against forced period / 4, test mode | within 1 LSB | 0.50 LSB | logic, RTL on the real-number model |
| Failed checks of the logic bench | 0 | 0 | logic |
| Unknown outputs after reset (Icarus) | 0 | 0 | logic |
| Routing violations after the OpenROAD flow | 0 | 0 | flow |
| Worst setup and hold slack, slow and fast corners, 5% derate | not negative | 18305 ns and 0.159 ns | flow |

Rows of the project's own stand beside these in `signoff/haivolt.toml`: the flip's pin range and
switch closures on nominal parts at every corner, for the flips from the cell voltage, from 0.8 V
and from 0.2 V, and with both detectors shifted by +5 and -5 mV; the same with 30 mismatch samples
at tt and 3.0 V, with the spread of each detector's trip point; the discharge bench from rest, from
conduction, from a build-up and in mid-flip; the monitor's reset between its thresholds; and the
harvest bench's steady window and its time with both switches closed outside a flip. What is not
met stands in `signoff/pending` with its best figure and reason, and CI prints that list. Only
`SIGNOFF PASS` from `signoff run` is signed off. In that run the macro's configuration,
`signoff/haivolt.toml`, ended `SIGNOFF PASS`, with the rows of every cell but the switch matrix
judged on the schematic. The drawn cell's configuration ended `SIGNOFF OPEN`, because its flip row
needs flip_end, bias and polarity drawn too. All five planted faults were caught.

![Harvest bench at tt](doc/harvest_tt.png)

The plot is the harvest bench at tt in the CI run above. The open piezo swings about zero during
acquisition, the first flip lands on a peak, one pumping flip follows, and from then on every flip is
started by the end of conduction. The spikes in the cell current are the level shifters and the
monitor's sampling drawing from VOUT.

The harvest bench simulates the whole macro with the sequencer co-simulated from its RTL, and
averages the power into the cell over one vibration period of the steady swing, where every flip must
follow the end of conduction. At tt it starts from rest: the swing is steady from the third flip,
about 25 ms in, and the window starts there. At the other corners it starts in that steady swing,
with the piezo conducting from VP at 3.315 V and the sequencer's registers set as a run from rest
leaves them (`benches/cosim/harvest_cosim_warm.v`), and the window is the period after the first
flip; at ss_cold that start and the run from rest agreed to 0.03 uW (design notes). Beside it, the synthesised sequencer runs as kit cells
at the same corner, and its supply power is subtracted with the VDD power of the analog blocks.

### Flip end

flip_end closes SP and SN for one flip per rising edge of FLIP_REQ. Its state is held in latches of
kit NOR gates with a 110 fF MIM capacitor on every node, because a kit flip-flop's inner nodes carry
almost no capacitance in simulation and one lost its state at the detector's trip. After about 1 us
of blanking the detector across the switch on the pin that will end low sets the done latch when
the current through it reverses, and both switches open. A freewheel NMOS across LA and LB closes as
they open and stays closed until the next flip, so the current left in the inductor circulates
through it instead of ringing into the pins. From the second zero crossing of the piezo voltage the
other detector is selected too, so a flip missed at the first current zero ends at the second or the
third. A ring below both detectors' trip points through three zeros, which happens to flips from
about 0.2 V, opens at the fall of FLIP_REQ with at most about 2 mA left. Neither a reset nor
DISCHARGE ends the one-shot, so a reset in mid-flip lets the flip end at its current zero.

### Discharge and reset

DISCHARGE empties the piezo across its own terminals through MDS, an nfet_g5v0d10v5 in the rectifier
between two halves of about 1 kohm of res_high_po from VP to VN (2.0 kohm in all at tt, so the eight
clocks of DISCHARGE are about five time constants of 23 nF). SP and SN stay open, so no current is
left in the inductor, and GP or GN holds the low pin at VSS. flip_end passes DISCHARGE on to the
rectifier only while its one-shot is idle, so a discharge requested during a flip starts once the
flip has ended. RST_N also clears the monitor's FULL latch, so a part reset with its cell between
the two thresholds (3.50 and 3.60 V) starts as not full.

### Drawn switch matrix

The switch matrix is drawn by one Magic script, `layout/flip_switch.tcl` (`make layout` builds
`build/layout/flip_switch.gds`, `make layout-picture` the picture below). The NMOS fingers of SP and
SN alternate in one row, each PMOS pair sits in its own well, and 64 vertical PNPs on each of LA and
LB clamp the inductor pins to VOUT. Its configuration, `signoff/flip_switch.toml` of kind analog,
holds the flip row on the extracted cell with the bench's kit buffers extracted too. It passes DRC
in KLayout and Magic and LVS, and its two planted layout faults are caught by LVS.

| Corner | Extracted, 3.0 V cell | Extracted, 3.6 V cell | Schematic, 3.0 V | Schematic, 3.6 V |
|---|---|---|---|---|
| tt | 79.5% | 81.7% | 79.2% | 81.4% |
| ss_cold | 79.8% | 82.4% | 79.6% | 82.2% |
| ss_hot | 76.8% | 79.5% | 76.6% | 79.3% |
| ff_hot | 78.8% | 80.8% | 78.5% | 80.5% |

The extracted figures come from `signoff/flip_switch.toml` in the CI run above, the schematic ones
from `signoff sim signoff/flip_switch.toml flip --corner CORNER --schematic --samples 0` at each
corner on commit d293cef. Both count the drawn wiring, which took 1.3 points off every figure (at
tt, 80.7% and 83.0% without it on commit 8b6227a). The limit is 65%. The row stays open in
`signoff/pending` only because flip_end, bias and polarity, which the bench holds, are not drawn.
A metal1 plate between the clamps and the NMOS ring and a 2.65 um metal2 riser carry the clamps'
collector current to the VSS pin, about 7 ohm by hand count where it was about 100.

![Switch matrix layout](doc/flip_switch_layout.png)

### Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the
project. The copy is rebuilt, and the row that must catch the fault is simulated alone at every
corner that it has.

| Patch | Fault | Caught by |
|---|---|---|
| `sp_gates_swapped.patch` | gate straps of SP swapped in the drawn matrix | LVS in `signoff/flip_switch.toml` (the flip bench also gave no value in any of its eight runs, when it was the flip row's fault) |
| `sn_gate_strap_dropped.patch` | SN gate contacts drawn at the wrong end of the fingers | LVS in `signoff/flip_switch.toml` |
| `bias_startup_to_vbp.patch` | drain of the bias start-up device on VBP instead of VBN | bias_startup (no current at any corner) |
| `cond_rise_for_fall.patch` | sequencer flips on the rise of COND instead of its fall | logic_bench (23 failed checks) |
| `detector_pair_unequal.patch` | SN detector input pair drawn 40 um against 60 um | model_agreement (3.4 to 4.1 points) |

The detector fault makes the SN detector trip late (17.3 to 24.8 mV of reversed switch voltage
against 4.7 to 5.9 mV), so the inductor current has reversed before the switches open. The switch
resistance sweep that sets the model's efficiency does not see it, and the transistor flip from VN
falls 3.4 to 4.1 points below the model at every corner. At each corner's own cell voltage it stays
above the 65% limit of the flip efficiency row. With the drawn wiring counted, the clean flip and
the model lost about 1.3 points while the faulty flip lost almost none (78.0% at tt before and
after), so the fault shows by less than the 4.6 to 5.3 points of the CI run on commit d67c8ca.

| Corner | Cell | Model efficiency | Transistor flip from VN, clean / faulty | Error, clean | Error, faulty |
|---|---|---|---|---|---|
| tt | 3.3 V | 81.4% | 80.8% / 78.0% | 0.60 pts | 3.40 pts |
| ss_cold | 3.0 V | 80.6% | 79.9% / 77.1% | 0.75 pts | 3.45 pts |
| ss_hot | 3.0 V | 77.5% | 76.8% / 73.4% | 0.73 pts | 4.11 pts |
| ff_hot | 3.6 V | 81.2% | 80.8% / 77.8% | 0.50 pts | 3.47 pts |

These come from the model bench in the CI run named above, clean, and from its rerun of the same
bench on the copy with the patch applied. In that run every planted fault was caught: the bias fault
at 600 to 2598 us of settling, the logic fault with 23 failed checks, the detector fault at 3.4 to
4.1 points, and the two layout faults of `signoff/flip_switch.toml` by LVS.

### Runs outside CI

- `make crossed` runs each block's shortest bench (flip, rectifier, polarity, hysteresis, bias) on
  nominal parts at six crossings of process, supply, temperature and passives, and records them in
  `doc/crossed_corners.txt`. Every row held there. The lowest flip efficiency from the cell voltage
  was 78.2% (ss at 105 C and 1.62 V with low passives, 3.0 V cell), the highest inductor pin
  VOUT + 0.89 V (ff at -40 C and 1.98 V with high passives, 3.6 V cell), and the lowest -0.26 V.
- `make review-runs` runs five mode changes of the whole macro at tt and records them, failures
  too, in `doc/review_runs.txt`: a start from 0.8 V into a 3.55 V cell, amplitude steps between 0.8
  and 1.2 V, FULL while harvesting, a reset while harvesting and a reset 3.0 us into a flip. On
  commit 7444381 every run resumed harvesting, the start from 0.8 V with 13 flips, and every pin
  stayed within -0.17 V and VOUT + 0.60 V. Before the discharge went across the piezo and reset
  cleared the monitor's FULL latch, the runs through a discharge fell to -0.47 to -0.53 V and the
  start from 0.8 V never flipped. No row judges these runs, because together they take about 100
  CPU-minutes at one corner, so they stand on the pending list.
- `make flip-mismatch` runs the flip bench's 30 mismatch samples, with the flip from 0.2 V, at
  ss_cold, ss_hot and ff_hot for 3.0 and 3.6 V cells and at tt for 3.6 V, and in the drawn cell's
  configuration (`signoff/record/flip_switch_mismatch.toml`) at tt for 3.0 V. It records every
  sample's closures, efficiencies and pin extremes in `doc/flip_mismatch.txt`. On commit 6dc0729
  each of the 960 flips of its 240 samples closed once, and the efficiency from the cell voltage
  stayed at 77.8% or more. Every pin stayed within -0.25 V (ff_hot, 3.6 V, the flip from 0.8 V) to
  VOUT + 0.70 V (tt, 3.6 V). The trip-point spreads printed there were read at the done latch's
  edge, which in some flips came after the opening (design notes).
- `make flip-mismatch-trip` runs the same 30 samples at ss_cold and ff_hot for a 3.6 V cell, where
  that record printed the widest spreads, with the trip point read at the last time point before the
  opening, and records them in `doc/flip_mismatch_trip.txt`. On commit 868614d the spread was 1.53
  and 1.33 mV (SP and SN) at ss_cold and 1.22 and 1.07 mV at ff_hot at one sigma, within the 1.67 mV
  that the detector's 5 mV budget at 3 sigma allows.
- `doc/bench_times.md` gives the CPU time of every bench in the CI run on commit d293cef, and the
  same CI pinned to two cores on commit 8b6227a (70 minutes, 133 CPU-minutes).
- `make sweeps` runs the real-number model with the RTL sequencer over amplitude, cell voltage, flip
  efficiency, vibration period and build-up length (test mode), and writes the tables and plots in
  `doc/curves/`. The harvest bench's net power and the flip bench's efficiencies are placed beside
  the model from the values table of a sign-off run (`VALUES=`, by default
  `build/signoff/haivolt/spec/values.csv`), and the target fails if the table or a figure is
  missing. That table marks these figures schematic because their benches still hold undrawn cells,
  although the switch matrix in them is the extracted one. The committed curves took the table of
  the CI run above.
- `make bias-curve` runs the bias bench at ss_cold and plots the output current after both VOUT
  ramps and the restart from zero current (`doc/curves/bias_ss_cold.png`).
- `make flip-curves` runs the flip bench at every corner for 3.0, 3.3 and 3.6 V cells, on the
  extracted and on the schematic matrix, and writes `doc/curves/flip_efficiency.csv` and its plot.
  The committed curve is the run on commit af41e15, before the drawn wiring was counted: 78.0%
  (ss_hot, 3.0 V, extracted) to 83.3% (ss_cold, 3.6 V), the extracted matrix 0.2 to 0.3 points
  above the schematic. On commit d293cef the target now runs every setting of the flip bench at the
  three cell voltages, about 60 CPU-minutes. It read 76.8% (ss_hot, 3.0 V) to 82.4% (ss_cold,
  3.6 V) on the extracted matrix and 0.2 to 0.3 points less on the schematic, then stopped at
  ff_hot on the schematic matrix, where the flip with both detectors shifted by +5 mV at 3.0 V
  opened in mid-ring. That failure comes from the deck's 5 ns step and stands on the pending list
  (design notes).

The model follows the charge balance 2 f Cp Vcell (2 Voc - (1 - eta) Vcell) within 0.2 to 0.5% over
every sweep in which it harvests, always below it (26.97 uW against 27.05 uW at 1 V, 3.3 V and
eta = 0.8). Each flip starts about 2.6 clocks (80 us) after the current zero, because COND passes
two synchroniser stages and FLIP_REQ is registered, so the piezo has already given back
Voc (1 - cos wt) of its voltage. With a delay of 2.65 clocks that term matches the gap at all 46
harvesting points within 0.03% of the power, including its growth from 0.21% at 9 ms to 0.49% at
6 ms. In test mode the model harvests the same power for any build-up from 20% to 75% of the half
period once it is harvesting, and the limits of test mode are in the design notes (Sequencer).

## Ports

| Pin | Type | Range | Function |
|---|---|---|---|
| VP, VN | analog | -0.3 V to VOUT + 1.0 V | piezo |
| LA, LB | analog | -0.3 V to VOUT + 1.0 V | off-chip inductor |
| VOUT | supply | 3.0 to 3.6 V | reserve cell and control supply |
| VDD | supply | 1.62 to 1.98 V | logic supply |
| VSS | ground | | |
| VREF | analog in | 1.20 V | threshold reference |
| CLK, RST_N, TEST_MODE, TEST_PERIOD[8:0] | digital in | VDD | sequencer inputs |
| QUARTER[6:0] | digital out | VDD | quarter-period readback |

The ranges of VP, VN, LA and LB hold with 2 pF from each pin to VSS. With less, a flip from
about 0.8 V, such as a start-up pumping flip, can take the low pin below -0.3 V as the switches
open.

Test mode forces the period code and is meant for a still piezo or a forced period within 10% of the
true one, because a much longer forced period lets a pin reach eta Vcell + 2 Voc.

## Using it

The project needs `signoff` (the sign-off command installed on this machine), ngspice with d_cosim
and Verilator, xschem, Yosys, OpenROAD with the flow scripts, Icarus Verilog and the sky130A PDK.
On a fresh machine two commands do all the set-up and work:

```
make harvest     # the harvest bench at typical, and doc/harvest_tt.png
make test        # the measurement tests, then signoff run on every configuration in signoff/
```

`make test` is what CI runs, and both targets install their Python packages first. The last line
of `signoff run` is its verdict: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that
everything that failed is on the pending list, which `make test` prints after it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | analog leaf cells |
| `spice/` | macro top |
| `layout/` | Magic script of the drawn switch matrix |
| `rtl/`, `logic/`, `flow/` | sequencer, its gate-level build and its place-and-route set-up |
| `model/` | real-number model of the power stage |
| `benches/` | ngspice decks of the benches |
| `scripts/` | command benches and measurement code |
| `tests/` | measurement tests (pytest), logic benches, test inputs |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `doc/` | design notes and the design review |
