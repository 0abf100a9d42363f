# Design notes

Each entry is a failure met during design, with its cause and the fix that went in.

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
