# Design notes

Each entry is a failure met during design, with its cause and the fix that went in.

## Flip path

- **Flip latch never set.** FLIP_REQ released the reset of the latch flip-flop and clocked it at the
  same instant, which violated its recovery time. Four delay cells (2 to 4 ns) on the clock fixed it
  on the kit's SPICE cells only. With the bench's buffers taken from their Magic extraction, the
  slower FLIP_REQ edge lost the race at tt and the flip bench read flips = 0 and -100%. The reset is
  now asserted only while FLIP_REQ is low and the latch is still set, so it is released microseconds
  before the next rising edge, and the delay cells are gone. The detector ends the flip through a
  separate done latch, and the switches follow the latch while done is low and FLIP_REQ is high.
- **Both switches closed again at the fall of FLIP_REQ.** A first version of that fix cleared the
  flip-flop through its reset when the detector tripped. The master then held 0 with D high and CLK
  high, and the fall of FLIP_REQ raced D through to Q. Both switches closed for 2 to 4 ns in some
  mismatch samples (flips = 2). The done latch (set by the detector, held until FLIP_REQ and the latch
  are both low) leaves the flip-flop holding its D at every clock edge.
- **Logic edges stepped over.** The kit cells in flip_end switch a few fF, far below ngspice's
  default charge tolerance, so a 2 ns step jumped over the latch clock. Decks that carry flip_end set
  `chgtol=1e-16`. Larger steps brought more traps. With steps of 10 ns or more, trapezoidal or Gear,
  a kit flip-flop or the done latch flipped in some runs with no input moving, which read as a flip
  ended at 30 mA. A Newton iterate of the detector waking from its high common mode passed through a
  trip, and the latch, whose own capacitance is far too small to resist a 10 ns step, kept it. A
  coarse step over the fall of FLIP_REQ also let done fall before the latch and closed both switches
  for 0.3 ns. FLIP_REQ now enters the gate that forms the flip signal, and the flip bench runs
  trapezoidal steps of at most 5 ns with breakpoints every nanosecond through each FLIP_REQ edge.
  Two of 30 mismatch samples still show the done latch falling in a 0.8 ns step at the fall of
  FLIP_REQ while its inputs hold it high (open). A 50 fF capacitor on its 1 fF node removed that in
  both samples, but the stand-in run with extracted buffers then closed the switches twice at tt and
  ss_hot at 3.0 V, which is not understood yet, so it is not in.
- **One-shot flip-flop cleared by the solver.** The first one-shot was a kit flip-flop set by the
  rising edge of FLIP_REQ, ended by a second one clocked by the detectors. In the flip bench at tt it
  cleared itself in one 3 ns step as the detector's output rose, with its clock, data and reset all
  holding, so the switches opened with no trip recorded. The kit's SPICE cells give a flip-flop's
  inner nodes almost no capacitance, so each step solves its latch like a DC bistable, and the
  Newton iterations of the waking detector carried it over. Every state of the flip end is now a
  latch of two kit NOR gates (the stored polarity a mux fed back on itself) with a 110 fF MIM
  capacitor on each node, set and cleared by combinational terms. The 30 mismatch samples at tt and
  3.0 V then closed once each (`signoff sim` of the flip bench with `--samples 30`).
- **Stored polarity followed POL through a held mux.** The stored polarity was first a kit mux2 fed
  back on itself, held while FLIP_REQ or the one-shot was high, with its 110 fF on the output. In
  sample 22 of the mismatch run at ss_cold and a 3.6 V cell (`make flip-mismatch` on commit
  ac9d977) it fell with POL in one step at the first voltage zero, 4.56 us into the flip from VP,
  while its select held it. SN's detector was then selected with the forward current still flowing,
  tripped at once, and both switches opened at 32.8 mA (16% efficiency, LA at -0.83 V). The mux's
  own inner node closes the loop and carries no capacitance, so the output capacitor did not help.
  The same happened in 11 of the 60 samples at ss_cold in that partial run: six flips from the cell
  voltage at 3.6 V opened at 65 to 68 mV of forward drop, and five flips from 0.8 V at 15 to 19 mV,
  while the 47 samples at ss_hot held. The stored polarity is now a latch of two NOR gates like the
  others, set and cleared by POL and its inverse gated with hold, with 110 fF on both of its nodes.
- **LA and LB at rest pulled the low pin down at the next closure.** The freewheel switch holds LA and
  LB together between flips. From the bench's operating point they sat at about 0.5 V, and when
  the switches closed the charge for LB's pad and drain came through the piezo from the low pin,
  which GP held at -0.265 V at ss_hot and 3.6 V. After a real flip they rest near half of the
  flipped voltage, where the charges of the two sides nearly cancel, so the flip bench now starts
  them there (`.ic` at 0.4 of the starting piezo voltage).
- **Slow, late detector.** A mirror of x160 to x320 straight off the 25 nA bias settled in
  microseconds, and the detector took 200 to 300 ns. A bias chain switched by the latch (100 nA,
  400 nA, then 8 uA) replaced it.
- **Detector offset of 5 to 13 mV, growing with temperature.** Unequal drain voltages on the source
  followers and the output swing reaching the input pair caused it. Cascoding both sides brought the
  systematic part under 0.8 mV.
- **Detector mismatch of 10 mV at 3 sigma.** The input pair was 12 and 13.4 um by 1 um, about 3.3 mV
  of sigma. The pair is now 60 um by 2 um on each side (1.1 mV of pair sigma), drawn as separate
  devices, and the 8 uA sources are 40 um by 4 um, so their mismatch adds little. The mismatch run
  at tt and 3.0 V still spreads the trip point by 1.9 to 2.1 mV at 1 sigma (open). The SP and SN
  detectors move together, so the rest comes from the shared bias chain: its small devices on the
  25 nA input set the detector current, and the current sets how late a slow ramp trips it.
- **Trip point.** The detector used to trip about 5 mV early, on purpose. With its own delay (about
  190 ns) that left anything from forward to reverse current at the opening, depending on the part.
  The two inputs are now equal, and the delay alone leaves 1.9 to 2.8 mA flowing against the flip at
  the cell voltage. That is about what a 5 mV offset across the 2.3 ohm of switch and routes (2.2 mA)
  can take away, so the residue keeps one sign. It drives the pin upward, into the clamp, rather
  than down into the NMOS drain-to-substrate junction.
