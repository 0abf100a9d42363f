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

The figures in the table below come from the schematic netlists of the leaf cells, in one
`signoff run signoff/haivolt.toml` in a fresh clone made before the switch matrix was drawn. Each
names its bench and the corners it covers. In that run the bias row could not run, because its deck
did not use the corner's `{vdd}`. The deck now loads IB_POL with the polarity comparator on VDD, and
its figure below is from `signoff sim signoff/haivolt.toml bias` at the four corners; the whole
sign-off has not been run again since.

| Row of the specification | Limit | Result | Bench, corners |
|---|---|---|---|
| Flip efficiency from the cell voltage | at least 65% | 78.5% worst (ss_hot, 3.0 V), up to 84.1% | flip, all four corners at 3.0 and 3.6 V |
| Piezo after one flip and a quarter period, share of the cell | at least 70% | 105.7% worst (ff_hot, 3.6 V), up to 112.2% | buildup, all four corners at 3.0 and 3.6 V |
| Rising VOUT threshold error, mean +/- 3 sigma | within 60 mV | -13.1 to +19.9 mV (tt), 20.6 mV worst (ss_cold) | hysteresis, 30 mismatch samples at each corner |
| Falling VOUT threshold error, mean +/- 3 sigma | within 60 mV | -18.3 to +14.7 mV (tt), 18.8 mV worst (ss_cold) | hysteresis, 30 mismatch samples at each corner |
| Control quiescent current, VOUT and VDD | at most 1.5 uA | 0.33 uA | quiescent, tt, synthesised logic as kit cells |
| Net power into 3.3 V at 1 V amplitude | at least 9.18 uW (tt), 3.06 uW (corners) | 27.0 uW at tt; 22.2 uW worst (ss_hot), 25.0 uW at ff_hot, 27.6 uW at ss_cold | harvest, all four corners |
| Bias settling after 2 us and 2 ms VOUT ramps | at most 200 us | 2.78 us worst (ss_cold, 2 us ramp) | bias, all four corners, from `signoff sim` after its deck was changed (see above) |
| Model net power over the ideal bridge | at least 3x | 9.03x | model, tt |
| Model flip efficiency against the transistors | within 3 points | 0.046 points worst (ff_hot) | model, all four corners |
| Quarter code against period / 4, normal mode | within 1 LSB | 0.70 LSB | logic, RTL on the real-number model |
| Quarter code against forced period / 4, test mode | within 1 LSB | 0.50 LSB | logic, RTL on the real-number model |
| Failed checks of the logic bench | 0 | 0 | logic |
| Unknown outputs after reset (Icarus) | 0 | 0 | logic |
| Routing violations after the OpenROAD flow | 0 | 0 | flow |
| Worst setup and hold slack, slow and fast corners, 5% derate | not negative | 18304 ns and 0.160 ns | flow |

![Harvest bench at tt](doc/harvest_tt.png)

The plot is the harvest bench at tt from the same run: the open piezo swings about zero during
acquisition, the first flip lands on a peak, one pumping flip follows, and from 28 ms every flip is
started by the end of conduction. The spikes in the cell current are the level shifters and the
monitor's sampling drawing from VOUT.

The harvest bench simulates the whole macro from rest for six vibration periods with the
sequencer co-simulated from its RTL, and averages the power into the cell over the last two, where
every flip follows the end of conduction. It then simulates the synthesised sequencer as kit cells
at the same corner and subtracts its supply power, with the VDD power of the analog blocks. The
plot above comes from the earlier eight-period deck.

Only `SIGNOFF PASS` from `signoff run` is signed off. Rows that are not met stand in
`signoff/pending` with their best figure and reason, and CI prints that list.

### Drawn switch matrix

The switch matrix flip_switch is drawn by one Magic script, `layout/flip_switch.tcl` (`make layout`
builds `build/layout/flip_switch.gds`, `make layout-picture` the picture below). Its own
configuration, `signoff/flip_switch.toml` of kind analog, holds the flip row on the extracted cell.
`signoff run signoff/flip_switch.toml --only drc,lvs,pex,faults` passes: no DRC error in KLayout or
Magic, an LVS match, and the planted layout fault caught by LVS. In `signoff/haivolt.toml` the flip
bench and every bench that holds the matrix now simulate its extraction. The figures below are from
`signoff sim` runs of the flip bench on the extracted cell, one corner at a time.

| Configuration | Corner | 3.0 V cell | 3.6 V cell |
|---|---|---|---|
| flip_switch (kit buffers extracted) | tt | no flip (flip_end, design review R12) | no flip |
| flip_switch | ss_cold | 81.9% | 84.4% |
| flip_switch | ss_hot | 78.8% | 81.4% |
| flip_switch | ff_hot | 80.8% | 82.6% |
| haivolt (kit buffers from their SPICE netlists) | tt | 81.5% | 83.6% |

The flip bench no longer simulates the schematic of the matrix, so the planted fault with the SP
gates swapped now swaps the drawn gate wiring instead. With it the flip bench of
`signoff/haivolt.toml` read -96.6 to -98.2% at every corner, against 78.8 to 84.4% without it.

![Switch matrix layout](doc/flip_switch_layout.png)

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
