Design review
=============

The plan was reviewed before circuit design against the specification alone, and a second set of
cases was raised later from the plan and the specification. Each fault that held is listed below
with the case that shows it, the fix, and the test or run that would fail if it came back.
Severity is *blocking* (a row of the specification cannot be met), *margin* (a row is met with less
margin or a device is stressed), *minor* or *budget* (verification time).

Where a run is named, the logic bench is ``tests/logic/tb_sequence.sv`` on the real-number model
(bench ``logic``, rows ``logic_bench`` and the two quarter-code rows), and the transistor benches are
the decks in ``benches/`` under ``signoff/haivolt.toml``. The mode changes on transistors (0.8 V
start into 3.55 V, amplitude steps, FULL while harvesting, reset while harvesting) are the review
benches, run at tt by ``make review-runs``, which records them in ``doc/review_runs.txt``, failures
too.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - FLIP_REQ lasts 30.5 us and a flip 7.07 us. A latch set by the level of FLIP_REQ flips four or
       five times per request and nothing reaches the cell.
     - blocking
     - The rising edge of FLIP_REQ sets the flip latch and stores POL. The detector clears it, and
       the fall of FLIP_REQ clears it in every case.
     - Bench ``flip`` drives FLIP_REQ as one whole clock period through kit cells and prints
       ``flips``, the count of switch closures in that period.
   * - R2
     - A zero-current detector referenced to VSS never fires when both pins float at low
       amplitude, so the inductor shorts the piezo for good.
     - blocking
     - The detector senses across the switch (VP against LA, VN against LB), with an input stage
       valid for both inputs anywhere in 0 to 1 V, after about 1 us of blanking.
     - Bench ``flip`` prints ``low_efficiency_pct``, a flip from 0.8 V. The 0.8 V start-up is in the
       logic bench at four phases into 3.3 and 3.6 V.
   * - R3
     - A charged open piezo swings between Vcell - 2 Voc and Vcell with no zero crossing, so the
       period is never found and the macro is locked out after FULL.
     - blocking
     - DISCHARGE shorts the piezo through the inductor for four clocks at reset, on entering FULL,
       after a lost period and after eight flips without conduction (eight clocks since R16, and
       across the piezo's terminals since R20). A count that spans a discharge or saturates is never
       loaded.
     - Logic bench: "charged piezo at reset", "stopped and restarted vibration".
   * - R4
     - At ff_hot the cell is 3.6 V, on the rising FULL threshold, so the harvest bench never flips.
     - blocking
     - The harvest bench holds the cell at 3.3 V at every corner.
     - ``scripts/harvest.py`` fixes the cell at 3.3 V whatever the corner.
   * - R5
     - Holding the rectifier off while FULL leaves the piezo open for a whole half period, and a pin
       reaches eta Vcell + 2 Voc = 5.5 V.
     - margin
     - The rectifier is enabled at rest and disabled only from FLIP_REQ to the end of the quarter
       period. FULL stops flipping, discharges once and keeps the rectifier enabled.
     - Logic bench: "FULL during build-up" checks the highest pin against VOUT + 1.0 V and that
       harvesting resumes once FULL clears.
   * - R6
     - The first flip after reset starts from the open peak, so a build-up from it reaches at most
       64% of a 3.0 V cell.
     - blocking
     - Bench ``buildup`` forces the true period in test mode, lets the sequence pump the piezo up to
       conduction and measures the flip that follows the first conduction.
     - Bench ``buildup``, row ``buildup_ratio``.
   * - R7
     - No offset budget for the comparators.
     - margin
     - Budgets: monitor comparator 3 mV sigma, divider legs of at least 300 um2, detector 5 mV at
       3 sigma.
     - Bench ``hysteresis`` with 30 mismatch samples at every corner.
   * - R8
     - Current left in the inductor when the switches open kicks LA or LB below the pins' -0.3 V.
     - margin
     - The detector trips early by its own delay, and the flip bench reports the extremes of LA and
       LB. As built, the switch on the low pin opens first and the other 150 ns later, the reverse
       of the plan, because opening the high side first left the low pin ringing to -0.52 V. The
       residue then goes up into the PMOS drain-to-well junction, and LA peaks near VOUT + 0.9 V at
       3.6 V. This change waits for its own review.
     - Bench ``flip`` prints ``la_min_v``, ``la_max_v``, ``lb_min_v`` and ``lb_max_v``.
   * - R9
     - Net power without the logic's supply power overstates the harvest by up to 4 uW at ff_hot.
     - margin
     - The harvest bench simulates the synthesised logic as kit cells at the same corner and
       subtracts its supply power.
     - ``scripts/harvest.py`` prints ``control_power_uw`` and subtracts it.
   * - R10
     - A forced period much longer than the true one lets a pin reach eta Vcell + 2 Voc in test
       mode.
     - minor
     - None in the circuit. Test mode is for a still piezo or a forced period within 10% of the
       true one.
     - Documented restriction.
   * - R11
     - The period register loads intervals that hold the logic's own flips, which measure 3/4 of the
       period or the pump timer, and 0.8 V start-up fails.
     - blocking
     - Only open-swing intervals, or intervals bounded by two flips that both followed a COND fall,
       are loaded.
     - Logic bench: every period the register loads is checked against the vibration's, at every
       scenario.
   * - S1
     - A discharge ending at a current zero leaves the open piezo swinging from about 0 V to 2 Voc,
       with no POL edge, and the lost-period retry repeats the same phase.
     - blocking
     - The lost-period limit alternates between 511 and 450 clocks, which moves the phase of the
       retry. The first flip is timed to the middle of the low half of the open swing, so an offset
       swing is still flipped at its peak, and edges from the ring that ends a discharge are
       ignored.
     - Logic bench: "discharge ending at a current zero" at eight phases, 0.8 V and 257.5 clocks.
       No transistor run of this case exists yet.
   * - S2
     - A reset during a flip clears FLIP_REQ, and the switches open with over 30 mA in the inductor.
     - margin
     - DISCHARGE is set asynchronously by reset, so the switches stay closed while the current
       decays, and its four clocks count from reset release.
     - Logic bench: "reset during a flip" checks DISCHARGE at once and for four clocks, and the
       Icarus reset test checks the reset values. On transistors the review bench
       ``review_reset_while_harvesting`` resets at a fixed time, not yet at the peak flip current.
   * - R12
     - The flip latch was clocked by FLIP_REQ through four delay cells while the same edge released
       its reset. With the bench's kit buffers taken from their extraction (kind analog), tt gave
       no flip at all (flips = 0, -100%).
     - blocking
     - The latch is a flip-flop set by the rising edge of FLIP_REQ with no delay cells. Its reset is
       asserted only while FLIP_REQ is low and the latch is set, so it is released microseconds
       before the next edge. The detector sets a separate done latch, and the switches follow latch
       and not done and FLIP_REQ.
     - Bench ``flip`` in ``signoff/haivolt.toml`` (kind models) and ``signoff/flip_switch.toml``
       (kind analog, extracted matrix and buffers), every corner, rows ``flip_efficiency``,
       ``flip_flips`` and ``flip_efficiency_extracted``.
   * - R13
     - A detector 10 mV early at 3 sigma opened the low-side switch with about 4 mA still flowing,
       and no bench had detector mismatch or the second polarity.
     - margin
     - The input pair is 60 by 2 um a side, drawn as separate devices, with 40 by 4 um sources. The
       two inputs are equal, so the detector's own delay leaves the current reversed at the opening,
       always with one sign. The bench runs both polarities and the flip from 0.8 V.
     - Bench ``flip`` with 30 mismatch samples at tt and 3.0 V, rows ``flip_mismatch_*``. The
       trip point still spreads 5.2 to 6.2 mV at 3 sigma (pending ``mismatch_detector``).
   * - R14
     - LA reached VOUT + 1.008 V at ss_cold and 3.6 V on a nominal part, and the second switch
       opened 150 ns after the first with 1.3 to 3 mA left.
     - margin
     - The second switch now opens about 1.9 us after the first, from the blanking RC, with under
       0.1 uA left. The residue at the first opening (1.9 to 2.8 mA) goes into a clamp of 64
       vertical PNPs on each of LA and LB (emitter on the pin, base on VOUT), which passes 5.4 mA
       at VOUT + 0.9 V at ss and -40 C and is reverse-biased while the pin lies between -0.3 V and
       VOUT.
     - Rows ``flip_la_high``, ``flip_lb_high``, ``flip_la_low`` and ``flip_lb_low`` at every corner
       and both cell voltages, and their mismatch rows at tt.
   * - R15
     - Blanking was a ramp from the bias current, about 0.9 us at ff_hot, and the flip bench fed
       flip_end from an ideal 25 nA.
     - margin
     - Blanking is an RC of 1 Mohm of res_high_po and a 2 pF MIM capacitor, charged from the
       level-shifted flip signal. Every bench feeds flip_end from the bias cell.
     - Bench ``flip`` prints ``blanking_us`` (1.04 us at ff_hot to 1.70 us at ss_hot) and the flip
       from 0.8 V at every corner, row ``flip_low_flip``.
   * - R16
     - Four clocks of DISCHARGE left about 2 mA in a 10 ohm loop, and both switches opened on it.
     - margin
     - DISCHARGE lasts eight clock periods, which leave 0.15 to 0.17 mA at tt.
     - Logic bench checks every discharge for exactly eight clocks. Bench ``discharge`` empties a
       piezo charged to 3.6 V, rows ``discharge_pin_low`` and ``discharge_pin_high``. The pins
       still dipped to about -0.5 V when the switches opened, and R20 took the discharge off the
       inductor.
   * - R17
     - A discharge during conduction drove the active diode in reverse, because RECT_EN stayed high.
     - margin
     - RECT_EN is low whenever DISCHARGE is high, including the discharge that reset starts.
     - Logic bench and reset test. Bench ``discharge``, copy conducting when DISCHARGE rises, row
       ``discharge_reverse_charge`` (at most 0.1 nC).
   * - R18
     - CI took 68 minutes on 8 cores, with 35 to 40 minutes a harvest corner and 15 to 22 minutes a
       build-up run.
     - budget
     - The build-up bench starts in conduction from the cell, with FLIP_REQ and RECT_EN from a small
       co-simulated timer that follows the logic after COND falls. The harvest bench runs the clock
       as a digital event, seven periods from rest, averaged over the last two, at a 2 us step, with
       its gate-level logic deck beside it. The flip bench takes 5 ns steps only where the latch and
       the detector act and runs on KLU; the drawn cell's configuration runs two simulations at a
       time and the macro's nine. Every bench prints its CPU time, and ``doc/bench_times.md`` holds the table from a
       sign-off run. The fresh-clone run on 8a42e2a took 26 minutes (1567 s).
     - ``.ci/run`` wall time, and ``doc/bench_times.md``.
   * - R19
     - The done latch (one a21o fed back on itself) fell from 1.8 to 0.16 V in one time step while
       its inputs held it, in mismatch sample 15 at tt and 3.0 V, and both switches closed again at
       the fall of FLIP_REQ. In another run the stored POL, a kit flip-flop clocked by FLIP_REQ,
       followed POL's change in mid-flip and handed the flip to the wrong detector at 27 mA.
     - blocking
     - The closure is a one-shot latch that only a rising edge of FLIP_REQ can set: a ready latch,
       rearmed while FLIP_REQ and the one-shot are both low, gates FLIP_REQ into the set input and
       is cleared once the one-shot has set. A done latch, set by the detectors and held until
       FLIP_REQ is low and the one-shot has fully cleared, ends it. The stored POL is a latch that
       holds while FLIP_REQ or the one-shot is high, so its input cannot change in the flip. Every
       latch is a pair of NOR gates with a 110 fF MIM capacitor on both nodes, because a first
       version on kit flip-flops lost its state to the solver at the detector's trip, and a stored
       polarity made of a fed-back mux followed POL in 11 of 60 mismatch samples at ss_cold.
     - Bench ``flip``, 30 mismatch samples at tt and 3.0 V in CI (row ``flip_mismatch_flips``), and
       at the other corners and 3.6 V by ``make flip-mismatch`` (``doc/flip_mismatch.txt``). The
       harvest bench prints ``both_on_ns``, the longest both-on time of ON_P and ON_N outside a
       flip, since R20 outside a discharge too (row ``harvest_both_on``, zero at every corner).
   * - R20
     - At the end of the eight-clock discharge through the inductor both switches opened with 0.09
       to 0.25 mA in it, and the lowest pin followed that current. After the freewheel switch of R25
       the discharge bench still read -0.353 V at ff_hot and -0.297 V at ss_hot (CI on d67c8ca;
       -0.353 V again by ``signoff sim`` on 8b6227a). The mode-change runs that pass through a
       discharge read -0.47 and -0.51 V.
     - blocking
     - DISCHARGE empties the piezo across its own terminals, with SP and SN open: MDS in the
       rectifier, a 40 um nfet_g5v0d10v5 between two halves of about 1 kohm of res_high_po from VP
       to VN (2.0 kohm in all at tt, 1.8 to 2.3 kohm over the corners, so eight clocks are 4.5 to
       6 time constants), driven through its own level shifter. No current is left in the inductor
       and none crosses VSS, so GP or GN keeps the low pin at VSS. flip_end passes DISCHARGE on as
       DISCHARGE_GO only while its one-shot is idle (R26).
     - Bench ``discharge`` at every corner, from rest, from conduction, from a build-up eight
       clocks after a flip, and with DISCHARGE raised 3 us into a flip: rows
       ``discharge_pin_low``, ``discharge_pin_high``, ``discharge_reverse_charge``,
       ``discharge_residue`` (piezo left at most 0.1 V) and ``discharge_buildup_building``.
       In the CI run on d293cef the lowest pin was -0.11 to -0.13 V and the highest VOUT + 0.05
       to 0.31 V at every corner, and the piezo was left at 83 mV at most (ss_hot). The inductor
       carried under 0.003 uA at the end of every discharge (``signoff sim`` on 4996d6c, design
       notes). The review runs ``full_while_harvesting`` and ``reset_while_harvesting``
       (``doc/review_runs.txt``, tt, commit 7444381) held the pins within -0.17 V and VOUT +
       0.60 V and within -0.14 V and VOUT + 0.29 V, and both resumed harvesting.
   * - R21
     - The monitor's FULL latch had no reset, and at 3.55 V both of its states hold themselves (the
       1/3 tap reads 1.183 V, below VREF, the 12/35 tap 1.217 V, above it). Its FULLH shifter had no
       power-up capacitors. The review run ``start_low`` (0.8 V into a 3.55 V cell) made no flip in
       nine periods (tt, commit 8b6227a, -1.16 uW).
     - blocking
     - RST_N reaches the monitor through a kit buffer. While it is low, one PMOS holds FULLB high and
       one NMOS opens the common foot of both pull-down stacks on FULLB, so the reset never fights
       the latch. The FULLH shifter has 35 fF MIM capacitors that power it up low, as the other
       shifters do.
     - Bench ``hysteresis`` at every corner, which now resets the monitor with FULL set and VOUT at
       3.55 V and reads FULL low after the next sample (rows ``monitor_reset_set_before`` and
       ``monitor_reset_not_full``), beside the two threshold rows. Review run ``start_low`` (tt, commit 7444381): 13 flips and 18.35 uW over periods 5 to 9, with the pins within -0.17 V and
       VOUT + 0.38 V.
   * - R22
     - A flip that the detector misses (a flip from 0.2 V, whose peak drop across the switch is
       about the detector's 3-sigma spread) was opened by the fall of FLIP_REQ in mid-ring.
     - margin
     - The detectors end a flip. From the second zero crossing of the piezo voltage both
       detectors are selected, so a flip missed at the first current zero ends at the second
       (the other detector, whose pin is then low) or at the third. A ring that both detectors let
       pass three zeros is inside their offsets, about 2 mA, and opens at the fall of FLIP_REQ; a
       design review of the changed flip end showed that without this end a flip from 0.2 V held
       the piezo shorted until the sequencer's next discharge, 15 to 30 ms later. A freewheel
       switch across LA and LB takes what is left at any opening.
     - Bench ``flip``, flip from 0.2 V at every corner and both cell voltages with its pin extremes
       (rows ``flip_tiny_*``). A run with SP's detector 25 mV late ended the 0.8 V flip at the
       second current zero, 15.0 us after the request (design notes).
   * - R23
     - The extraction is capacitance only, so no bench saw the drawn wiring of the flip wires, which
       the design notes count at 0.22 to 0.29 ohm each, about 1.0 ohm in the loop. The extracted
       flip figures read 0.2 to 0.3 points above the schematic. The clamps' collector current
       returned through the NMOS ring's 0.23 um metal1 and a 0.3 um riser, about 100 ohm for the SN
       clamp, so a 4 mA clamp pulse could lift the ring by up to 0.4 V.
     - margin
     - The four hand-counted resistances stand once in ``spice/flip_wiring.spice``, and the macro
       top, the flip bench and the model bench's switch sweep put them in series at the cell's
       pins, beside the pad routes. The layout has a 3.46 um metal1 plate between the clamps and
       the NMOS ring and a 2.65 um metal2 riser with the VSS pin on it, about 7 ohm for the SN
       clamp counted the same way, in the same 458 x 153 um.
     - Bench ``flip`` in ``signoff/flip_switch.toml`` at tt read 80.74% and 82.99% (3.0 and 3.6 V)
       without the wiring (commit 8b6227a) and 79.46% and 81.68% with it (commit 2ae86c1). The CI
       run on d293cef read 76.8% to 82.4% over the corners, 1.2 to 1.3 points below the run on
       d67c8ca, and ``signoff sim`` of the schematic matrix on d293cef 0.2 to 0.3 points below
       that. DRC (KLayout and Magic) and LVS of the drawn cell pass in the same CI run. No run sees
       the collector return, because the extraction has no resistance.
   * - R24
     - The fresh-clone CI on 8f3dee8 took 163 CPU-minutes, and the same CI pinned to two cores
       ended SIGNOFF FAIL after 103.5 minutes, with the quiescent deck and the model bench past
       signoff's wall-time limits, because nine simulations shared the two cores.
     - budget
     - The harvest bench starts from rest only at tt, and at the other corners in the steady swing
       with the sequencer's registers preset (R19's window rule still holds there). The number of
       simulations at once follows ``nproc``. ``.ci/run`` prints its wall and CPU time.
     - ``.ci/run`` on a fresh clone with an empty HOME: 113 CPU-minutes on d67c8ca and 135 on
       d293cef (21 minutes) on 8 cores, and pinned to two cores (``taskset -c 0,1 bash .ci/run``) on 8b6227a, 69.6
       minutes and 133 CPU-minutes with both configurations SIGNOFF OPEN and no time-out, while
       other runs used the remaining six cores. ``doc/bench_times.md`` holds the CPU time of every
       bench from the run on d293cef.
   * - R25
     - The flip from 0.8 V read LA at -0.34 to -0.41 V at ff_hot, ss_cold and ss_hot, because the
       trip point suits the steeper current of a flip from the cell voltage and about 1.5 mA was
       still flowing forward at the opening.
     - margin
     - A freewheel NMOS across LA and LB closes as the switches open and stays on until the next
       flip, so the residue of either sign circulates through it and decays. Both
       switches now open together at the trip. The detector bias chain runs from larger mirrors
       (16 and 128 um2 on the 25 nA input), which cut the trip point's spread to 1.2 to 1.3 mV
       at 1 sigma.
     - Bench ``flip`` with the detectors' inputs shifted by +5 and -5 mV (a series source in the
       bench at flip_end's VP and VN pins), the 0.8 V flip and both flips from the cell voltage,
       every corner (rows ``flip_shifted_*`` at each corner's cell voltage, ``flip_low_*`` at 3.0
       and 3.6 V). The 30 mismatch samples at tt and 3.0 V hold the trip point's spread to 1.67 mV
       at 1 sigma (rows ``flip_mismatch_trip_p_spread`` and ``flip_mismatch_trip_n_spread``), and
       ``make flip-mismatch-trip`` reads it at ss_cold and ff_hot for a 3.6 V cell
       (``doc/flip_mismatch_trip.txt``, 1.07 to 1.53 mV); the other four points are pending.
   * - R26
     - A reset or the fall of FLIP_REQ in mid-flip would open both switches at up to 34 mA once the
       discharge no longer closes them.
     - margin
     - The one-shot is ended only by the done latch or by the backstop, and neither FLIP_REQ's fall
       nor DISCHARGE ends it, so a reset in mid-flip lets the flip run to its current zero. flip_end
       passes DISCHARGE to the rectifier's discharge switch as DISCHARGE_GO, DISCHARGE and not the
       one-shot, so the discharge starts once the flip has ended. The fall of FLIP_REQ releases the
       done latch, and ends the one-shot only once the backstop has seen both detectors pass the
       second and third current zeros.
     - Bench ``discharge`` at every corner, with FLIP_REQ cut and DISCHARGE raised 3 us into a flip
       (rows ``discharge_midflip_wait``, the discharge switch closing after ON_P falls, and
       ``discharge_midflip_flip``, that flip's efficiency). Review run ``reset_in_flip``
       (``doc/review_runs.txt``, tt, commit 7444381): the reset came 3.0 us into a flip, harvesting resumed, and the pins
       stayed within -0.15 V and VOUT + 0.29 V (-0.10 V and VOUT + 0.09 V around the reset).
   * - R27
     - Without pin capacitance a flip from 0.8 V takes the low pin below -0.3 V, and no document
       named the benches' 2 pF.
     - minor
     - The datasheet and README name it as the pin ranges' condition.
     - None in the project.
   * - F1
     - Review of the changed flip end, by reading and hand calculation: a flip from 0.2 V reverses
       to about 4.1 mV across the switch, under the detector's nominal 4.6 mV trip, and each later
       half ring is smaller, so no zero ends it and the piezo stays shorted through the inductor
       until the sequencer's next discharge.
     - margin
     - A ring that both detectors let pass the second and third current zeros opens at the fall of
       FLIP_REQ, into the freewheel switch.
     - Bench ``flip``, flip from 0.2 V at every corner (row ``flip_tiny_flips`` and the pin rows).
   * - F2
     - Same review: the freewheel switch and the flip switches change over with no defined order,
       and a gap of 5 ns at 3 mA would take a pin below -0.3 V; a discharge shortly after a trip
       opened the freewheel before the switches closed.
     - margin
     - The freewheel turns on through a kit inverter and one level-shifter stage, and off at a
       flip's start through an NMOS on the flip signal itself. A discharge no longer touches the
       freewheel switch or the flip switches (R20). The order of the two edges has
       not been measured, only the pins that follow from it.
     - Bench ``flip`` with the detectors shifted by +5 and -5 mV at every corner, and the discharge
       bench. The order is not skewed on purpose in any run.
   * - F3
     - Same review: with VDD absent the VOUT-domain level shifters hold the state they powered up
       in, which may close the switches and run the detectors from the cell.
     - minor
     - None yet. The shifters carry power-up capacitors that set them off, and cold start is later
       work.
     - No run.