- **Ring on the low pin after opening.** Opening the switch on the high pin first left the pad on
  the low side ringing through the inductor, down to -0.52 V. The switch on the low pin opens first.
- **Second switch opened with current flowing.** The switch on the high pin followed 150 ns after
  the first, but the residue decays through the well junction at only about 6 mA/us, so it opened
  with 1.3 to 3 mA and kicked its own pin. It now opens about 1.9 us later, from the blanking RC.
  The flip bench reads under 0.1 uA at that opening at every corner.
- **Low pin above VOUT + 1.0 V.** Once the first switch opens, its pin rings about the other pin
  toward twice the piezo voltage, so it always reaches the well junction. With 1.9 to 2.8 mA of
  residue, LA and LB peaked at VOUT + 1.0 to 1.4 V at every corner. Below -0.3 V, 0.13 mA of forward
  current is already too much. Above, the junction held VOUT + 1.0 V only up to about 1.4 mA at
  tt and less at -40 C. That window is narrower than the detector's spread, so no trip point holds
  it. Each pin now has a clamp of 64 vertical PNPs (pnp_05v5_W3p40L3p40) with the emitter on the pin,
  the base on VOUT and the collector on the substrate. It passes 5.4 mA at VOUT + 0.9 V at ss and
  -40 C, about a tenth of it into VOUT and the rest into VSS, and it is reverse-biased whenever the
  pin lies between -0.3 V and VOUT. The results are in the table below.
- **Clamp diode stalled the simulator.** The first clamp was a p+ to n-well diode
  (diode_pd2nw_05v5) of 19,600 um2 per pin. Every flip run with it stopped with "timestep too small"
  just after the switches closed, and a diode of that size on its own, charged through 300 ohm
  toward VOUT, stopped the same way while still reverse-biased. The kit's model gives the diode an
  internal series resistance of 600 ohm um2 over its area (0.03 ohm here). With that parameter set
  to zero, or to 1e-6, the same deck runs, so the trouble lies in that internal node. The PNP array
  takes about an eighth of the diode's footprint for the same current, and its model runs cleanly.
- **Charge injection.** The 1200 um NMOS turning off pushed LA to -0.45 V, and fast turn-on edges
  pushed the floating piezo to -0.43 V. Weak final driver stages now give edges of about 20 ns.
- **Blanking of 2.7 us.** The MIM capacitor was larger than estimated. It was cut to 5 x 5 um, for
  about 1.2 us.
- **Blanking followed the bias.** The blanking ramp was charged from the bias current (18.7 nA at
  ss_cold to 32.8 nA at ff_hot), so it fell to about 0.9 us at ff_hot, and a detector 4.7 mV early
  cleared the latch at once on a first flip from 0.8 V. An RC of 1 Mohm of res_high_po and a 2 pF
  MIM capacitor, charged from the level-shifted flip signal, now sets it. The flip bench, fed from
  the bias cell, reads 1.04 us at ff_hot, 1.25 us at tt and 1.70 us at ss_hot, and the flip from
  0.8 V inverts at every corner.
- **Flips missed or cut short in the new benches.** Besides the missed flips of the harvest deck
  (see Benches), a trial start of the build-up bench with the piezo open 12 mV above VOUT and 3 uA
  of piezo current (tt, 3.6 V) opened SP 3.3 us into the flip, where VP and VN cross, and kept 28%
  of the voltage. Both were met with the earlier latch. With the edge-set latch the harvest deck at
  a 10 us step still took one flip of the logic's own inside its window at ss_cold (see Benches),
  and the build-up trial has not been run again. Both stand on the pending list.
- **A missed flip read as a good one.** The flip bench took |V after| / |V before|, so a flip that
  never happened read 98%. The planted fault with the SP gates swapped showed it. The bench now
  signs the ratio, and a piezo that was not inverted reads negative.

The flip bench on the extracted matrix with the clamps, nominal parts, gave the figures below. The
highest pin is given above VOUT. Before the clamps the same bench read VOUT + 1.0 to 1.4 V.

| Corner | VOUT | Highest LA | Highest LB | Lowest LA or LB | Efficiency, SP / SN | Residue |
|---|---|---|---|---|---|---|
| ss_cold | 3.0 V | +0.883 V | +0.883 V | -0.06 V | 80.7% / 80.8% | 2.56 mA |
| ss_cold | 3.6 V | +0.887 V | +0.886 V | -0.07 V | 83.3% / 83.3% | 2.81 mA |
| tt | 3.0 V | +0.774 V | +0.773 V | -0.08 V | 80.4% / 80.4% | 2.43 mA |
| tt | 3.6 V | +0.777 V | +0.776 V | -0.08 V | 82.5% / 82.5% | 2.71 mA |
| ss_hot | 3.0 V | +0.640 V | +0.642 V | -0.20 V | 78.0% / 78.0% | 1.98 mA |
| ss_hot | 3.6 V | +0.647 V | +0.646 V | -0.26 V | 80.5% / 80.6% | 2.30 mA |
| ff_hot | 3.0 V | +0.629 V | +0.627 V | -0.08 V | 79.8% / 79.8% | 2.01 mA |
| ff_hot | 3.6 V | +0.633 V | +0.633 V | -0.09 V | 81.7% / 81.7% | 2.31 mA |

Every case flipped once. The worst margin is 113 mV, at ss_cold and 3.6 V. The 30-sample mismatch
run at tt and 3.0 V keeps LA at VOUT + 0.76 to 0.78 V and LB at VOUT + 0.76 to 0.78 V, with residues
of 1.5 to 4.4 mA and efficiencies of 78.2 to 81.1%. Before the clamps it read VOUT + 1.09 to 1.48 V.

### Switch matrix layout

The matrix is drawn by `layout/flip_switch.tcl` from the kit's Magic device generators. The 80 NMOS
fingers of SP and SN (30 um each) alternate in pairs in one row inside one substrate ring, and the
PMOS of each switch is a pair of 20-finger devices in its own well, whose rings are the well tap.
Every source and drain stripe carries metal1 and metal2 over its whole length. Four metal3 bands,
one per net (LA, VP, LB, VN), run along the NMOS row, with metal4 over each, and each PMOS has two
such bands. Two 6 um metal5 risers per net join the PMOS bands to the NMOS row. The level shifters,
drivers, well selector and MIM capacitors of each switch hang upside down in one row beside the
switches, below a channel of metal3 tracks (one per net) that runs over the whole cell. Every
terminal rises to its track on metal2. The 50 x 50 um reservoir of each well sits under the short
devices of its row, and its two leads rise through gaps between them.

