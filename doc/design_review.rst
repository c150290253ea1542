Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases by hand and by arithmetic and ran no circuit
simulation. A second reading of the plan and the specification added cases S1 to S4, also without
simulation. The plan was fixed where a case held, and no requirement was eased. Cases T1 to T4
and U1 to U4 came from reading the first closed loop's netlists and the loop bench's own waveforms at
tt and ff, and from a second reading of the repairs, also without new simulation. Cases V1 to V6 came
from reading the loop with its logic and model, its netlists, the model bench's log and the transistor
run's waveform at tt, and W1 and W2 from cases run against the logic and model at tt in a scratch copy
with a testbench that the project does not hold. Cases X1 to X5 came from a reading of the changed plan
by arithmetic on the built filter and the measured tuning curves. Case Y1 came from reading the
datasheet against ``signoff/pending``, and Y2 from runs of the oscillator on the top level's loads
read through the loop model.

Status gives what has been run for each case in this project. A case marked "waits" has no covering
run yet, and the part it waits for is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 20 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R1
     - The first-cut filter (C1 80 pF, R1 37 kΩ, C2 6 pF, R3 20 kΩ, C3 6 pF at 20 µA, 50 MHz/V,
       N 27.3) gives 43.5° of margin, 3.0 dB of peaking and 306 kHz of closed-loop bandwidth. C3
       equal to C2 pulls the second pole down, and the target was a crossover, not the closed-loop
       bandwidth.
     - blocker
     - Design to 200 kHz closed-loop bandwidth with the loaded ladder: C1 170 pF, R1 25 kΩ,
       C2 2.5 pF, R3 18 kΩ, C3 0.7 pF plus the varactors. Holds from 0.65 to 1.5 times the loop gain.
     - Rows bandwidth, phase_margin and peaking at every corner and at both ends of the loop-gain
       budget. A known-answer test of the loop-metric code for the old values.
     - model rows run at tt, ss and ff on the built filter (R1 35 kΩ, C1 124 pF, C2 1.3 pF, C3 0.35 pF
       plus the varactors): met at tt, bandwidth missed at ss and peaking at ss and ff, at the search's
       landings, where the oscillator's gain spans 3.9 to 1; the known-answer test passes
   * - R2
     - A beta-multiplier pump current makes Icp·R1 scale as 1/(µR), 1.24 at ss and 0.76 at ff,
       which uses up the whole window of the rows before Kvco spreads.
     - blocker
     - Pump reference as a fraction of vdd across a res_high_po matched to R1, so Icp·R1 is a
       resistor ratio. Pump current in 4-bit steps.
     - Model rows at ss and ff, first and last channel, both landing extremes.
     - model rows run at ss and ff at both landings; Icp·R1 is 0.298, 0.317 and 0.334 V at ss, tt and ff in
       the loop bench's fit
   * - R3
     - Counting over 256 cycles resolves 6.8 MHz against band steps of 22 to 26 MHz. A plain binary
       search can leave the code 22 to 33 MHz off at ss, past the pump's compliance.
     - major
     - A fifth window keeps the nearer of the last two codes. The oscillator bench sweeps vctrl only
       inside compliance and prints each code's reach above and below vmid.
     - vco bench at every corner, model lock_time at ss, logic bench with counts of M ± 1.
     - vco bench run at tt, ss and ff, every code reaching over 18 MHz each way inside compliance; logic
       bench case R3 passes; model lock_time met at ss after the first three windows were allowed to end
       early
   * - R4
     - In hold, C1 charges through R1 while the PFD keeps pumping into a weak mid-rail divider, so
       vctrl sits 0.2 to 0.4 V off vmid at the first decision.
     - major
     - PFD held in reset during hold, vmid buffer under 1 kΩ for ±40 µA, a switch across R1, the
       first window 1 µs after hold.
     - Hold bench of pump, filter and bias at each corner from C1 at 0 V and at 1.5 V with the
       divided clock 7 % fast. Logic bench check that up and dn stay low in hold.
     - hold bench run outside sign-off at tt, ss, ff and the four cross corners, worst error 30.4 mV at ss
       and -40 °C with C1 from 0 V; logic bench case R4 passes
   * - R5
     - A target beyond the end code, an out-of-band word with a legal integer part (26.30), or a
       word changed after the first window end with the pump at a rail and no fault.
     - major
     - The whole word is range-checked and latched during a search, end codes are checked after
       the fifth window, and a lock timeout sets fault.
     - Logic bench cases for each.
     - logic bench cases R5_end_code, R5_word_refused, R5_calibration and R5_word_in_search pass, the last
       after the lock run was raised to 768 cycles
   * - R6
     - When the reference stops, the ref_clk logic freezes with lock high while the LO drifts. A
       threshold of two divided edges would trip falsely under the modulator.
     - major
     - A divided-clock watch of 8 edges clears lock, resets the sequencer, sets hold, parks the
       code and sets fault. Release after 16 good reference cycles.
     - Logic bench cases with the reference stopped, and 100,000 locked cycles with no false trip.
     - logic bench cases pass: trips after 10 to 11 divided edges in lock, in the second window and while
       closing, and none in 100,000 locked cycles
   * - R7
     - A channel change across the band leaves the code picked at enable, and the loop never
       relocks.
     - major
     - A word moved by more than a threshold (7 MHz by default) or a persistent loss of lock starts
       a new search.
     - Logic and model case at ss and ff, 1710.2 to 1784.8 MHz and back.
     - logic bench cases R7_band_hops on the tt, ss and ff parameters pass (up 33.1, 43.8 and 41.6 µs, down
       42.3, 32.2 and 40.4 µs), and R7_small_hop starts no search
   * - R8
     - Whole-MHz channels put a modulator tone at 500 kHz, and pump mismatch rectifies it to about
       -40 dBc at 10 % mismatch.
     - major
     - A constant sink of about 10 % of Icp keeps lock on one side of zero, and a constant LSB
       dither sits in the first accumulator. Mismatch is measured at the landing extremes.
     - Rows spur and spur_mismatch over the listed channels, and a planted fault that removes the
       sink.
     - spur rows run: -73.8 to -78.1 dBc at the corners and -75.8 to -76.3 dBc over 8 mismatch
       samples in the last sign-off run; with the sink removed in a copy the spur rose to -65.3 dBc
       at tt and -55.4 dBc over the samples, inside the -40 dBc limit, so that slip is not caught
       and the planted circuit fault that moves a model row is C1 built with 6 units in place of 68
       (phase margin 15 to 22°)
   * - R9
     - div_clk runs at up to 80 MHz, and a late load or a capture on a short div_clk pulse lands
       inside its own settling window.
     - major
     - P and S load at the edge that raises div_clk from a word registered a period earlier, div_clk
       is high for about half its period, and the flow constrains div_clk at 12 ns.
     - divider bench at 1.70 and 2.0 GHz at the earliest and latest arrival, lock_count, flow slack.
     - divider bench at 2.0 GHz at both arrivals at tt, ss and ff, and at 1.70 GHz once at tt outside sign-
       off; lock_count met at every corner; the flow waits
   * - R10
     - The whole transistor loop needs 10 to 15 µs to settle, estimated at 40 to 100 minutes a
       corner.
     - major
     - A timed slice decides. Past 30 minutes, the settling run uses an event-driven oscillator and
       dividers fitted at the corner around the transistor PFD, pump, filter and bias, and ten
       reference cycles run on transistors alone.
     - The slice's time a step and the loop bench's time a corner, recorded in the README.
     - slice timed at 49 ms a step; the loop bench's CPU a corner is in the README
   * - R11
     - Budget arithmetic: 2.8 mA of prescaler is 5 mW, the buffer needs about 5 mW, and the
       phase-error budget carried the stretch oscillator figure.
     - minor
     - Tables corrected to 17.5 mW and 1.1° against 20 mW and 2°.
     - Rows power, phase_error and the goal total_power_mw.
     - power measured at tt (11.76 mW) and the phase error at every corner; the goal waits for the flow
   * - S1
     - A channel change below the re-search threshold can leave the loop outside the pump's
       compliance. At 1.71 V the pump reaches 0.405 V above vmid (16 to 20 MHz), a search may land
       18 MHz off, and a 6.8 MHz hop then needs 25 MHz.
     - major
     - The search stores the chosen code's signed miss, and a new search starts when that miss plus
       the total word change since the search exceeds the worst-corner reach.
     - Model rows after a hop as well as after a search.
     - logic bench cases S1, S1_ss and S1_ff pass: a hop of -6.8 MHz starts no search and one of +6.8 MHz
       starts one
   * - S2
     - The count row can be judged on the schematic prescaler while the drawn one miscounts, because
       a late select in the layout gives a runt on a transition such as 31 to 23.
     - major
     - Once the prescaler is drawn, its layout is named in the configuration, so the divider bench
       runs every ratio and transition on the extracted netlist at every corner.
     - divider bench on the extracted prescaler.
     - the divider bench runs on the extracted prescaler at tt, ss and ff without a count error, and
       the prescaler bench counts both mux_out and the counters' buffered clock, so that a runt which
       the buffer turns into an edge is counted
   * - S3
     - Lock can be declared while the loop slips cycles: sampling one clock with the other resolves
       about 7.8 ns, and a 5 MHz error stays inside that window for about 170 cycles.
     - major
     - A phase-window signal made beside the PFD, and lock only after an unbroken run long enough to
       cover settling to 1 kHz, with the lock timeout lengthened to match.
     - Logic bench case with the oscillator held 5 MHz off.
     - logic bench case S3 passes; lock now needs 768 cycles, which covers the loop's frequency tail at the cell's widest window of the five corners, 4.39 ns; the cell reaches
       4.65 ns at ff with high resistors, where a 5 MHz error still crosses it within 207 cycles
   * - S4
     - The command word can be captured half-changed during acquisition, when div_clk slides past
       the reference. 26.9969 to 27.0031 can be read as 27.503.
     - major
     - Until lock, the whole word crosses from ref_clk to div_clk through a synchronised handshake,
       and the range check, threshold and search latch act only on transferred words.
     - Logic bench case with skewed word bits at the crossing.
     - logic bench case S4 passes: over 411 word changes no other word reached the modulator; a zero-delay
       simulation cannot tear a word, so the case checks that every capture finds the word still
   * - T1
     - The transistor run meant to start in lock does not. At tt the judged divided edges lead the
       reference by 1.1 ns against a lock point 1.44 ns late, and vctrl falls 110 mV in 200 ns. At
       ff the PFD's state at the operating point decides: with up high at the start, the PFD pairs
       each reference edge with the next divided edge and pumps up for about 13 ns a cycle.
     - major
     - The PFD alone starts from a defined state, pump and filter are preset at the lock point and
       out of hold, and the reference is placed from the mean of a pre-run's divided edges less the
       modulator's known phase.
     - Loop bench at every corner, printing the first judged cycle's phase error, the mean phase
       error, vctrl's drift and the frequency error beside the counts.
     - loop bench at tt, ss and ff: counts and signs right, vctrl drift and frequency error printed; the
       placement takes the buffer delay from the transistor run's own pre-run and moves the placing edge
       to the mean of the prescaler's phases, and the judged cycles start -5.1, -7.9 and +3.5 ps from the
       settled phase error; the 41 to 49 ps before came from the mux's stacking order, now balanced;
       the 5.7 MHz at ff came from the tuning deck and is gone
   * - T2
     - At ff the divided edge sits 0 to 90 ps after an oscillator crossing, so counting crossings
       between divided edges read 26 and then 28 for two words of 27.
     - major
     - Count from the oscillator's interpolated phase with window boundaries in mid-cycle, as the
       divider bench does.
     - A test with a divided edge a few ps either side of a crossing, and lock_count at every corner.
     - test with a divided edge 3 ps either side of a crossing passes; lock_count met at every corner
   * - T3
     - The oscillator measured 78 to 83 MHz/V and 0.82 to 1.05 pF of varactor load, so the built
       filter at 20 µA gives 310 to 328 kHz of closed-loop bandwidth, over the 300 kHz limit.
     - major
     - The pump current is re-centred on 200 kHz from the measured gain, at code 5 (12.5 µA).
     - Model rows bandwidth, phase_margin and peaking over the bands' gains and the channels.
     - pump at code 5; model rows met at tt, with the misses at ss and ff listed under R1
   * - T4
     - The first sign-off run took 111 CPU-minutes for three benches, and the remaining benches,
       extraction and faults would not fit CI's 120 minutes on 2 cores.
     - major
     - Every bench keeps what its row needs and no more, at most 15 CPU-minutes a bench and corner
       and 120 CPU-minutes for the whole run.
     - The README's CPU table from a whole run, measured with ``/usr/bin/time``.
     - CPU table in the README from three sign-off runs: the benches took 96, 124 and, in the last,
       100 CPU-minutes, within 120; the divider took 15.3 to 17.3 a corner in the last, over 15, listed
   * - U1
     - Lock after 64 cycles inside a window of 3 to 4 ns declares lock on an oscillator 5 MHz off,
       whose edge slips 45 ps a cycle and stays inside the window for 110 to 167 cycles.
     - major
     - Lock after an unbroken run of 256 cycles.
     - Logic bench case S3 at the widest window.
     - logic bench case S3 passes; lock now needs 768 cycles, which covers the loop's frequency tail
   * - U2
     - Starting the transistor run with hold asserted shorts R1 and ties the filter to vmid, so
       vctrl starts 8.5 to 9 MHz low at tt.
     - major
     - Hold only the PFD, through initial conditions on its flip-flops, and keep pump and filter
       preset at the lock point.
     - T1's run.
     - T1's run
   * - U3
     - The CPU budget did not close: the loop bench at ff takes about 18 CPU-minutes, and a model
       fit that repeated the oscillator bench's sweep would add more.
     - major
     - A CPU budget table in the plan, the ff loop bench under its cap before anything is added, and
       a fit that measures each block with short transients.
     - The README's CPU table from a whole run.
     - CPU table in the README from the last sign-off run, where the loop bench took 8.8 to 11.4
       CPU-minutes a corner and the model bench 9.4 to 11.3 (cpu_budget)
   * - U4
     - Placing the reference from one divided edge can leave the mean 1.1 ns off, because each edge
       carries the modulator's wander of -1.11 to +1.14 ns.
     - minor
     - Place it from the mean of a pre-run's edges less the modulator's known cumulative phase, and
       print the mean phase error over the judged cycles.
     - T1's run.
     - T1's run, which prints the mean phase error over the judged cycles
   * - V1
     - The search lands up to about 20 MHz from the chosen code's vmid frequency. At ss the
       oscillator's gain falls from about 90 MHz/V at 0.60 V to 26 to 29 MHz/V at 1.26 to 1.29 V, so
       one pump setting spans 3.5 to 1 or more in loop gain (90 to 295 kHz, 2.12 dB), and the landing
       above code 2 at 1784.8 MHz sits 32 mV past the pump's compliance.
     - blocker
     - Keep the loop gain within 2 to 1 over every landing: a varactor flattened over the landing
       range, a narrower landing, and a pump code set from the search's signed miss where those do
       not reach. Landings stay 50 mV inside the compliance.
     - vco bench with the gain at both landing extremes of every in-band code; model rows bandwidth,
       peaking and lock_time at every corner.
     - the deciding windows count 512 cycles, so the landing lies within about ±16 MHz at ss, and
       the pump code follows the pull and the chosen code; the model's loop-gain spread over the
       channels and landings is 1.22, 1.65 and 1.57 to 1 at tt, ss and ff, with bandwidth 204.5 to
       251.1, 160.3 to 257.0 and 194.7 to 285.8 kHz and peaking 1.34, 1.30 and 1.84 dB over every
       landing range, and every landing sits at least 130 mV inside the compliance; the oscillator bench prints the gain at both landing
       extremes of every in-band code (spread 1.18, 2.07 and 2.23 to 1 with one pump code); the
       varactor was not flattened (two splits tried, not kept)
   * - V2
     - The phase error is the oscillator's, and its close-in noise is the bias block's, passed by a
       tail filter of 0.55 to 0.9 µs that the 5 µs bias wait holds short.
     - blocker
     - A switch across the tail filter's resistor during the bias wait, opened by the sequencer, so
       the filter's time constant can be 20 to 50 times longer.
     - pn and model rows at every corner, and the frequency step at the switch's opening.
     - the tail filter is 13.4 to 22.1 µs with its resistor switched out during the 1 µs bias wait
       (71 to 180 ns); the step at the opening is +0.04 to +0.11 MHz at tt, ss and ff, settled in the
       first 10 ns window; the phase error is 0.93, 1.06 and 0.65° at tt, ss and ff, the bias block's
       share 0.40, 0.48 and 0.26°
   * - V3
     - The phase-noise estimate moves 2.9 dB at ss with where in the cycle the kicks fall, because one
       exponential over 96 ns decides the slow part while the slow states settle in microseconds.
     - major
     - Take each slow node's share from its static frequency sensitivity times its .noise density,
       and keep the kicks for the fast part.
     - A known-answer test of the slow-node sum, and the estimate within 0.5 dB for kicks from 0.1
       and 0.35 of a cycle.
     - the slow nodes' share comes from their stepped sensitivities times their ``.noise``
       densities, with a known-answer test of the sum; kicks from 0.1 and 0.35 of a cycle agree
       within 0.00, 0.01 and 0.07 dB at tt, ss and ff
   * - V4
     - From rest the oscillator starts at only 14 of 48 points at ss, 1.71 V, -40 °C, the
       prescaler's converters give no divided edge at ss, 85 °C with low passives, and the benches
       feed the tail mirror and the prescaler an ideal 20 µA where the bias block gives 11.4 to
       31.3 µA over the crossings.
     - blocker
     - Benches take their bias from the bias cell. The oscillator starts from rest at every code at
       every crossing, and the converters switch at every crossing with the drawn loads, with a duty
       cycle within 45 to 55 %.
     - make cross at the four crossings with every block passing; vco bench with no stopped point at
       every corner.
     - every bench takes the bias block's current, the oscillator bench since its tail and the
       prescaler's input stages were moved onto it; on the drawn prescaler's extraction the divider
       bench counts without error and the prescaler bench keeps the phases' duty within 49.5 to
       50.9 % at tt, ss, ff and the four crossings (``make cross``); the oscillator bench on the bias
       block's current stops at 99 of 112 points at ss and -40 °C, where the core's thresholds
       together exceed the supply, and leaves 1 to 19 points unsettled at the other crossings,
       listed as cross_corners in ``signoff/pending``
   * - V5
     - The first layout was made on a side branch and lost. Its extraction showed the CML outputs
       carrying 16 to 21 fF and the phases 20.6 fF where the schematic estimated 0 and 3 fF, and 117
       of 152 periods miscounted at ss.
     - major
     - Work is committed on main whenever CI is green, and the schematic's wire loads are raised to
       what the drawing carries before the converters are sized.
     - The divider bench on the extraction at every corner.
     - drawn and on main; the schematic's wire loads were raised to 20 and 21 fF before the
       converters were sized and dropped once the drawing passed LVS; on the extraction the divider
       bench counts 176 to 178 periods without error at tt, ss and ff and the prescaler bench 73
       periods at each; the drawing carries 4.6 to 13.3 fF on the latch outputs and 3.3 to 3.4 fF on
       the phases
   * - V6
     - The model's tuning curve is a quadratic through three control voltages, while the oscillator's
       curve is an S whose centre moves with the corner, so the model reads 86 to 92 MHz/V where the
       curve gives about 73 at ss, and 26 to 29 where it gives 15 to 20.
     - major
     - Fit the in-band codes' curves from at least seven control voltages, or from a saturating C-V
       shape, and take each landing's gain from the fitted slope there.
     - vco bench gain by finite differences at both landing extremes of every in-band code; model rows
       at the landings from that fit.
     - three codes are fitted through nine control voltages by a monotone piecewise cubic and each
       landing's gain is its slope; checked at the lowest and highest landings on points the fit did
       not use, within 0.21 MHz and 2.2 % in slope at every corner
   * - W1
     - With the reference stopped in lock, reference-lost trips and holds the code while the clock is
       absent, but the first reference edge back loads code 8, the search's start, and keeps it while
       the flag is up, so the oscillator jumps a band in hold.
     - major
     - Park the bank until reference-lost has cleared and the restart begins, on the flag as the
       bank's clock domain sees it.
     - Logic bench case with the code unchanged from the stop until the new search starts, at stops
       of 8 and 9 divided edges and of 10 µs.
     - logic bench cases W1_stop_8_edges, W1_stop_9_edges and W1_stop_10_us pass, with the code
       unchanged until the new search; the last two failed on the logic before the fix (code 8 at
       the first reference edge back), and a stop of 8 divided edges does not trip the watch
   * - W2
     - Locked on a legal band-edge word (26.640625 or 27.96875), the divider model's block-average
       assertion fires in 17 and 4 of 64 blocks of 1024 periods, because the modulator's dither moves
       a block sum by about three counts.
     - minor
     - Hold the long-run average to the word, and a block's average to the word within the
       modulator's bounded error.
     - Logic bench cases at both band-edge words with no assertion failure, and one a word LSB outside
       that is refused.
     - logic bench cases W2_lowest_word and W2_highest_word lock with no assertion (17 and 4
       failures before the fix), and W2_lowest_word_outside and W2_highest_word_outside, one LSB
       past each edge, are refused
   * - X1
     - A pump code set from the search's miss goes stale: at ss a word move just under the threshold
       from a worst landing puts the lock point where the gain is 0.44 of what the code was set for
       (110 kHz, 2.27 dB), and 1.31 V is past the compliance at 1.71 V.
     - major
     - Hold the 2 to 1 window and the compliance margin over the landing plus the threshold, or lower
       the threshold; a pump code follows the pull at every accepted word change.
     - Model case at ss with a word moved just under the threshold from each worst landing.
     - the pump code follows the pull at every accepted word, and the model bench prints the case;
       the moved words give 113 to 251 kHz at ss and 190 to 332 kHz at ff, listed as review_x1
   * - X2
     - A finer count costs more lock time than it saves: two deciding windows of 1024 cycles at ss
       give 82.5 µs against 70.
     - major
     - At most 512 cycles on the two deciding windows, paid for by a shorter bias wait that the
       bypassed tail filter allows.
     - Model lock_time at every corner with the wait and windows printed.
     - the deciding windows count 512 cycles and the bias wait is 1 µs; lock_time is 57.5, 65.6 and
       47.6 µs at tt, ss and ff, 6.3 % to spare at ss against the 10 % aimed at, listed as
       lock_time_margin
   * - X3
     - The extracted divider bench, one single-threaded run of up to 25 CPU-minutes a corner with the
       extraction ahead of it, puts CI at about 30 minutes before any fault.
     - major
     - Run the walk as two processes a corner, one round of the 81-transition cycle for each arrival,
       and start the divider first.
     - The README's CPU table, wall and CPU, from a whole run.
     - the walk runs as two processes a corner and the divider starts first; without the logic's
       flow ``.ci/run`` took 25.6 minutes and 139 CPU-minutes on 8 cores with the divider at 22.2
       to 24.7 CPU-minutes a corner; with the flow and the faults it took 51.5 minutes and 234
       CPU-minutes, and with the seven-point oscillator bench and the loop's word steps 77.3
       minutes and 227 CPU-minutes, the flow running last on the one thread that signoff allows
       and the divider at 19.0 to 21.9, listed as cpu_budget
   * - X4
     - CI must run ``signoff run`` on every configuration in signoff/, and the crossings'
       configuration stood there, run by no one in CI.
     - major
     - The crossings' configuration moves to bench/, still run by ``make cross``, and CI runs every
       configuration left in signoff/.
     - .ci/run's log lists a sign-off run for each file in signoff/.
     - the crossings' configuration is ``bench/esparto_cross.toml``, and ``.ci/run`` runs
       ``signoff run`` on ``signoff/esparto.toml`` and ``signoff/esparto_prescaler.toml``
   * - X5
     - With a finer count the model can pick a different count than the circuit at a worst landing,
       which lies on a count boundary, and a pump code taken from the miss then differs by one step.
     - minor
     - Take the worst landings' rows at the worse of the pump codes for a miss one count either way,
       and tighten the tank fit with the count.
     - Model rows at the worst landings with both codes printed.
     - every landing's rows are taken at each pump code that a miss one count either way gives,
       and each code's figures are printed; the tank fit holds within 1.1 MHz, a third of a count
   * - Y1
     - The datasheet gave the operating range without the slow, cold start failure, the spur and
       phase error without the prescaler's select-phase skew, and lock time without its averaging.
     - minor
     - Stated beside each.
     - Datasheet text.
     - done
   * - Y2
     - Model read the tank unsettled and judged only extreme landings; settled, ss reached 322 kHz
       and ff 2.09 dB.
     - minor
     - Settled tank reads; every landing range judged; pump bounds at 2.5 counts.
     - model bench, three corners
     - done
