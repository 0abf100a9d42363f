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
  can take away, so the residue keeps one sign. It goes upward, into the PMOS drain-to-well
  junction, rather than into the substrate.
- **Ring on the low pin after opening.** Opening the switch on the high pin first left the pad on
  the low side ringing through the inductor, down to -0.52 V. The switch on the low pin opens first.
- **Second switch opened with current flowing.** The switch on the high pin followed 150 ns after
  the first, but the residue decays through the well junction at only about 6 mA/us, so it opened
  with 1.3 to 3 mA and kicked its own pin. It now opens about 1.9 us later, from the blanking RC.
  The flip bench reads under 0.1 uA at that opening at every corner.
- **Low pin above VOUT + 1.0 V (open).** Once the first switch opens, its pin rings about the other
  pin toward twice the piezo voltage, so it always reaches the well junction. With 1.9 to 2.8 mA of
  residue, LA and LB peak at VOUT + 1.0 to 1.4 V at every corner. Below -0.3 V, 0.13 mA of forward
  current is already too much. Above, the junction holds VOUT + 1.0 V only up to about 1.4 mA at
  tt and less at -40 C. That window is narrower than the detector's spread, so no trip point holds
  it. A clamp path sized for about 4 mA at VOUT + 0.9 V at -40 C is still missing.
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
- **A missed flip read as a good one.** The flip bench took |V after| / |V before|, so a flip that
  never happened read 98%. The planted fault with the SP gates swapped showed it. The bench now
  signs the ratio, and a piezo that was not inverted reads negative.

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
- **Flip bench too slow for a mismatch row.** Two instances at a 2 ns maximum step took about 80
  CPU-seconds a run, and the mismatch rows need 240 runs. The bench now runs its three flips one
  after the other on one instance (`alterparam` and `reset` keep the sample's mismatch), at a 5 ns
  maximum step with breakpoints only through the FLIP_REQ edges. That is 45 to 55 CPU-seconds a run
  on this machine, so the 240 runs take over three CPU-hours. Against 2 ns steps at ss_cold and
  3.6 V, the efficiency moves by 0.01 point, the current at the opening by 0.02 mA and the LA peak
  by 15 mV. Larger steps are cheaper but flip latches (see the flip path).