Each clamp is an 8 x 8 array of the kit's fixed PNP cell (51.8 um square) under the NMOS row, SP's
under its left half and SN's under its right half. There a 5 um metal5 riser drops straight from
the LA or LB band onto the metal3 plate that joins the emitters, without crossing the other bands.
The bases are joined by a metal1 and metal2 grid over the base rings and leave at the top edge on
a metal4 bus, which a 6 um metal5 riser between the two PMOS takes up to the VOUT track. The
collector rings join the NMOS ring's metal1 through a 3.46 um metal1 plate that fills the gap
between them, and a 2.65 um metal2 riser at the plate's left end takes the collector current up to
the VSS track, where the VSS pin sits.

The extraction adds 5.17 pF of wiring capacitance over the whole cell (signoff's pex on commit
d01da56), 5.14 pF before the plate and 4.05 pF without the clamps.

The drawn series resistance of each wire of the flip path is estimated below from its widths and
squares, with typical sheet resistances (metal1 and metal2 0.125 ohm/sq, metal3 and metal4 0.047,
metal5 0.0285). The extraction is capacitance only, so every deck that holds the drawn matrix puts
these four figures in series at the cell's pins, beside the pad routes (`spice/flip_wiring.spice`,
read by the macro top, the flip bench and the model bench's switch sweep). We assume
that the pin connects at one end of its band and that all of the flip current takes the PMOS path,
which is the longer one. A band or stripe that collects its current evenly along its length counts
a third of its end-to-end resistance.

| Wire | Band along the row | Risers | PMOS band and stripes | Total |
|---|---|---|---|---|
| VP to SP | 0.11 ohm | 0.08 ohm | 0.03 ohm | 0.22 ohm |
| SP to LA | 0.11 ohm | 0.11 ohm | 0.03 ohm | 0.25 ohm |
| LB to SN | 0.11 ohm | 0.15 ohm | 0.03 ohm | 0.29 ohm |
| SN to VN | 0.11 ohm | 0.12 ohm | 0.03 ohm | 0.26 ohm |

Every wire is below the 0.5 ohm budget. The four add about 1.0 ohm to the loop, which takes about
1.6% off the flip efficiency (1.3 points at 80%). The flip bench in the drawn cell's configuration
at tt agrees (`signoff sim signoff/flip_switch.toml flip --corner tt`). Without the wiring it read
80.74% and 82.99% at 3.0 and 3.6 V (commit 8b6227a), and with it 79.46% and 81.68% (commit 2ae86c1).
The model bench sweeps each switch with the same wiring in series. At tt its loop went from 11.80 to
12.83 ohm and its efficiency from 82.74% to 81.38%, while its transistor flip at 3.3 V went from
82.07% to 80.78%, so the two agree within 0.60 points against 0.66 before (commits 8b6227a and
7f5ef49).
The NMOS path alone (band and stripes) is 0.12 to 0.15 ohm. The clamp riser to LA is about 0.3 ohm
and the one to LB 0.25 ohm.

The collector current, nine tenths of the clamp current, first returned through the NMOS ring's
0.23 um metal1, a 0.3 um metal2 riser at its left end and the VSS track to the pin at the track's
far end, about 100 ohm for the SN clamp, so a 4 mA pulse of about 100 ns could lift the ring by up
to 0.4 V. The plate and the wide riser now carry it, and the pin sits on the riser. Counted the same
way, for the SN clamp:

| Part | Size | Resistance |
|---|---|---|
| Metal1 plate, 3.46 um high | 53 um from the clamp's near edge to the riser, plus a third of its 52 um | 2.6 ohm |
| Via1 array onto the riser | 50 cuts | 0.1 ohm |
| Metal2 riser, 1.75 um then 2.65 um wide | 1.4 um and 84 um | 4.1 ohm |
| Via2 array onto the VSS track at the pin | 24 cuts | 0.15 ohm |
| Total | | 7.0 ohm |

The SP clamp sits next to the riser and sees about 5 ohm. A 4 mA pulse now lifts the ring by about
30 mV. The track carries only the control rows' current. No run sees this figure either, because the
extraction is capacitance only and no bench puts a resistor in the substrate return.

The cell is 458 x 153 um (70,000 um2) with the clamps, and 457 x 99 um (45,200 um2) without them.
The plate, riser and pin fit in the existing floor plan, so the size and the area (70,002 um2 in
signoff's LVS on commit d01da56) did not change. The control rows and their reservoirs take about two thirds of the
width. A first floor plan with the rows above the channel and the reservoirs at their ends took
565 x 153 um.

Failures met while drawing it:

- **MIM lead too close to its bottom plate.** The top plate was led out on metal4 to a metal3 pad
  0.55 um from the bottom plate. KLayout wants 1.2 um from the bottom plate (capm.2b_a) and Magic
  1.34 um from the MIM (capm.11). The pad now sits 1.45 um from the plate.
- **Fingers too far from a substrate tap.** The middle of a 30 um NMOS finger was 17 um from the
  row's ring (Magic's LU.2 wants 15 um). A tap column now stands after every ten finger pairs.
- **PMOS too wide for its well tap.** The middle of the 40-finger PMOS was 16 um from its ring
  (LU.3). Each PMOS is now two 20-finger devices side by side in one well, each with its own ring.
- **SN gate strap cut off.** The tap columns lengthened the NMOS row, but the end of the SN gate
  strap was a fixed coordinate, so LVS found the SN fingers' gates apart from sn_ngate. The strap end
  now follows the row.
- **No flip at tt on the extracted cell.** In the analog configuration the flip bench gave flips = 0
  at tt for both cell voltages, while ss_hot flipped at 78.8% and 81.4%, level with the schematic.
  This is the flip latch race of the design review (R12), which shows with the extracted kit buffers
  in front of flip_end. The same extracted matrix flips at tt in the models configuration, whose
  buffers come from the kit's SPICE netlists (81.5% and 83.6%). With the edge-set latch of flip_end
  the extracted cell flips at every corner.
- **Merged fingers moved the pin peak.** A flat extraction of our own with Magic's parallel fingers
  merged (`ext2spice merge aggressive`, 66 devices) ran the flip bench in about 60% of the time of
  signoff's extraction, one device a finger. At tt and 3.6 V it gave the same efficiency (82.46%
  against 82.49%) but an LA peak of 5.37 V against 4.85 V, where the schematic reads 4.88 V. The
  benches keep signoff's extraction, and the merged netlist was dropped.

## Rectifier and polarity comparator

- **Pass-device well sagged during conduction.** The cross-coupled well selector turns both devices
  off when the pin is within a threshold of VOUT, and driver edges pulled the well to 2.45 V, so
  turn-off came late with 6 to 8 uA of reverse current. The comparator itself now ties the well to
  VOUT or to the pin, with a 450 fF reservoir.
- **COND chattered at turn-off.** Charge stored between the hysteresis switch and a pin-side PMOS
  re-closed the switch. Hysteresis now comes from a switched half-size current sink on the
  comparator output.
- **Comparator re-triggered after switching.** A 3 V output swing kicked the common-gate node by
  44 mV through the gate-drain capacitance. 1.8 pF from that node to VOUT holds it.
- **Gate driver relapsed on a slow comparator edge.** A Schmitt trigger fixed it, and its pull-down
  is starved to about 100 nA because it otherwise drew 7 uA from the pin while its input sat at
  mid-rail at the end of conduction.
- **Thin-oxide inverters leaked 115 nA at ff_hot.** Thick-oxide devices are used throughout.
- **Comparator offset of 2.8 mV sigma.** The small current sinks dominated it. Sinks and reference
  at W=4 L=16 give 2.05 mV.
- **Polarity hysteresis lost to DIBL.** Cross-coupled loads at L=0.5 kept only 0.15 mV of
  hysteresis. They stay at L=1.
- **Discharge through the inductor rang into the pins.** DISCHARGE used to close SP and SN for eight
  clocks and empty the piezo through the inductor. When the switches opened, the 0.1 to 0.25 mA
  left in the inductor rang into pins that only their pads held, and the discharge bench on commit
  8b6227a read -0.353 V at ff_hot. The piezo is now emptied across its own terminals by MDS, a
  40 um nfet_g5v0d10v5 between two halves of about 1 kohm of res_high_po, with SP and SN open.
  No current is left in the inductor and none crosses VSS, so GP or GN keeps the low pin at VSS.
  - The resistor is split on either side of MDS, so that its source stays within about 1 V of the
    low pin and the switch turns on alike for either sign of VP - VN.
  - Each half has four 5.73 um legs, which keeps the 2.1 mA from a 3.6 V piezo at ff_hot to
    91 uA/um (2.4 mA, 107 uA/um, from VOUT + 1.0 V), inside the kit's preferred 100 uA/um at the
    cell voltage.
  - A sizing deck of the path alone (not kept) measured about 2.0 kohm at tt, 1.8 kohm at ff_hot
    and 2.3 kohm at ss_hot, so eight clocks are 4.5 to 6.0 time constants of 23 nF.
  - MDS has its own level shifter from DISCHARGE_GO, with power-up capacitors like flip_end's, so
    it rests open while VDD is absent.
  - flip_end raises DISCHARGE_GO only while its one-shot is idle. DISCHARGE no longer closes SP
    and SN, nor ends the one-shot, so a reset in mid-flip lets the flip end at its current zero
    and the discharge starts after it. The freewheel switch stays closed whenever the one-shot is
    idle.

  The discharge bench now runs four copies: at rest, in conduction, in a build-up eight clocks
  after a flip, and with FLIP_REQ cut and DISCHARGE raised 3 us into a flip. `signoff sim` of the
  bench on commit 4996d6c gave the figures below. The lowest and highest pins come from the flips
  of the last two copies, while the copies at rest and in conduction stayed between -2 mV and
  VOUT + 0.05 V. The piezo left is largest in the conducting copy, whose 18 uA of piezo current
  flows through the discharge resistance.

  | Corner | Lowest pin | Highest pin above VOUT | Piezo left | Build-up growth | Wait after the flip | Mid-flip flip | CPU time |
  |---|---|---|---|---|---|---|---|
  | tt | -0.115 V | 0.716 V | 52.7 mV | 20.5 mV | 1.2 ns | 83.4% | 137 s |
  | ss_cold | -0.120 V | 0.099 V | 66.2 mV | 20.5 mV | 2.1 ns | 84.1% | 132 s |
  | ss_hot | -0.118 V | 0.093 V | 82.7 mV | 20.5 mV | 3.3 ns | 81.2% | 99 s |
  | ff_hot | -0.110 V | 0.239 V | 41.9 mV | 20.3 mV | 1.7 ns | 82.5% | 97 s |

  Every copy left under 0.003 uA in its inductor, and the charge out of the cell during conduction
  stayed within 0.0003 nC. The bench took 52 CPU-seconds a corner before. A first version ran all
  four copies in one run (commit c0d319d) and took 210 to 268 CPU-seconds, most of it in the 5 ns
  steps of the two flips, which the copies without a flip shared. The bench now runs the copies in
  two pairs, and only the pair with the flips takes the fine steps.
- **LA and LB float through a discharge.** Since SP and SN stay open, LA and LB keep whatever voltage
  they held when a discharge starts. In the first version of the bench, whose copy at rest started
  them from the operating point, they sat at 0.9 to 3.3 V. No bench shows the first flip after a
  discharge with LA and LB where leakage leaves them (open).

## Monitor and bias

- **Comparator too slow at ss_cold.** It did not decide a 17 mV step before the latch opened, so
  FULL dropped at 3.55 V. An 8x tail during sampling, a smaller second-stage gate and a longer
  settle delay (450 fF) fixed it.
- **Sneak path at idle.** The hold-up PMOS fed the tail through the reversed channel of the
  second-stage load, 84 nA instead of 25 nA at idle. That load now has its own switch.
- **End-of-sample race.** The comparator reset reached the latch input together with the closing
  gate, and FULL was lost at ff_hot. The analog part now stays on until the delay node discharges.
- **Latches flipping in ngspice.** The kit latch, and a first own latch, flipped with steady inputs
  under both trap and gear, and only a tighter reltol removed it. The monitor uses its own 01v8
  latch with junction areas, and its bench runs gear with reltol=1e-4.
- **A dead bias loop read as settled.** A loop that never starts settles at zero at once. The bias
  bench reports the whole window in that case.
- **FULL undefined between the thresholds.** The FULL latch had no reset, and the tap that it
  selects holds either state from 3.50 to 3.60 V (at 3.55 V the 1/3 tap reads 1.183 V, below VREF,
  and the 12/35 tap 1.217 V, above it). A start from 0.8 V into a 3.55 V cell made no flip in nine
  periods (review_start_low at tt on 8b6227a, flips = 0, -1.16 uW). The FULLH shifter
  had no power-up capacitors either, and a hand run at tt with VDD absent and VOUT ramped to 3.3 V
  in 2 us left FULLH at 3.30 V, the full tap.
  - RST_N now reaches the monitor through a kit buffer. While it is low, MRP holds FULLB high and MRN
    opens the common foot of both pull-down stacks on FULLB, so the reset never fights the input
    stage or the keeper.
  - The FULLH shifter has 35 fF from FULLHB to VOUT and from FULLH to VSS, as the other shifters
    have. The same ramp now leaves FULLH at 0.12 V, and a 2 ms ramp at 0.17 V.
  - The same start then flipped 13 times and delivered 19.36 uW over periods 5 to 9, with the pins
    within -0.17 V and VOUT + 0.73 V (review_start_low at tt on 11b066c, recorded by
    `make review-runs`).
  - The hysteresis bench resets the monitor with FULL set at 3.55 V and reads FULL low after the
    next sample (reset_not_full). With the reset pulse taken out of the deck, FULL stays high.

## Sequencer

- **First flip at the trough of an offset swing.** After a discharge that ends near a current zero
  the open piezo swings between about 0 V and -2 Voc. POL then rises just below the top of the swing,
  and a flip a quarter period after that edge landed on the trough, so pumping never built up
  (logic bench, 0.8 V start at a phase of 90 degrees). The first flip is now timed to the middle of
  the low half of the swing, where count + timer reaches the period. That point is the peak of VN
  whatever the offset.
- **Pump timeout racing the end of conduction.** With every flip on a COND fall, conduction ends
  half a period after the previous flip, the same clock in which the half-period pump timeout fired.
  The logic took its own flip, counted a pump and dropped the period interval. The timeout now pumps
  only when COND has not risen since the flip (`cond_seen`).
- **False period from the discharge ring.** The ring that ends a discharge crosses zero several
  times, and one of those POL edges started a period interval, so a period of 202 clocks was loaded
  at 133 Hz. Edges in the first eight clocks after a discharge no longer open an interval.
- **Quarter code one LSB off.** The quarter code was the period register shifted right by two, which
  can lie 1.25 LSB below the true quarter once the period count carries its one-clock uncertainty.
  The code is now rounded, (period + 2) / 4, which keeps the error within 0.75 LSB in the logic
  bench.

- **Discharge opened the loop with current still flowing.** DISCHARGE lasted four clocks (122 us),
  sized for a loop of 17.6 ohm, but the loop as built is about 10 ohm, so 2L/R is about 45 us. The
  discharge bench with four clocks at tt and 3.6 V opened both switches with 1.28 mA in the inductor
  and took the pins to -0.62 V. DISCHARGE now lasts eight clocks (244 us), which leaves 0.15 to
  0.17 mA, and the mask on POL edges after a discharge was lengthened to match (16 clocks from its
  start). The pins still reach -0.53 V at the opening, which is charge from the switches rather than
  ring current (see Benches).
- **Discharge during conduction drove the active diode in reverse.** On FULL or reset during
  conduction RECT_EN stayed high while the switches closed, so the pass device on VP kept
  conducting as VP fell below VOUT. With RECT_EN held high the discharge bench at tt read 0.83 mA
  peak and 0.66 nC out of the cell in the first 20 us. RECT_EN is now low for every discharge,
  including the one that reset starts, and rises with the fall of DISCHARGE. The same bench reads
  0.007 nC, and the logic bench and the reset test check both rules.
- **Test mode entered during a build-up held the rectifier off.** The model testbench first
  switched to test mode at an arbitrary clock. With a forced period of 224 (9% below the true 246 at
  133 Hz) entered 58 clocks into a build-up, the timer had already passed the new quarter code of 56,
  so BUILDUP never ended. RECT_EN stayed low for 11.9 ms until the lost-period limit, and the model's
  piezo reached 4.46 V on a 3.3 V cell. The build-up now ends once the timer reaches the code or has
  passed it. The logic bench enters a forced period of 224 58 clocks into a build-up and checks that
  RECT_EN rises within 0.1 ms and the pins stay below VOUT + 1.0 V. Against the old sequencer it
  failed both checks (4.63 V), and now reads 3.67 V. The model sweeps enter test mode at the end of a
  build-up.
- **Test mode from reset harvests only near the true period.** In the model at 133 Hz, eta 0.8 and
  3.3 V, a forced period from reset gave no power for build-ups of 15% to 35% and of 70% to 75% of
  the half period (forced periods of 0.70 times the true one or less, or 1.40 times or more). The
  pump timeout is half the forced period, so the pumping flips fall out of step with the vibration
  and never pump the piezo up. Entered while harvesting, every forced period from 20% to 75%
  harvested the same 26.97 uW, but build-ups of 70% and 75% took the piezo to 4.28 V and 4.39 V
  against VOUT + 1.0 V. At 15% the pump timeout (28% of the half period) fires before conduction
  starts, about 37% of the half period after the flip, so the logic pumps and then discharges. No
  fix, because test mode is specified for a still piezo or a forced period within 10% of the true
  one.

## Logic flow

- **Hold repair ran out of buffers.** One clock uncertainty of 1 ns served setup and hold, and the
  hold fix at the fast corner inserted buffers until the flow stopped (RSZ-0060). The SDC now keeps
  1 ns for setup and 50 ps for hold.
- **Pins on the core ring.** Pins on the left and right edges are on met3 and met the ring, which
  left five spacing violations after routing. Pins are now placed on the top and bottom edges only.

## Benches

- **Floating piezo at the operating point.** The piezo and inductor are held only by GP and GN, so
  the operating point put VP at 14.9 V and the first clock edge stopped the transient with a
  timestep too small. The benches start the pins at 0 V with `.ic`.
- **Benches crawling after every flip.** With the switches open, the inductor and the pad
  capacitance (1 pF in series across it) ring at about 10 MHz with a Q near 3000, so ngspice took
  7 ns steps for hundreds of microseconds after every flip and discharge. A one-millisecond slice of
  the build-up bench took 18,000 timepoints, and the whole bench did not finish in 30 minutes. A real
  inductor's self-resonance is damped, so the benches put 15 kohm in series with 5 pF across the
  inductor. At 70.8 kHz this snubber loads the flip ring by less than 0.1 ohm of series resistance,
  and the same slice now takes 1,053 timepoints.
- **Bias row could not run in the sign-off.** The bias deck fed only VOUT, so it never used the
  corner's `{vdd}` and the sign-off refused the row, although `signoff sim` had printed its figures.
  The deck now loads IB_POL with the polarity comparator, its real next stage, on VDD.
- **Build-up bench ran 15 to 22 minutes a run.** It started from rest with the sequencer in test
  mode and simulated 30 ms at a 1 us step to reach one flip after conduction. It now starts in
  conduction from the cell, with the piezo at the cell voltage and its current at the peak, and
  runs one flip and one quarter period (3.9 ms). FLIP_REQ and RECT_EN come from a small
  co-simulated timer with the sequencer's timing after a COND fall. A run takes about 40 s at tt.
- **Flip placed by the clock, not by COND.** A first cut of the new build-up bench put FLIP_REQ
  three clocks after the current zero. COND falls 180 to 225 us before that zero, because the
  comparator lets go when the current has fallen to a few microamps, so the flip came 250 to 300 us
  after conduction instead of the logic's 60 to 90 us, and at 3.0 V it inverted nothing (-48%). The
  timer now starts from the COND fall itself, as the sequencer does.
- **Clock edges set the pace of the harvest bench.** Nine tenths of its timepoints were sub-ns steps
  around the clock edges, about 60 an edge, where `chgtol=1e-16` resolved the clock buffer. The 1 us
  step limit cost little: a 6 ms slice took 240 s at 1 us and 204 s at 10 us. The clock reaches only
  the co-simulated RTL, so the harvest and build-up benches make it a digital event (d_osc), and a 3
  ms slice then took 22 s. The harvest deck now runs six periods and averages the last two. At tt
  every period from the fifth on gave 26.9 to 27.0 uW in the eight-period run, and every flip from
  28 ms on followed a COND fall. The bench prints any flip in its window that did not as
  `own_flips_in_window`, which a row holds at zero.
- **Missed flips at a 10 us step.** With the step limited to 10 us the harvest deck took 4.2
  CPU-minutes at tt for the co-simulated macro and gave 27.14 uW gross, against 27.12 uW at 1 us. At
  ss_cold and ff_hot, though, it missed one flip each (both from VN high, the piezo left unchanged),
  and ss_cold fell to 5.6 uW with pumping flips in the window. The same ff_hot deck at 1 us flipped
  every time (25.90 against 24.20 uW gross). This fits the race in the flip latch's set (design
  review, R12), which the step history before the FLIP_REQ edge can tip either way. The deck keeps
  the 1 us limit until that set no longer races. At 1 us it takes 12.1 CPU-minutes at tt (8.3 for
  the co-simulated macro, 3.9 for the gate-level logic) and gives 27.03 uW net, against 27.0 uW
  from the old eight-period deck, and ss_cold flipped every time (27.72 uW gross). With the
  edge-set latch of flip_end and the extracted matrix, the seven-period deck at 10 us harvested
  24.50 uW net at ff_hot with no flip of its own in the window, but at ss_cold it took one (21.86 uW
  net), so the deck still runs at 1 us.
- **Harvest deck at a 2 us step.** The CI run's seven-period deck took 18 to 20 CPU-minutes a corner
  at 1 us, with the gate-level logic run after it, and the harvest bench was the longest job of CI.
  At 2 us the four corners gave the same net power to 0.01 uW at ss_cold, ss_hot and ff_hot, with
  every flip in the window after a COND fall, and the deck took about a fifth less. At tt the 1 us
  run had read 24.73 uW because its last flip in the window stopped 3.5 us in, at -0.29 V, and
  ended at 0.80 V from -3.31 V. The 2 us run completed that flip and reads 26.39 uW. A rerun of the
  1 us deck with more nodes saved followed another path from 28 ms on (the co-simulated clock and
  the analog steps can meet in a different order), so the cut flip was not caught in the act. The
  rerun showed something else at tt: at the fall of FLIP_REQ the done latch (the a21o fed back on
  itself) dropped within one step while its inputs held it, and ON_P and ON_N both rose for about
  45 ns. It is the event behind the mismatch row's double flips (see the pending list), here on a
  nominal part. The deck now runs at 2 us, and the gate-level logic deck runs beside it.
- **Planted faults at the end of the sign-off.** signoff runs the planted faults after every row, so
  their runs form the tail of CI. With the detector fault's four model runs and the SP gate fault's
  eight flip runs at once, the tail took 7.5 minutes of a 36-minute run. The SP gate fault, a slip in
  the layout script that LVS also reports, now belongs to the drawn cell's configuration and is
  caught by LVS there in under a minute, which leaves the flip row of the whole macro without a
  planted fault of its own.
- **Priorities starved the drawn cell's runs.** The fresh-clone runs on 97577c6 and 7a743c7 ran the
  drawn cell's configuration at nice 10, and the second also ran the harvest deck at nice -5. It took
  39 minutes against 36, and seven of the eight flip runs of the drawn cell's configuration waited
  past signoff's 30-minute time-out and gave no value. Both configurations and the harvest deck run
  at the same priority again.
- **Gate-level logic deck dominated by netlist expansion, as first measured.** Run by hand, the
  deck for the synthesised sequencer spent about five minutes in ngspice's subcircuit and parameter
  expansion before its first step (297 s of 302 s for a 10 us run), because every kit transistor is
  a subcircuit that carries its own 48 model bins, and the time grew faster than the cell count (8 s
  for 80 cells, 40 s for 160, 297 s for all 333). Those runs lacked signoff's start-up file, whose
  `ngbehavior=hsa` lets ngspice keep only the bin that fits each transistor's W and L. Under signoff
  the same deck expands in 26 CPU-seconds and spends the rest, 3.5 CPU-minutes at tt on an idle
  machine, in its 1.28 ms transient. It still holds about 2.2 GB. The harvest and model benches
  start it beside their other decks. The first CI trial of that ran nine of them at once and the
  kernel killed ngspice runs for memory on the 24 GB machine, so a bench now takes one of three
  machine-wide logic slots (lock files in the temporary folder) before it starts its logic deck.
- **Pins below -0.3 V at the end of a discharge.** The discharge bench takes VP, VN, LA and LB to
  -0.45 to -0.53 V at tt when the switches open, with only 0.15 mA left in the inductor, and the
  lowest pin to -0.41 V at ss_hot and ff_hot and -0.63 V at ss_cold. Both pins
  are then near 0 V, GP and GN are off, and only the pads hold the common mode, so the charge that
  the switch gates release on turn-off pulls all four pins into the junctions. The design review
  traced it to the current left in the inductor (R20), and the discharge now leaves SP and SN
  open (see the rectifier).
- **Quiescent bench read 22.4 uA.** With the eight-clock discharge and the extracted matrix, the
  quiescent bench gave 22.4 uA at tt, 18.8 uA of it from VDD, against 0.33 uA before. Its window
  also began inside the discharge that reset now starts, and the deck was the one bench holding
  flip_end without `chgtol=1e-16`. At the operating point the polarity comparator's output and the
  monitor's latch sat at mid-rail with VP equal to VN, and with the default charge tolerance they
  stayed there, so their kit buffers conducted through. The deck now sets the same tolerance and
  averages one sampling period from 0.45 ms, after the discharge, and reads 0.48 uA at tt. Why the
  default tolerance held the latches at balance was not analysed further.
- **Mode-change runs lost at the last step.** The first `make review-runs` with the faster harvest
  deck simulated 13 CPU-minutes and then stopped at `wrdata` with "no such vector VOUT", because the
  deck saves only the vectors it names and VOUT was not among them. The deck now saves VOUT too.
- **Flip bench too slow for a mismatch row.** Two instances at a 2 ns maximum step took about 80
  CPU-seconds a run, and the mismatch rows need 240 runs. The bench now runs its three flips one
  after the other on one instance (`alterparam` and `reset` keep the sample's mismatch), at a 5 ns
  maximum step with breakpoints only through the FLIP_REQ edges. That is 45 to 55 CPU-seconds a run
  on this machine, so the 240 runs take over three CPU-hours. Against 2 ns steps at ss_cold and
  3.6 V, the efficiency moves by 0.01 point, the current at the opening by 0.02 mA and the LA peak
  by 15 mV. Larger steps are cheaper but flip latches (see the flip path).
- **A detector that never trips voids the flip run.** A first version of the planted detector fault
  drew both detector input pairs 40 um against 60 um. At ff_hot the flip from 0.8 V then never
  reached the SP detector's trip point, so the switches stayed closed until FLIP_REQ fell and the
  piezo ended at +0.21 V, not inverted. The measures of the trip and of the second opening found
  nothing, and the model bench stopped on ngspice's errors instead of printing an efficiency. Such a
  run fails its rows as not measured and never shows the model's figure moving. The planted fault
  now offsets the SN detector alone, which leaves the flip from 0.8 V, sensed on SP, as built. The
  flip bench itself is unchanged. With that fault at tt and 3.3 V the flip from VP also read lower
  (77.3% against 81.6%) with two switch closures, which has not been analysed.
- **Flip bench CPU time read a third of the truth.** The decks ended with ngspice's `rusage time`,
  which gives the elapsed time of the last analysis since a reset. The flip bench runs three, so
  `doc/bench_times.md` showed about a third of its CPU time (34 s of 116 s at tt, measured with
  `time`), and on a loaded machine the figure grew with the load. A first test of the new script
  compared it with that elapsed time and failed with twelve busy loops running; the test now
  compares it with the CPU time that Python counts for the ngspice process. Every deck now ends with `scripts/deck_cpu_time.sh`, which prints the CPU time of the
  ngspice process from `/proc`, and the table reads only that.
- **Flip runs were half of CI's work.** Counted that way, the flip bench's 38 runs, the drawn cell's
  eight and the model bench's four took about half of the CPU time of a CI run. Three quarters of
  each flip run's time points fell between the second switch opening (by 10.3 us in every flip run
  of the CI on 856f722) and the fall of FLIP_REQ at 31 us, at the 5 ns step that the latch and the
  detector need. A Verilog-A element, `benches/step_bound.va`, now bounds the step to 5 ns until
  13 us and again from 30.5 us, and the deck's own maximum step between is 50 ns. The deck also
  runs on KLU (14% less time for its 2900 equations). A run at tt now takes about half the CPU
  time. Over the bench's 38 runs (all corners, and 30 samples at tt and 3.0 V, with the boundary
  then at 12 us) every figure stayed within 0.05 points and 4 mV of the CI run on 856f722 but
  one: sample 12's flip from 0.8 V read 84.07% against 71.15%. That earlier figure was an artefact
  of the 5 ns step on ngspice's default solver, where the detector tripped 9.9 mV before the
  current reversed and the pins fell to -0.66 V. At 1 ns steps both solvers read 84.06%, with the
  trip 1.6 mV after the reversal, as KLU does at 5 ns. Sample 15's double flip at the fall of
  FLIP_REQ stays.
- **Device bypass helps the gate-level logic only.** ngspice's `bypass` option skips devices whose
  voltages have not moved. On the gate-level logic deck at tt it cut the CPU time by a quarter
  (161 s against 215 s) with the average supply current unchanged to 0.1%, so that deck uses it.
  On the harvest deck and the quiescent deck, which hold the analog blocks, it made the runs slower
  (both stopped past the plain runs' 596 s and 718 s), so they do not.
- **More sign-off runs at once than cores.** A CI trial on 856f722 let the macro's configuration run
  12 simulations at once, so that the 30 flip samples would not wait for the long harvest runs. The
  machine then held about 16 ngspice processes, each harvest deck got half a core and took twice as
  long, and the trial was stopped at 27 minutes with 12 of the 30 samples not yet started. The drawn
  cell's configuration now runs two at a time instead, and the macro's as many as the machine has
  cores.
- **Harvest deck at a 5 us step, not adopted.** At tt a 5 us step took 24% fewer time points but
  only 12% less CPU time (526 s against 596 s), with the gross power 0.001 uW higher and no flip of
  its own in the window. The time goes into the flips, not the quiet stretches, and the other
  corners were not run, so the deck stays at 2 us.
- **Gear integration moved the double flip to another sample.** In sample 15 of the flip mismatch
  row the done latch falls from 1.8 to 0.16 V in a 0.27 ns step while HOLD, CLEAR and FLIP_REQ hold
  it (the bench's FLIP_REQ source is falling, but FLIP_REQ at flip_end has not yet moved), and the
  switches close again. At 1 ns steps it does the same. With
  Gear integration, and with reltol=1e-4, the sample flips once, and the flip's efficiency agrees
  between the two to 0.001 point. Over all 38 flip runs, though, Gear integration gave sample 8's flip
  from 0.8 V a second closure at the detector's trip: the done latch set, fell and set again within
  0.5 ns. The latch fed back on itself through one a21o, set by the detector's short CLEAR pulse,
  is where the solver's path decides, in both events. The deck stays on the trapezoidal rule and
  the row stays on the pending list with its three attempts.
- **Planted faults two runs at a time.** signoff gives each planted fault a third of the
  configuration's runs at once, two of eight. The detector fault's model run at tt, whose gate-level
  logic deck takes 3 to 4.5 minutes, then ran beside the other three corners one after another, and
  the faults' tail took 3.2 minutes in the fresh-clone run on 15f0946 and 6.4 minutes in the one on
  f159fd9, where the whole run took 1944 s against 1475 s on the same benches (the harvest decks
  took a fifth more CPU time, so the machine itself was slower). The macro's configuration now runs
  nine at once, which gives each fault three.
- **Harvest bench started in its steady swing.** The harvest bench from rest took 25 to 27 CPU-minutes
  a corner in the fresh-clone run on 24d4de0, 20 ms of it before the swing was steady. It now starts
  from rest only at tt, with the piezo's current at its negative peak when the reset's discharge ends
  (the open swing's first rising zero then comes half a period sooner), and averages over one period
  from 25 ms, past the third flip. At the other corners it starts in the steady swing: the piezo
  conducting from VP at 3.315 V, 0.3 ms before its current reverses, and the sequencer's registers set
  by the co-simulation shell benches/cosim/harvest_cosim_warm.v as a run from rest leaves them. It
  averages over the period after the first flip. `signoff sim` of the harvest bench on 6dc0729, with
  these changes not yet committed, on a machine running eight other simulations, gave:
  - tt, from rest: 26.7095 uW in 1205 CPU-seconds, against 26.7213 uW over two periods from 37.6 ms
    in 1594 CPU-seconds in the CI run on 24d4de0;
  - ss_cold, from the steady swing: 27.5031 uW in 724 CPU-seconds, against 27.4732 uW in 1637
    CPU-seconds; the first flip went from 3.3104 V to -2.7377 V, and the run from rest at ss_cold went
    from 3.3110 V to -2.7376 V;
  - ss_hot and ff_hot, from the steady swing, on 868614d: 25.150 and 24.725 uW in 579 and 602
    CPU-seconds, against 25.117 and 24.674 uW in 1510 and 1468 CPU-seconds.

  The fresh-clone CI run on d67c8ca, alone on the machine, gave the same four figures to the last
  printed digit (26.7095, 27.5031, 25.1502 and 24.7253 uW) in 508, 336, 300 and 286 CPU-seconds,
  24 CPU-minutes for the bench against 67 in the run on 8a42e2a.

  Two first versions of the start failed:
  - The monitor's FULL latch came out of the free operating point high. The sequencer, in CONDUCT,
    read FULL two clock periods in and discharged the piezo (-0.85 uW). The bench now sets the latch
    low with `.ic`, as a cell at 3.3 V leaves it.
  - COND's synchroniser was set high. The first clock edge comes at the start, where the operating
    point has COND low for about 30 ns. The synchroniser read that as COND falling, and the sequencer
    flipped 0.24 ms before the current reversed. The next half period was 3.88 ms long instead of
    3.75 ms, and the window read 27.32 uW. The synchroniser now starts low, so it reads COND rising,
    which changes nothing in CONDUCT.
- **The detector's trip point read after the opening.** The flip bench read the voltage across the
  sensed switch where the done latch's edge crossed half VDD. In the record of `make flip-mismatch`
  on 6dc0729 (30 samples at ss_cold, ss_hot and ff_hot, 3.0 and 3.6 V), that edge came after ON had
  already fallen in 5 to 17 of the 60 flips from the cell voltage at each point. Where the opened
  switch's voltage had moved by then, it read up to 23.4 mV (ff_hot), while the current at the
  opening was no different (1.2 to 2.3 mA in samples 2, 3 and 7 at ff_hot and 3.0 V). So the
  printed spread of the trip point was 5.0 to 7.1 mV at one sigma at ff_hot, and SN's 1.91 mV at
  ss_cold. Sample 2's flip with VP high at ff_hot and 3.0 V, rerun with the nodes saved, shows the
  cause. At 5 ns steps the solver went in one step (7.7399 to 7.7449 us) from the detector rising to
  the done latch set, the one-shot cleared and ON at 0 V. CLEAR never rose in any time point, and the
  voltage read inside that step was interpolated towards the opened switch's. The bench now reads
  the voltage at the last time point before ON starts to fall (90% of VDD): in sample 2, 4.37 mV with
  VP high and 4.68 mV with VN high. The current at the opening is what the trip point sets. Over the
  record it spread by 0.36 to 0.80 mA at one sigma, which by each point's median ratio of trip voltage
  to current is 1.05 to 1.52 mV of trip at one sigma (scripts outside the project, not committed).
- **Two latches set in one 5 ns step at ff_hot.** `make flip-curves` on commit d293cef runs every
  setting of the flip bench at 3.0, 3.3 and 3.6 V. At ff_hot with a 3.0 V cell, both detectors
  shifted by +5 mV and the schematic matrix, the flip from VP opened at 4.49 us with 26.5 mA still
  flowing. LA fell to -0.68 V and LB rose to VOUT + 0.70 V. A rerun with the inner nodes saved showed
  flip_end's crossed and backstop latches rising together within one 4.2 ns step while POL and
  pol_same still held them low, one step before POL fell at the first zero crossing. The backstop
  then selected SN's detector, which reads a flip from VP as reversed current and tripped at once.
  - The same deck with 2 ns and 1 ns steps set crossed only after POL fell, kept the backstop low,
    and opened the flip at its current zero at 7.86 us. The failure therefore belongs to the
    deck's 5 ns step, the kind of event that R19 met on the done latch.
  - The point failed on commit 0d29fd4 too, whose flip end is unchanged from 8b6227a. It passed on
    the commits that added only the drawn wiring or only the discharge switch, and on the extracted
    matrix. A change that small moves the step sequence, so passing runs prove little here.
  - CI's shifted runs use each corner's own cell voltage (3.6 V at ff_hot), and all of them passed.
    Finer steps over the first zero crossing, or latches that a single step cannot set, are still
    to come (pending list).
