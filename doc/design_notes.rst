Design notes
============

Each note records a design failure met in simulation, its cause and its fix, with the run that
showed it. Runs are schematic simulations in ngspice on the kit's models unless a note says
otherwise.

Bias start-up stuck at the typical corner
-----------------------------------------

The beta multiplier came up at 3.8 µA instead of 10 µA, with the start-up node at 1.62 V, because
the 1/0.5 sense nfet lost to the 0.42/8 pull-up. A 4/0.5 sense device fixed it. Seen in a bias deck
at tt.

Model bin failure at the slow corner
------------------------------------

A 0.42/20 pfet pull-up stopped the hold bench at ss with a negative Pclm in bin 41 of the kit's
BSIM4 set. The device now has L = 8 µm. Seen in ``bench/hold.sp`` at ss.

Bias start-up stuck at slow and cold
------------------------------------

With the start-up device from vbp to vbn, vbn held at 0.57 V, under the sense threshold, and the
tails ran at 0.58 µA with vmid at 37 mV. The start-up device now pulls vbp to ground, and the bias
starts at all five corners tried. Seen in ``bench/hold.sp`` at ss and -40 °C.

Hold switches too weak at mid-rail
----------------------------------

Switches of 10/20 µm left 35.7 mV on vctrl at ss with C1 starting from 1.5 V, and about 6 kΩ at ss
and -40 °C gave 143 mV. Low-Vt switches (nfet 20/0.15, pfet 40/0.35) bring the worst case to 7.3 mV
against the 46 mV allowed. Seen in ``bench/hold.sp``.

Slow PFD reset
--------------

The first clear path (NAND, three inverters, NOR) gave a reset pulse of 550 ps at tt. An
AND-OR-invert clear with wider reset-loop gates gives 224 ps. Seen in ``bench/pfd.sp`` at tt.

Pump sink varying across the output range
-----------------------------------------

With 2/2 sink units the sink rose 3 % across the compliance range and the mismatch at vmid was
-1.7 %. Sink units of 4/4 and pfet units 1.3 % wider give +1.5, -0.4 and -1.5 % at 0.45 V, vmid and
vdd - 0.45 V. Seen in ``bench/cp.sp`` at tt.

Replica buffer input range
--------------------------

The kit's standard pfet needs about 0.9 to 1.0 V of gate drive at L of 0.5 µm and above, so the
replica buffer's two input pairs could not cover 0.45 to 1.35 V at 1.71 V. The pairs, loads and
pass devices of the pump and bias are low-Vt devices.

Reference pulse stopping the solver
-----------------------------------

A 64 MHz pulse with a 7.7 ns width and 10 ns edges after the delay stopped ngspice with
"timestep too small" at 25.6 ns. The pulse width is now half the period less one edge.

Modulator testbench false failures
----------------------------------

Every check of known outputs failed while p and s read 10 and 11, because Icarus 13 returns one for
``$isunknown`` of a concatenation inside a task. The testbench reduces the bits with XOR instead.
A ``longint`` times an unsigned 27-bit word was unsigned, so negative mean errors wrapped, and the
word is now cast first. Two mutated cancellation networks passed the mean and phase checks, so the
testbench also compares every ratio with a plain MASH 1-1-1 model.

d_cosim failures that pass silently
-----------------------------------

A missing ``.vvp`` gives only a warning in ngspice, and the outputs stay at zero, which showed as a
ratio of 16 in every period. The co-simulated modules print a line when they start. Two Icarus
d_cosim instances in one deck crash ngspice, so each deck holds one, and the settling run's
event-driven divider takes its ratio from the one modulator instance.

Settling run too slow for a whole loop at every corner
------------------------------------------------------

The whole transistor deck takes about 50 ms a step at tt, so 15 µs of settling would take tens of
hours. The settling run with the event-driven oscillator and divider still takes about 8 ms a step,
which is the cost of the transistor PFD, pump, filter and bias, not of the event-driven parts:
moving the d_osc from the oscillator's rate to the divided rate changed the number of steps by under
3 %. The settling run therefore starts in lock with a phase error of about 1.2 ns and runs 8 µs,
which the loop's linear response settles in (drift under 50 ps by about 6 µs from 2 ns).

Oscillator stalled at the top code
----------------------------------

At code 15 the core ran at 1 mA with the tail at 44 mV and did not oscillate, because the pfet's
source-gate voltage and the nfet's gate-source voltage together exceeded 1.8 V. The pairs were
widened to 60 µm (nfet) and 120 µm (pfet).

Varactor tuning collapsed under the swing
-----------------------------------------

With the varactor gates on the tank, the rail-to-rail swing inverted the pfets at the bottom of each
cycle, and the whole compliance range tuned only 12 MHz. The gates are now AC-coupled through 2.9 pF
and biased at 0.65 vdd by their own dividers. At 0.7 vdd the reach below vmid at ff was only 11.6 to
16 MHz, under the 18 MHz that the bank search needs, so 0.65 vdd with a resized varactor was taken.

Oscillator frequency drifting after start-up
--------------------------------------------

Frequencies measured 12 to 40 ns after start were 4.7 MHz under the settled value, because a shared
100 kΩ gate bias and the 0.5 µs tail filter were still charging. Each varactor gate has a low-ohmic
divider, benches start the tail at its oscillating level with an initial condition on ``tail``, and
the varactor charge is taken as a stepped run less an unstepped twin, which cancels the remaining
drift. A single stepped run had read 2.07 pF at ff.

Oscillator over its power budget
--------------------------------

The core drew 4.98 mW at tt against 4.5 mW. The tail mirror went from 125 to 112 units, giving
4.32 mW.

No operating point with the prescaler at ff
-------------------------------------------

Once the real prescaler loaded the oscillator bench, gmin and source stepping failed at ff and the
transient fallback ran for over 10 minutes. A 1 GΩ shunt on every node (``option rshunt=1e9``)
gives an operating point. The prescaler's self-biased converters had left all four phases at
mid-rail at DC, so a skewed second inverter and a third inverter now make the phases rest high.
The divider bench starts from 0 V everywhere, which also exercises the counters' self-start.

Bank switch Q at the top bit
----------------------------

The MSB switch has a Q of only 10.6 at 1.75 GHz, so the differential swing falls to 1.6 V at code 15
at ss. It is kept, because wider switches add off capacitance to every band.

Quadrature divider stuck balanced
---------------------------------

Both outputs of the quadrature divide-by-2 sat at 1.55 V, because 2 µm pairs could neither steer
nor regenerate under the body effect. The quadrature pairs are 4 µm, the first clock pair 8 µm, and
the first stage swings about 0.8 V.

Missed swallow step
-------------------

A step requested from the falling mux edge reached the select about 20 ps before the sampling phase
edge and was missed. The counters now issue ``step`` on the rising mux edge after each swallow period,
which gives the request a whole prescaler period.

Co-simulation in the divider bench
----------------------------------

Icarus cannot be restarted after an ngspice ``reset``, so the four divider runs (1.70 GHz and
2.0 GHz, earliest and latest arrival) are four segments of one transient with a phase-continuous
frequency step. XSPICE devices cut trtol to 1, which gave 860 rejected steps in 60 ns, so the bench
sets ``xtrtol=7``. Delays inside the Verilog made d_cosim cut back steps with "time reversal"
messages, so the pattern changes its outputs at the clock edge and XSPICE buffers add the 0.25 ns and
9 ns arrivals. A bridge passing through an unknown state was counted as two clock edges and the walk
advanced early (77 and 79 transitions covered), so the pattern counts only a 1 that follows a 0.

Divider bench tolerances
------------------------

The divider bench takes about 34 minutes of CPU a corner at reltol 5e-3 and a 50 ps maximum step,
10 steps a cycle at 2.0 GHz, against 8 minutes planned. It judges whole counts, not edge times. A
comparison at tt gave divided edges within 30 ps of a run with 30 ps steps. No run at the default
tolerances has been made.

Tuning run crawling at ff
-------------------------

In the sign-off run in a clean clone, the loop bench's tuning run of code 10 at ff was still running
after 17 minutes of CPU inside the kit's device evaluation, where the runs of codes 8 and 12 had taken
35 s each. The same deck finished in 30 s in plain ngspice, but crawled again with the start-up file
that signoff gives ngspice (HSPICE compatibility and no model parameter checks). The cause inside
the solver was not found. With the bank code applied 0.5 ns after the operating point, as the
oscillator bench does, the run finished in the usual time with the same file. The tuning runs and the
transistor run of the loop bench now apply the code that way.

Reference watch tripping in lock
--------------------------------

The first reference watch carried a single toggle of the reference into the div_clk domain. With
the divided edge wandering around the reference edge, one divided period can hold zero or two
reference edges, and two edges read as none, so the watch tripped after about 1.1 ms in lock in the
logic's unit testbench. Reference edges now cross as a 4-bit Gray count.

Search opening before the oscillator settled
--------------------------------------------

With a bias wait of 192 reference cycles the first search window opened 4.03 µs after enable, while
the fitted start (bias settling plus five time constants of the oscillator's tail filter) is 4.02,
4.83 and 3.08 µs at tt, ss and ff. In the logic bench on the tt parameters, vctrl was still 882 mV
from vmid at the first window and the first count came up 3 to 4 edges short, so the search kept the
wrong code (cases R3 and R4). The wait is now 320 cycles (5 µs), and both cases pass. A study at tt
gave a frequency error of about 0.3 MHz after three time constants and 0.8 MHz after five, so the
wait is set by the fitted start, not by the count's resolution.

Wrong sign at ff in the transistor run
--------------------------------------

The PFD's flip-flops had no defined state at the operating point. At ff the solver left up high,
the first divided edge cleared it, and the PFD then paired each reference edge with the next
divided edge, holding up high about 13 ns a cycle. The fixed reference delay made it worse, because
the transistor divider's start-up phase moves with the corner. The transistor run now starts the
flip-flops with up and dn low, keeps the pump off through a short pre-run, clears the PFD with one
extra reference edge, and places the reference from the pre-run's divided edges less the
modulator's known phase.

Miscounts at ff in the transistor run
-------------------------------------

The two miscounted periods at ff were the measurement's. The divided edges sat 0 to 90 ps after an
oscillator crossing, and when one edge moved past the next crossing, counting crossings between
divided edges read 26 and then 28 for two words of 27. The loop bench now counts from the
oscillator's interpolated phase with window boundaries in mid-cycle, as the divider bench does.

Oscillator start-up charge on vctrl
-----------------------------------

The oscillator's start-up pushes 60 to 74 fC into vctrl through the varactors (loop bench tuning
runs at ff and tt), which the settling run's linear varactor capacitor does not show. The
transistor run presets C2 and C3 lower by that charge.

Oscillator gain at loop frequencies
-----------------------------------

The oscillator bench's gain of 78 to 83 MHz/V comes from a step read 20 to 50 ns later. The varactor
gates are AC-coupled and their dividers settle in about 60 ns, so at loop frequencies the gain is
lower: the model's tank fit gives 57 to 74 MHz/V at the operating codes at tt, and 12.5 µA gives
about 163 kHz of closed-loop bandwidth there instead of the 205 kHz estimated from the bench's
gain. The varactor load seen by the loop is about 0.13 pF above the 23 ns charge step's figure.

Tank fit bending with the bank
------------------------------

A tank model with each bank bit adding a fixed capacitance missed the ss oscillator by 4.27 MHz,
over the 2 MHz the fit is held to (a third of a count, so that the model's search keeps the same
band as the circuit's). The swing falls as the bank grows, so 1/(2πf)² bends upward with the code.
A square term in the bank at vmid, and a varactor change away from vmid quadratic in the bank, fit
every point within 0.72 MHz at ss.

Icarus limits in the model
--------------------------

``$realtime`` inside a package function gave vpip errors and a hang in Icarus 13, and a fork inside
an automatic task shared the task's arguments between calls. The model reads time in modules and
avoids forks in automatic tasks.

Oscillator bench over its CPU budget
------------------------------------

The oscillator bench took 13.9 CPU-minutes at tt against 5. It ran 48 starts from rest and two gain
runs, all loaded by the whole prescaler. A 0.45 V step of vctrl left the frequency 3.2 MHz short 7 ns
later and took about 55 ns to come within 0.1 MHz, because the step couples onto the AC-coupled
varactor gates. A bank bit switched off left the frequency 1.0 MHz low 70 ns later, while its plates
recharged through 80 kΩ, but a bit switched on settled in 5 to 30 ns. The bench now runs six chains
of codes in which bits only switch on, each from rest at each control voltage, and rejects a point
whose last two windows of 10 cycles differ by more than 0.1 MHz. Trap steps of 12.5 ps moved the
frequency by 1.4 MHz against 10 ps, so the step stays at 10 ps. The prescaler's two CML divide-by-2
stages replace the whole cell as the load. They cut the time a step by 7.7 and read within 2.3 kHz
of it, but give a varactor charge 1.0 to 1.4 % low. Frequencies read 18 to 24 ns after rest, as the
old bench did, had been up to 2.0 MHz high at vmid. Seen in the oscillator bench at tt, ss and ff.

Divider bench over its CPU budget
---------------------------------

The divider bench took about 34 CPU-minutes a corner at tt and ss and up to 70 at ff. It now runs at
2.0 GHz only, where every setup window is shortest, with one walk of 164 words that goes twice round
the closed cycle of all 81 transitions and alternates the arrival word by word, so each transition
comes once at each arrival. The 1.70 GHz walk is the make target ``divider-slow``. At 25 ps steps
it took 19.5, 16.6 and 26.5 CPU-minutes at tt, ss and ff, and tolerances changed the Newton
iterations by 3 % or less. The counters were then rebuilt around a four-flop twisted ring whose
first bit is div_clk (159 to 120 devices), and estimated wire loads were added to the prescaler's
CMOS logic, which cut the iterations by 8 %. A 100 ns probe at ff fell from 52 to 31 s, and the
whole bench took 14.6, 13.8 and 17.3 CPU-minutes, still over the cap at ff. A run at 12.5 ps steps
at ff agreed count for count with the 25 ps run.

Loop bench oscillator slow in the transistor run
------------------------------------------------

The transistor run at tt read 3.2 MHz under the tuning curve at the same vctrl. The tuning deck drove
vctrl through 1 kΩ alone and measured within 22 ns of start-up. The varactors' charge at twice the
oscillator frequency rippled vctrl and raised the frequency by 1.9 MHz, the varactor gates, still
recovering from the tank's common-mode fall of about 45 mV at start-up, held it 1 MHz low, and the
three-point curve's interpolation added 0.6 MHz. The tuning deck now carries the filter's C3 at vctrl
and starts the tank at the common mode that the code search measured, and the transistor run reads
-8.8 kHz at tt.

Trap and the time step
----------------------

Trap slows an LC oscillator by about (2πfh)²/12, and at tt the tuning deck read 4.9 MHz lower at
20 ps than at 10 ps. The tuning runs and the transistor run therefore share one maximum step, so
that the tuning curve and the transistor run see the same oscillator.

Settling run at ff
------------------

Without a shunt on every node, gmin and source stepping failed at ff and the transient fallback ran
for minutes. ``option rshunt=1e9`` gives the operating point. A 1 ns maximum step in the settling run
let the phase error swing between -3 and +3 ns at ss, so the step stays at 200 ps.

Model step read from one cycle
------------------------------

Reading the step size from the first cycle let that cycle's share of the modulator's phase set the
model's amplitude, and the agreement read 24.6 % at ff. The step size and the lock point are now
fitted together by least squares over the settling run.

Lock declared in the loop's frequency tail
------------------------------------------

Case R5_word_in_search of the logic bench read 1765.0202 MHz 2048 cycles after lock, against
1765.0 MHz within 20 kHz. When the loop closes, the divided edge leads the reference by about
2.5 ns, inside the window, so no wide pulse is flagged, while the proportional path pulls the
oscillator 3.5 MHz low. The loop overshoots by 123 kHz about 7 µs later and decays with R1 C1
(4.3 µs at tt). A lock run of 256 cycles ended 4.25 µs after closing, in that tail, which a phase
window cannot see. A closing wait of 512 cycles passed the case but was taken back, because it does
not follow the last wide pulse and R5_word_refused still locked 11 kHz off. The lock run's reset
value is now 768 cycles, about three R1 C1 time constants, and every case passes. A landing at ss
then raised lock 30.8 µs after closing, so the lock timeout went from 2047 to 4095 cycles. Runs in
``build/logic4``.

Bank search over the lock-time budget at ss
-------------------------------------------

The lock-time run gave 72.5 µs at ss against 70 µs. Counting the first three windows over half
their length cut it to 66.8 µs but failed case R3, which puts the neighbouring codes one count
away. The first three windows now keep their length but end once the count runs three edges ahead
of or behind the cycles counted. The modulator moves a count by about 1.3 edges at most, so the
decision is the whole window's, R3 passes, and the search ends 4 to 7 µs sooner. Lock-time runs
gave 53.7, 66.7 and 57.6 µs at tt, ss and ff on the parameters of that time.

Floating pump bits in the model's block runs
--------------------------------------------

The pump's current bits in the model bench's filter and PFD runs were written as node names, so
they floated and every operating point fell back to a transient start. They are tied to their
sources now. With the tank loaded by the prescaler's bias and CML stages alone and the varactor
step reusing the last tuning run, the block runs at ss took 68 s of CPU against 256 s, frequencies
within 30 kHz of the whole cell. The loop bench's pump run, which reuses the same deck, had the same
fault.

Peaking at the search's landings
--------------------------------

At ss the oscillator's gain falls from about 100 MHz/V at 0.45 V to 23 to 29 MHz/V where the
landings above the target sit, so one pump setting spans a loop gain of 3.9 to 1. The pump itself
still gives 10.26 µA up and 10.65 µA down at 1.31 V, within 1 % of its value at vmid, so a wider
compliance would not help. A filter with R1 at 35 kΩ, C2 at one unit and C3 halved met peaking at
ss (1.77 dB) but lengthened R1 C1 from 5.6 to 7.8 µs and the lock time at ss from 72.5 to 86.7 µs,
and was taken back (``build/model4/a2_ss``). The filter kept has R1 at 35 kΩ and C1 at 68 units
(124 pF), so R1 C1 is unchanged, with C2 at 1.3 pF and C3 at 0.35 pF. On the blocks of that time it
took peaking from 2.89 to 2.27 dB at ss and from 2.67 to 2.11 dB at ff and margin to 62 and 63°,
and saved about 24,000 µm² of capacitor. No filter and pump setting found by a search over the
linear model keeps every landing within 300 kHz, 55° and 2 dB with the lowest bandwidth over
91 kHz at ss, so the remaining misses need a flatter oscillator gain.

Phase noise read low
--------------------

The pn bench fed the tail mirror from a noiseless 20 µA, read only the 1/f generators at 1 MHz and
extended that point downward at 30 dB a decade. The tail filter's resistor and the bias block reach
the tank only at baseband and were lost, and the mirror's noise passes the filter below its 200 to
270 kHz corner, so the curve under 1 MHz read up to 14 dB low. With the real bias block and a sweep
of every device's whole density from 10 kHz, the same circuit gave -107.7 and -105.7 dBc/Hz at tt and
ff and a phase error of 9.1 and 11.4° (``build/signoff/noise4_pn1_*``), against -114.0 and -111.5
dBc/Hz and 1.63 and 2.36° before.

The mirror input became sixteen units, four in series and four in parallel, for sixteen times the
area at the same W/L, which took the oscillator's own share from 6.4 to 2.3° at tt. A quarter of the
filter resistor with a larger capacitor was taken back, because code 13 at ff then drifted past the
oscillator bench's settling check. The beta multiplier's core nfets went to W/L 1 (4/4) with Rs from
30 to 52 µm. A core with its diode pair at 8/8 did better (2.74 and 3.63° at tt and ff against
3.47 and 4.83° on the same operating points) and still fits the 5 µs bias wait at ss, but it
settles in 0.33 µs, it first stopped the model bench's 300 ns bias run, and it was run only after
the oscillator and bias had been fixed for the other benches, so it is recorded here and not
built. The tail went from 112 to 95 units to hold its current at ss. The bias
block still gives most of the phase error (3.1 to 4.4°), because the tail filter's time constant
of 0.55 to 0.9 µs, held short by the 5 µs bias wait, passes its noise. A tail filter with a switch
that shorts its resistor during the bias wait would allow a far longer time constant. Runs in
``build/noise4`` and ``build/signoff/noise4_*``.

Tuning presets dropped by reset
-------------------------------

At ff the transistor run's oscillator ran 5.7 MHz above the loop bench's tuning curve at the same
vctrl. The tuning deck set each point with ``alterparam`` and ``reset``, and ``reset`` reloaded the
circuit without its ``.ic`` lines, so every point was read during a start from the bare operating
point (tail at 0.178 V against its 0.454 V preset). At code 10 and 1.000 V the deck read 1.74664 GHz
with the reset, 1.75254 GHz without it, and the transistor run 1.75309 GHz. The deck now sets each
point with ``alter`` on its sources, and the error at ff is +286 kHz. The model bench's tuning deck
uses the same reset; setting its points with ``alter`` moved them by at most 20 kHz at tt and ff, so
it was left as it is. Runs ``build/loop4`` and ``build/signoff/loop4_ff_*``.

Reference buffer delay in the settling run
------------------------------------------

The transistor run started about 100 ps ahead of the settled phase error, because the reference was
placed with the buffer delay of the settling run. At its 200 ps maximum step the buffer's Schmitt
trigger switches inside one step, and the delay there read 617 to 807 ps at ff against 860 ps in
the transistor run at 20 ps steps. The placement now takes the delay from one probe edge in the
transistor run's own pre-run. The judged cycles then start 41 to 49 ps above the settled phase
error, because single divided cycles in the transistor run carry a sawtooth of about 30 ps down a
period of 27 and 100 ps back at a period of 28, which the settling run's divider does not have. The
note on the divider's phase-dependent delay gives its cause and fix.

Wrong sign in the settling run at tt
------------------------------------

After the filter and the oscillator's tail changed, the settling run at tt read a drift of 272 ps and
a step error of 248 %. The operating point left the PFD's dn high, the first reference edge only
cleared it, and each divided edge set dn again until the next reference edge, so vctrl fell 365 mV
in 200 ns and the loop slipped. The settling deck had no preset for the PFD's flip-flops. It now
clears them as the transistor deck does. Run ``build/signoff/loop4_tt_3``.

Loop bench over its CPU budget at ff
------------------------------------

The settling run at ff needs 7.5 Newton iterations a time point against 4.6 at tt, mostly in the
reference buffer's edges. Bypass and gear were rejected (bypass moved vctrl by 0.3 V), and a looser
reltol gave nothing. KLU changes no tolerance and saved about 22 %. The tuning runs load the tank
with the prescaler's bias and CML stages only, which read within 40 kHz of the whole cell at a fifth
of the CPU, and the settling run is 5 µs instead of 6. The phase-window cell, placed beside the PFD,
was then put at about 60 % of the settling run at ff, which a later count of its Newton iterations
did not bear out (see the note on agreement at ff). The bench took 8.4, 8.5 and 13.3 CPU-minutes at tt, ss
and ff against 10.8, 9.1 and 15.5 (``build/signoff/loop4_*_final``).

Agreement at ff
---------------

The model's step response and the settling run's parted by 15.6 % at ff before the tuning deck's
presets were kept. With the corrected curve the oscillator's gain there reads 70.1 MHz/V against
78.8, and with the phase-window cell on the PFD, every run since has read 20.1 to 20.7 %, over the
20 % allowed. Cutting the settling run from 6 to 5 µs is not the cause: the 6 µs run read 18.9 %
cut at 5 µs and 18.8 % at 6 µs. The cause was the reference buffer's coarse edges at the settling
run's step, as the note on agreement at ff from the reference's coarse edges records.

Oscillator that does not start at ss and -40 °C
-----------------------------------------------

At ss, 1.71 V and -40 °C the oscillator bench gave no settled oscillation at 23 of its 48 points.
From rest the complementary pair's gate-source voltages at its quiescent current take almost the
whole supply, the tail sits in triode at 11 to 14 mV, and the negative conductance left is less
than the tank's loss once the bank adds capacitance. With the real bias's 11.7 µA only code 0
starts. A tank already running keeps running when bank bits switch on. Runs
``build/signoff/cross_vco_ss_cold`` and ``build/cross/debug``.

An AC screen of the tank's admittance at rest, with the real bias, the coil, the prescaler and the
buffer, found 43 of 48 points without negative conductance at ss and -40 °C and none at the other
corners screened. Five variants of the pairs were tried, each starting all 48 points there: both
pairs low-Vt, the nfet pair low-Vt at 60 or 80 µm, the pfet pair low-Vt, and the nfet pair low-Vt
with the pfet pair widened to 200 µm. Each cost 3.3 to 5.0 dB of phase noise at tt (-106.3 to
-108.0 dBc/Hz at 1 MHz against -111.3), through a larger common-mode sensitivity of the impulse
response (0.111 to 0.162 against 0.098) rather than larger noise densities, and three of them
left codes 13 to 15 drifting past the oscillator bench's settling check after the top bank bit
switched. None was kept. A start-up aid that acts only at rest has not been tried. Runs
``build/startup`` and ``build/signoff/startup_*``.

Prescaler converters at the cross corners
-----------------------------------------

At ss, 85 °C, with low resistors and capacitors the divider bench gave one divided edge and no
more. Both CML stages divide, but the self-biased CML-to-CMOS converters do not switch: the low
load resistors give less swing for the bench's 20 µA, and the converters' coupling capacitor and
feedback resistor pass less of it to the first inverter, whose gain is lowest at ss and 85 °C. The
bias's own 31.3 µA there restores the CML swing but not the switching. At ss and -40 °C the bench
passes on its 20 µA but the converters stop on the bias's 11.7 µA. Run
``build/signoff/cross_divider_ss_rc_low`` and ``build/cross/debug/divider``.

Converters on the bias block's current
--------------------------------------

Fed from the bias block instead of an ideal 20 µA, the converters also stopped at ss and -40 °C,
where the bias gives 11.8 µA. The standard-Vt first inverter, self-biased at mid-rail on 1.71 V,
carried 2.5 µA there against 25 µA at tt, its gain at 500 MHz was about one, and the skewed second
inverter never switched. The same skew left the duty at 58 to 59 % at ss. Both first inverters are
now low-Vt, carrying 24 µA at ss and -40 °C, and the coupling capacitor's bottom plate moved to the
latch output, so that its larger parasitic loads the driven side and over 0.9 of the swing reaches
the inverter. The 31 kΩ feedback resistor put the high-pass corner, with the first inverter's Miller
gain, at 270 to 470 MHz, close to the phase frequency, so the converter followed the latch output's
slope as well as its level and the quadrature error reached 14.7 ps at ss with low passives.
Extra-high poly of the same size moves the corner to 82 to 118 MHz and the error to 4.4 ps there.
With identical first and second inverters the phases rested at 0.9 to 1.25 V at the operating point
and the transistor run's pre-run read a first prescaler period of 3.1 oscillator cycles, so the
second inverter's nfet is doubled and the phases rest high at every corner. The phases now switch
rail to rail with a duty of 48.5 to 51.3 % at the three sign-off corners and the four crossings, at
1.70 and 2.0 GHz, and the divider bench counts without error at all seven on the bias block's
current, with the schematic's wire loads raised to 20 fF on the latch outputs and 21 fF on the
phases. Runs ``build/conv/base_*``, ``build/conv/a10*`` and ``build/conv/div4_*``.

Wrong sign at ss in the transistor run
--------------------------------------

With the new converters the transistor run at ss corrected all ten judged cycles with the wrong sign,
and vctrl fell 240 mV. The pre-run's divided edge came at 18.49 ns, which put the earliest reference
0.2 ns past one reference period, so the reference was placed a period later, at 46.6 ns, while the
clearing edge stayed at 25.2 ns. The divided edge at 33.9 ns then fell between the two, set dn and
held it 13.7 ns, and the PFD paired each reference edge with the divided edge before its own. The
placement now picks the reference's own divided edge first and puts the clearing edge 2 ns after
the divided edge before it, no earlier than the pause, and it follows the PFD's state through the
pre-run's edges so that the clearing edge finds dn high. Any change of the prescaler's timing can
move the pre-run's edges across that boundary. Runs ``build/loop6/loop_*``.

Divider walk in two runs
------------------------

The divider's walk, 164 words that go twice round the closed cycle of 81 transitions, was one
single-threaded run of 10 to 17 CPU-minutes a corner, the longest of the sign-off run. It is now two
runs side by side, one round of the cycle each, the second starting with the other arrival, and the
post script judges them together. Each round also starts the bias block from 0 V, which costs about
200 input cycles of the 2480 that a round runs, so the bench takes a few percent more CPU for half
the wall time. Run ``build/div6/tt``.

Output buffer bench without an operating point
----------------------------------------------

The new output-buffer bench found no operating point at ff with high resistors and capacitors, and
its transient fallback ran for over 5 minutes. It now sets ``rshunt`` as the other benches with the
prescaler on the tank do. Its first edge measure started at the tank's first rising zero crossing,
which can fall inside a falling edge of lo_p, and read a fall time of -466 ps. Each edge is now
timed from the middle of the edge before it.

Divider bench at its CPU cap
----------------------------

The divider bench took 15.0 to 16.9 CPU-minutes a corner. Its walk needs about 4530 input cycles,
so the simulated time cannot shrink, and Newton iterations stay near five a step whatever the
tolerances. 20 or 30 ps steps and gear cost as much or more. Bypass of still transistors saved 24 %
at ff and 15 % at ss in runs side by side, but at reltol 5e-3 it let the prescaler's bias node
drift 11 mV and moved a select-path margin by 8.2 ps, so reltol went to 1e-3 with it. Against a
tight run (10 ps, reltol 1e-4) every count matched and no select margin moved by more than 4.7 ps.
The longer run then ended 0.32 ns after a divided edge at ss, and the post script counted that cut
period as a wrong count; a period that the run ends inside is now left out. The bench took 13.3,
13.3 and 15.0 CPU-minutes at tt, ss and ff (``build/signoff/div4_*``). A larger cut needs cheaper
transistor evaluation in the prescaler and counters.

Phase-dependent delay of the divider
------------------------------------

The transistor run at tt placed its reference from one divided edge and started 41 ps above the
settled phase error (45 and 49 ps at ss and ff). Its divided edges came 380, 351, 324 and 288 ps
after the oscillator's rising crossing as the select went round the prescaler's four phases, and
repeated exactly. Probes of the divider alone at word 25 (``build/div5/run_*``) found the four
phases leaving the converters within 1.2 ps of each other, and the spread in the mux's output
NAND4, whose nfets were stacked in the order of m0 to m3, so that an edge from ph3 charged the three
inner nodes above it and one from ph0 none. From each phase to mux_out the delay was 251, 286, 316
and 341 ps, a spread at div_clk of 90, 110 and 79 ps at tt, ss and ff. Such a spread follows the
select and is a fractional spur source that the model does not carry. Two NAND2 gates of the phase
pairs and a NOR2, each with its stack repeated with the inputs swapped, replaced the NAND4 and its
inverter, and the spread fell to 2.2, 3.3 and 1.4 ps. The select path's setup margin grew where ph3
had set it and no other margin moved by more than 0.6 ps.

The sign-off walk at tt then still spread the divided edge over 20 ps with the program count P. G1
read j0 only when P was 7, so the Miller charge of its inputs loaded j0 on those loads alone. G1
now reads its own copy of j0 from div_clk_b, and the walk's spread is 10 ps
(``build/signoff/div5_tt_final1``).

The transistor run now reads each phase's mux edges in its pre-run against their mean and moves
the placing edge by its phase's lag, so that a skew left in a drawn prescaler cannot shift the
start. Runs ``build/signoff/loop5_*``.

Phase-noise estimate and the kick placement
-------------------------------------------

The phase-noise runs loaded the tank with the whole prescaler, 249 devices, where every other run
on the tank uses its input stages. They now use its bias, its four CML latches and each converter's
coupling capacitor, feedback resistor and first inverter, 53 devices, and the pn bench takes about
a quarter of its CPU (``build/signoff/model5_pn_*``). The slow part of each kick's response was
fitted with a time constant picked from a grid 14.5 % apart, and at ss two grid points tied to the
fifth digit, so that a small change of load tipped the estimate by 0.55 dB. The time constant is
now refined between its neighbours. The estimate moved by -0.21, +0.45 and +0.20 dB at tt, ss and
ff, and phase_error by -0.08, +0.25 and +0.09 deg.

The estimate depends on where in the cycle the kicks fall. Moving the first kick from 0.1 to 0.35
of a cycle moved the ss estimate from -110.46 to -113.31 dBc/Hz (``build/model5/load_a_ss_off35``),
where the prompt part of the response agreed within 0.03 and the fit of the slow part decided the
result. One exponential over a 96 ns run is likely too short for slower states such as the tail
filter's 0.55 to 0.9 µs, but that has not been shown. The estimate therefore carries an uncertainty
of a few dB until the slow part's fit is repaired, and ``signoff/pending`` lists it.

Oscillator bench taking a dying tank as running
-----------------------------------------------

The oscillator bench judged each point by the drift of its zero crossings alone. Run at ss, 1.71 V
and -40 °C, it accepted 25 of its 48 points, among them code 2 at 0.45 V, where a single start
swung 86 mV peak to peak at 20 to 30 ns and 9.5 mV at 70 to 80 ns (``build/vco5/probe5_ss_cold``).
A point now runs only if the tank's differential peak stays above 0.3 V, over the 0.29 V at which
the prescaler's input pairs steer 95 % of their tail at tt and ss, and falls by less than 2 %
between its two read windows. The bench prints the least swing and the stopped points and withholds
its figures if any point stops. At that corner it finds 14 points running and 34 stopped
(``build/signoff/vco5_ss_cold_final1``). A copy with the tail fed 4 µA rang at about 0.1 V, passed
the drift test at 24 points, and failed the swing test at all 48.

The same bench now starts each run at the tank's oscillating common mode and at a varactor gate
level learned from earlier runs, with the first code's bits on from the operating point, and runs
chains that never switch bit 3 after a start. It took 39 % less CPU at every corner beside the old
deck, and no frequency moved by more than 0.27 MHz (``build/signoff/vco5_*_final1``).

Agreement at ff from the reference's coarse edges
-------------------------------------------------

Agreement at ff read 20.65 %, and the settling run at ff read 40 ps of drift. A tight rerun of the
same settling deck at a 50 ps maximum step for the whole 5 µs (``build/loop5/tight_ff``, read by the
bench's own code) read 2.13 % and 0.62 ps. At the 200 ps maximum step the reference buffer's Schmitt
trigger switched inside one or two time points, which put ref_clk's edges about 100 ps early and
scattered them by 31 to 45 ps, and held the lock point 82 ps under the tight run's at tt. The
reference's 1 ns edges are now given as a four-segment PWL whose vertices are breakpoints, so the
solver comes into each switching on a short step, and the waveform is the pulse's own. The bench
reads 2.89, 4.05 and 2.17 % at tt, ss and ff, and 1.62 ps settled at ff, within 1 ps and 0.1 points
of the tight runs at tt and ff. No tight run was made at ss.

The settling run now loads the PFD with the phase-window cell's NOR and inverter input stages and
their wires (``bench/loop_settle_core.sp``) instead of the whole cell, whose window is judged in the
transistor run. The cell cost 7.5 % of the settling run's Newton iterations at ff and about 22 % of
its CPU, less than the 60 % that an earlier note gave. The trigger's edges alone cost 39 % of the
iterations, and the loop bench fell by only 9, 3 and 26 % at tt, ss and ff beside the old bench
(``build/signoff/loop5_*_1`` against ``build/loop5/reftree``).

The transistor run's judged cycles now start 5 and 8 ps under the settled phase error at tt and ss
and 4 ps over it at ff in the sign-off run, and their mean lies 17 and 22 ps under it at tt and ss. The transistor oscillator runs 360
and 460 kHz above the tuning deck's curve at the same vctrl, since the tuning deck loads the tank
with the prescaler's input stages only, and the divided edges come 3 to 4 ps a cycle earlier.

Prescaler bench step timing
---------------------------

The prescaler bench makes ``step`` from transistor copies of the counters' clock buffer, latch and
step gate. With the flops' clock inputs loaded by their bare 12 µm of gate, step came 13 ps earlier
than in the divider bench, and 15 µm matches it within 4 ps (259, 332 and 204 ps against 258, 328
and 205 ps at tt, ss and ff). Without ``rshunt``, gmin stepping at ff put the bias block on another
operating point (0.42 V against 0.54 V on its pfet gates), so the bench keeps the 1 GΩ shunt. The
phase-skew figure first centred the edges on their median, which fails when edges fall either side
of an input crossing, and now takes them about their circular mean. Runs ``build/psc/final2_*``.

Folded resistors lost in extraction
-----------------------------------

Magic 8.3.629 extracted no device at all from a folded res_high_po_0p35, drawn either as a U or as a
four-leg serpentine, and gave no warning. Only a straight body between two heads extracted. The
converters' 30 µm feedback resistors are drawn as two straight 15 µm strips joined in metal1, which
LVS merges into one. Runs in ``build/layout_a``.

MIM bottom plates beside the converter inputs
---------------------------------------------

A first block of the four coupling capacitors brought the latch outputs up on metal3 stubs in a
3.2 µm gap between the plates and broke the bottom plate's spacing to other metal3 (capm.2b in the
kit's deck, capm.11 in Magic). Each output now reaches its own plate on metal2 and rises on a tab at
the plate's corner, with 1.5 µm between the capacitor columns and 4.7 µm between the rows.

Logic rows that share a rail
----------------------------

Rows that share a rail drew their tap contacts where each cell's own width put them, so contacts
from the two rows partly overlapped, which Magic refuses between subcells. Every logic cell is now
a multiple of 0.36 µm wide with its rail contacts on a 0.36 µm grid. Padding the cells to that grid
left 0.375 µm gaps between neighbouring n-implants, which the kit's KLayout deck flagged (nsdm.1)
and Magic did not, so the padding now goes into a diffusion column at the cell's end and the
implants merge. A 0.23 µm metal1 jog beside a 0.26 µm via pad left a notch under the metal1
spacing, and short jogs are now drawn as wide as the via.

Extracting the logic cell with ``ext2spice hierarchy off`` before flattening gave pair01 and
mux_neg 1.5 times their junction area and made ph0 and ph1 look 4.5 ps slower than ph2 and ph3.
The flattened cell gives symmetric areas and a spread of 1.8 ps, so any extraction used for timing
is made from the flattened cell. Runs in ``build/layout_b``.

Prescaler input stages on the extracted netlist
-----------------------------------------------

The model, loop and pn benches load the tank with the prescaler's bias and CML stages alone, taken
from the cell's netlist by schematic device names and checked by a count of 37 and 53 devices. Once
``signoff/esparto.toml`` named the prescaler's layout, every bench received the extraction, which
renumbers the devices and splits their fingers, and all three benches failed. The stages are now
taken by net. A device is kept when every terminal lies in the stages' nets, or in an
extraction-internal net whose other devices lie in them, such as the joint of a converter's two
resistor strips. Capacitors between kept nets stay, and a capacitor to a net outside is tied to
vss. The selection is checked against the schematic's gate width of each transistor kind, its
resistor length and capacitor area, each latch's clock pair and each converter's capacitor,
resistor and first inverter. On the extraction the parts hold 121 and 141 devices with 301 and 359
capacitors, and the model and pn benches took 45 and 63 % more CPU at tt. Runs ``build/fit7``.

Phase-noise estimate on the extracted input stages
--------------------------------------------------

With the extracted input stages on the tank, the pn bench at ff read -112.04 dBc/Hz at 1 MHz, where
the same tree with the prescaler's schematic read -108.37 and a clone of the commit before the
converters were changed -108.39. The fit of the slow part of the kicks' response moved from 10.2 to 12.3 ns and its
share from 0.46 to 0.37, while tt and ss moved by 0.3 dB or less. osc_noise therefore meets its
limit at every corner on a fit that the pending row pn_estimate already doubts. Run
``build/pn8/ff_schematic`` and the sign-off run.

Bank code after a reference loss
--------------------------------

With the reference stopped in lock, reference-lost cleared the sequencer at once, and the clear put
the trial code back to 8. The bank register was held on the synchronised flag, which cannot rise
while the reference clock is stopped, so the first reference edge back loaded code 8 and the
oscillator moved a band in hold. The bank is now parked by a reference-domain flag that is set
without the clock and cleared on it, taken from a late-reference flag that the divided-clock watch
raises one divided edge before the trip, so that a reference edge arriving at the trip cannot load
a code that the clear is moving. The bank is released once reference-lost has cleared and the
restarted sequencer searches, or at once with a manual band. In the logic bench the stops of 9
divided edges and of 10 µs loaded code 8 before and keep code 7 until the new search now; a stop of
8 divided edges does not trip the watch. Yosys gives 4033 cells with 711 flip-flops, four more than
before. Run ``build/s2_w1w2``.

Average-ratio check at the band-edge words
------------------------------------------

The divider model held every block of 1024 divided periods to an average between 26.64 and 27.97,
and locked on the band-edge words 26.640625 and 27.96875 the check fired in 17 and 4 of 64 blocks.
A MASH 1-1-1 gives N = F - (1 - z^-1)^3 r with r in [0, 1), so the counts of any run of periods sum
to the run times F less the change of (1 - z^-1)^2 r across the run, which is under four counts.
The model now checks the word against the band, and holds the sum since the last word change and
each block's sum within four counts of the periods times the word, as the modulator holds it with
its LSB at one. The five periods after a word change are left out, since a new word reaches the
counts through four registers and the counter load. Both band-edge words now lock without an
assertion, and a word one LSB outside either edge is refused. Run ``build/s2_w1w2``.

Modulator's integer part one period early
-----------------------------------------

The modulator's integer part reached the ratio register through two stages and the first
accumulator's carry through three, so at a word change across 27.0 one period took the new integer
with the old fraction's carry and was one count off, a phase step of one oscillator period in lock.
The testbench's channel hop checked only the range of the ratios. A third integer stage aligns the
two, and the hops from 1710.2 to 1784.8 MHz and from 1727.8 to 1728.2 MHz and back now match the
reference modulator edge for edge, where both failed before. Run ``build/s2_mash``.

Oscillator bench on the bias block's current
--------------------------------------------

The oscillator bench fed the tail mirror and the prescaler's input stages an ideal 20 µA and loaded
the tank with a hand copy of the prescaler's input stages from the schematic. It now holds the bias
block on its own supply and takes the prescaler's bias and CML stages from the cell's netlist with
the model bench's selection by net, so under sign-off they come from the extraction. The tail gets
18.78, 17.67 and 18.87 µA at tt, ss and ff, every point still runs, and the least swing falls from
0.93, 0.76 and 1.07 V to 0.87, 0.65 and 1.02 V. The bias block's 32 transistors are evaluated at
every Newton iteration of the 10 ps steps, so the bench takes 3.2 to 3.7 CPU-minutes a corner
against 1.7 to 2.0 before. KLU saved 2 %, and bypass saved 15 % but read the varactor charge as
-36 fF against 964 fF, so neither was kept. Runs ``build/s2_vco``.

Extraction's split fingers in the synthesizer's benches
-------------------------------------------------------

Magic's extraction of the prescaler splits the m = 25 and m = 15 tails into 80 single fingers, 341
transistors against the schematic's 257 devices, and the divider bench on it sat at its CPU cap. The
benches of the whole synthesizer now simulate Magic's extraction with parallel transistors of the
same size and nets merged into one device with m, the drain and source values of a finger drawn the
other way round swapped and the junction values averaged, which leaves 241 devices and every
capacitor. Signoff's pex check accepts it as the project's extraction. On the prescaler bench at
tt, the merged netlist took 53 against 70 CPU-seconds and gave the same figures within 0.04 ps of
skew and 0.01 % of duty. The prescaler's own sign-off keeps Magic's extraction. Runs
``build/s2_merge``.

Highest counting frequency of the prescaler
-------------------------------------------

Swept from 2.0 GHz in steps of 0.2 GHz on the extraction, the prescaler bench counts without error
up to 3.6, 2.6 and 4.4 GHz at tt, ss and ff, and loses swallow steps from 3.8, 2.8 and 4.6 GHz. The
dividers and converters still divide by 4 there, and every wrong period is a requested stretch that
did not happen, 6 of 24 at the first failing point of each corner. A probe at 3.8 GHz at tt found
the cause in the step path: tog rises 212 ps after step but falls 95 ps after it, so adv rises 437
or 367 ps after step, and the next select's flop, clocked by the phase before it, saw adv 88 ps
before its edge after a step that raised tog and missed it. The 2.0 GHz bench keeps a margin of
30 % at ss, so nothing was changed. Runs ``build/s2_psc/sweep_*`` and ``build/s2_psc/probe38``.

Prescaler skew read from the transistor run's pre-run
-----------------------------------------------------

With the redesigned converters, the loop bench's pre-run read the mux edges of the four prescaler
phases spread up to 20 ps about their mean at tt, against 3.4 ps in the prescaler bench. The pre-run
lasts 25 ns and gives one to four mux edges a phase, and because each swallow step moves the select
to the next phase, the phases are visited in turn: at tt the first phase's edges come 6 and 9 ns
after the start and the last phase's four edges last. The figure by phase is therefore also the
tank's and the bias block's settling over the pre-run, and the placement's correction stays, since
it is what the start is judged against. Driven at 1.747 GHz with the tank's 1.07 V common mode and
0.57 V a side, the prescaler bench reads 3.6 ps, and with the common mode alone moved 4.1 ps. That
delay, which follows the select, is not carried by the model's spur and noise rows. Runs
``build/loop6`` and ``build/s2_skew``.

Whole transistor loop off the settling run's lock point
-------------------------------------------------------

The whole transistor loop ran for 64 reference cycles at tt after a -0.498 ns phase step from the
settled point and recovered 274 ps of it, where the model recovered 399 ps, 24 % of the step apart.
Counts and correction signs held on every cycle. The transistor oscillator runs 340 to 350 kHz above
the tuning runs' curve at its own vctrl once the pump is switched on, and within 21 kHz before, so
the whole loop's lock point is not the settling run's. With that offset added to the model, at the
known step and lock point, the run matches to 7.7 ps rms, and a fit of the step and lock point gives
1.4 %. Whether the pump's load on the shared bias or the ripple on vctrl through the varactors sets
the offset has not been found. Run ``build/whole/tt``.

Offset sink fault not caught
----------------------------

A planted fault was to remove the pump's constant offset sink and move the spur row. With the sink's
enable drains sent to the replica in a copy, the model's spur at tt rose from -76.3 to -65.3 dBc and
the spur bench's worst of 8 samples from -75.8 to -55.4 dBc, both inside -40 dBc, because the
pump's mismatch at the landings is 1 to 3 % and the first accumulator's LSB dither spreads the
whole-MHz tones. The planted circuit fault that moves a model row is C1 built with 6 units in place
of 68, which brings the phase margin to 15 to 22°. Runs ``build/i14_faults``.

Oscillator bench's end points
-----------------------------

A sweep of the oscillator bench's deck at nine control voltages, each given the settling time of
the bench's vmid point, read the bench's points within 0.47, 0.80 and 1.87 MHz at tt, ss and ff.
The bench gives the ends of the control range a shorter settling than vmid, and a 1 µs run of codes
0, 1 and 5 at ff and 1.44 V read within 60 kHz of the sweep and 1.0 to 1.8 MHz below the bench,
although each bench point passes its 0.1 MHz drift check. No limit is near (the osc rows keep 26 MHz
or more), but osc_low, osc_high and osc_overlap carry that error. The model's straight lines through
three points a code miss the sweep by up to 3.8, 3.7 and 5.4 MHz between them (case V6). Runs
``build/tuning`` and ``build/i14/settle_ff``.

Logic flow timing
-----------------

The first pass of esparto_digital through the stock OpenROAD flow on sky130hd ended global routing
with -0.57 ns of setup slack at the slow corner (ss_100C_1v60 with the 5 % derate). The worst path
ran from modulator_word, which is loaded on the falling edge of div_clk, through the first
accumulator's 22-bit adder to mash.first_sum, so it has half of the 12 ns period, and the platform's
adder map builds that adder from full-adder cells that repair could not speed up enough. With
SWAP_ARITH_OPERATORS and OPENROAD_HIERARCHICAL the flow picks a faster architecture for each
critical adder, and the path ends with 0.63 ns to spare. The reference side's re-search trip, a
28-bit subtraction, an addition, an absolute value and a compare in one reference cycle, then ended
global routing at -0.28 ns, because repair had stopped at zero slack before the routed parasitics
were known. SETUP_SLACK_MARGIN = 0.3 makes repair aim above zero, and the routed design meets
timing at both corners. Registering the word's change one cycle ahead of the trip would give that
path real margin for one reference cycle of re-search delay, and has not been done. Runs
``build/flow``.

Logic flow CPU
--------------

The flow bench takes about 52 CPU-minutes against its 10, 35 of them in detailed routing, which
leaves about 2,400 violations after its first pass and needs several more to reach 0, although
global routing uses 18 % of the tracks. At 30 % utilisation and a placement density of 0.45 in place
of 40 % and 0.60, global routing needed the same extra iterations and the flow took the same CPU
(19 minutes on 4 cores). Runs ``build/flow`` and ``build/flow_pd``.

Three more trials, each a whole flow in its own folder beside other work, changed little. Repair
aimed at 0.1 ns and 5 % of the violating endpoints in place of 0.3 ns and all of them took 43
CPU-minutes, 27 of them in detailed routing, with 0.48 ns of setup and 0.02 ns of hold slack left,
against about 51 for the flow as built when run alone. Detailed routing's spread between runs is of
that size, since its first pass leaves 2,400 violations either way and a last pass on 12 stubborn
ones alone takes 8 to 9 CPU-minutes, as does pin access. OpenMP threads that sleep rather than spin
(OMP_WAIT_POLICY=PASSIVE, 4 threads) left detailed routing at 27 CPU-minutes. Yosys with abc and
without the swapped adders gives 4,392 cells in place of 5,059 but ends clock-tree synthesis at
-5.74 ns of setup slack. The flow was then given as many threads as nproc reports, to shorten its
wall time once the corner benches have ended, but sign-off sets OMP_NUM_THREADS=1, which nproc
follows, so in sign-off it runs on one thread. Runs ``build/flowexp/margin``,
``build/flowexp/passive`` and ``build/flowexp/plain``.

Logic power at its own activity
-------------------------------

The flow's first power report, 12.70 mW, used OpenSTA's default activity of 0.1 on every input and
propagated it through every register, so the command word and the register bus, which a locked
synthesizer holds still, toggled at 6.4 MHz a bit, and the gates took 8.20 mW of it. With the
analog 11.77 mW the goal of 20 mW was missed by 4.47 mW. The power step now reads the logic's own
switching from the model's lock run at tt on a fractional channel (1747.4 MHz), dumped over 1024
reference cycles from 1024 cycles after the lock flag (``make activity``). OpenSTA's read_vcd finds
only the ports in a dump of the RTL, since Yosys flattens the logic, so ``flow/flop_activity.py``
takes each of the 715 flip-flops back to its RTL register bit by its instance name and sets its
activity and duty, and OpenSTA propagates the rest through the gates. On the routed design in
``build/flow`` that gave 5.74 mW: 1.96 mW in the clock tree, 2.02 mW in the flip-flops, almost all
of it their clock pins, and 1.77 mW in the gates. The default-activity figure is still written, to
``power_default.rpt``, for comparison.

Finer deciding windows and the tail-filter bypass
-------------------------------------------------

The bias wait fell from 320 to 64 reference cycles (5 to 1 µs), since the oscillator's tail filter is
now bypassed while the bias settles, and the search's first window opens 64 cycles after the bypass
opens. The two deciding windows count 512 cycles, so a count is about 3.4 MHz and the landing at ss
narrowed from ±19.8 to ±16.4 MHz of the chosen code's vmid frequency. The direction windows count
256. Three things failed on the way:

- The logic bench's forced tank put codes one deciding count apart, where the direction windows see
  half a count, so a neighbour could be judged on the wrong side and the search landed one code off
  at 4 of 8 targets. The forced codes are now two counts apart, one direction count, and the cases
  at M ± 1 keep the deciding windows' one-count test.
- At 512 cycles three counts is only 10 MHz, and the unit testbench's target 14 MHz below code 15
  faulted. The end-code limit is now six counts, the same 20 MHz as before.
- At ss the model's lock time rose from 64.3 to 69.3 µs with 512-cycle deciding windows and a 1 µs
  wait. Settling later windows for 32 cycles in place of 64 brought it to 67.2 µs. What remains is
  the R1 C1 tail after closing. Deciding windows of 384 cycles gave 62.2 and 64.4 µs at the ss
  landings, and 256 cycles 57.3 and 58.2 µs, but with 256 cycles the landing above code 2 at ss lies
  past the top of that code's curve (below).

Runs ``build/h3``.

Tuning fit from nine control voltages
-------------------------------------

The model's tank was a quadratic through three control voltages a code. It read 66 to 75 MHz/V
around vmid at tt where the oscillator gives 84 to 90, and put the ss landings above vmid at 1.27 to
1.29 V with 15 to 22 MHz/V, while the curve at ss peaks near 1.33 V, about 20.5 MHz above vmid, and
gives 9 to 16 MHz/V there. Each swept code (0, 5 and 15) is now fitted through nine control voltages,
spaced closest at the ends where the curve bends hardest, by a monotone piecewise cubic, and a
landing's gain is that curve's slope. Evenly spaced points put the top point past the peak at ss
and missed the gain by up to 2.1 MHz/V against a 25 mV sweep of code 4; the end-weighted spacing
misses by 0.8 MHz/V. Codes 0, 7 and 15 missed the in-band codes by 0.22 to 0.31 MHz on the
datasheet's sweeps, and codes 0, 5 and 15 by 0.16 to 0.17 MHz. The model bench checks the fit at
the lowest and highest landings on points 40 mV either side that the fit did not use: the worst
miss over the runs was 0.33 MHz and 3.1 % in slope.

With this fit, the landing above code 2 near 1784.8 MHz at ss needs 20.8 MHz above vmid with
256-cycle windows, past the curve's peak, so the loop could not lock there. With the 512-cycle
deciding windows every landing is reached. Runs ``build/h4``.

Pump code from the pull
-----------------------

With one pump code the loop-gain spread over the channels and landings was 1.23, 2.58 and 1.58 to 1
at tt, ss and ff on the new fit and 512-cycle windows, with bandwidth from 116 to 307 kHz. A first
table indexed by the pull alone (scaling the pump up to 13/8 far below vmid) took the ss landings
below vmid to 494 kHz, because the gain falls below vmid at ff only and above vmid at ss only; no
table indexed by the pull alone serves both corners. The code that the search finds marks the
tank's corner (the in-band codes are 2 to 6 at ss, 5 to 8 at tt and 9 to 13 at ff), so past 8 MHz
either side of vmid the chosen code picks the scale: above vmid 12/8 of the base at codes 0 to 4,
10/8 at 5 to 8 and the base at 9 and up, below vmid 10/8 at 9 and up, and the base elsewhere, from a
base of 4. Without the below-vmid step, peaking at ff was 2.011 dB at the landing below code 12
(Kvco 54 MHz/V, 174 kHz). Runs ``build/i15``.

Frequency steps in the settling run
-----------------------------------

The settling run now steps the command word by a channel (200 kHz) and, 2 µs later, by 8 MHz more.
The first comparison read the oscillator's frequency from vctrl through the corner's tuning curve
and compared it with the model's frequency-step response in blocks of 8 reference cycles. For the
channel step it read 20.3 % at tt and 12.6 % at ss, because the oscillator's frequency wanders by 10
to 15 kHz from block to block with the modulator's pump charge. The comparison now takes the
divided edges' phase less the modulator's phase against the model's frequency error integrated into
phase, which the edges read to about 1 ps, and the channel step reads 2.8 to 8.1 %. A tuning point
measured where the 8 MHz step lands moves the settling run's oscillator near the lock point, by
+1.3 % in Kvco at tt and -4.3 % at ff. Runs ``build/h5``.

Tail filter bypassed during the bias wait
-----------------------------------------

The tail filter's resistor is now 1 MΩ of res_high_po (0.35 by 940 µm) with the same 17 pF, a time
constant of 17.6, 22.1 and 13.4 µs at tt, ss and ff and 20.7 µs at ss and -40 °C, about 25 times the
old 0.55 to 0.9 µs. An nfet of 4 by 0.15 µm across the resistor, on while bypass is high, brings it
to 71 to 180 ns, so the tail settles within 0.9 µs of the bias block's start. When bypass falls the
frequency moves by +0.04 to +0.11 MHz and is within 0.1 MHz of its final value in the first window
after the fall, and the switch's charge leaves -0.09 to -0.46 mV on the tail gate. The bias block's
share of the phase noise at 1 MHz fell from -114.6 to -142.3 dBc/Hz at tt. Runs ``build/h1/vco5_*``,
``build/h1/vco3_ss`` and ``build/h2/final7_new_*``.

Start-up at ss and -40 °C
-------------------------

At ss, -40 °C and 1.71 V the oscillator on the bias block's 11.7 µA stops at 99 of the bench's 112
points. A low-Vt pfet pair switched onto the tank through transmission gates never started, because
the gates have no overdrive at mid-rail there and act as tens of kΩ in series with the pair's gate
capacitance. A cross-coupled pair of 2 × 120/0.35 µm fed from vdd only while bypass was high started
code 15 at 0.45 V within 12 ns, but 74 of 112 points died once it turned off, and it lowered every
frequency by about 4.4 % at tt and raised the tail gate's gain from -218 to -818 MHz/V. The core's
pfet threshold of 0.92 V and nfet threshold of 0.80 V together exceed the supply at that corner, and
code 15 died from a 0.6 V swing even with 140 tail units (1.6 mA), so an aid that acts only at rest
cannot hold it. Neither pair was kept. Runs ``build/h1/scratch``, ``build/h1/vco_ss_cold``.

Split varactor
--------------

Two varactor halves with gates at 0.65 and 0.74 vdd took the spread of the gain at the landings from
2.07 to 1.20 at ss, but from 1.18 to 1.79 at tt and from 2.23 to 6.13 at ff, where the low landings
fell to 14 to 29 MHz/V. Halves at 0.55 and 0.75 vdd gave 1.19, 1.86 and 1.98. The C-V step moves with
the corner, so the low landings carry the gain at ss and the high ones at ff. A gate bias that
follows the pfet threshold would track it, but a pfet diode in the gate divider would put its flicker
noise on the varactor gates at about 80 MHz/V, and it was not tried. The split was not kept, and the
pump code follows the pull and the chosen code instead. Runs ``build/h1/vco4_*``,
``build/h1/scratch/flat_*``.

Oscillator bench at seven control voltages
------------------------------------------

The oscillator bench now runs every code at seven control voltages, to give the gain at both landing
extremes of every in-band code, which took it from about 5 to 8 to 10 CPU-minutes a corner. With the
end points' shorter settling at the second and sixth points, code 15 at 0.585 V drifted 0.102 MHz at
ss, so every inner point uses vmid's settling. Runs ``build/h1``.

Slow nodes in the phase-noise estimate
--------------------------------------

The estimate took every device's baseband noise through the mean of the kicks' impulse sensitivity.
That mean came mostly from the slow part of each kick's response, fitted by one exponential over
96 ns, so kicks from 0.1 and 0.35 of a cycle gave -110.46 and -113.31 dBc/Hz at ss. Each slow node's
share (the tail gate, each varactor gate, the pairs' supply) is now its static sensitivity, from a
run that steps each node on the kicks' time grid, times its ``.noise`` density, with the tail
transistor's own noise referred to its gate. The kicks weight only the white noise, through the
prompt part of their response.

The kicks were planned on the channel's period. At ss the oscillator ran 0.33 to 0.38 % slower, so
every tenth kick fell back near an earlier kick's phase, and on a split-varactor schematic the two
placements differed by 0.41 to 0.61 dB. Stepping the samples evenly through 0.9 of a cycle in time
order gave 0.98 dB at ss, because the slow part's fundamental then followed time, and subtracting
the slow nodes' phase from the kicks' response left a ramp at ss. Both were taken back. The kicks are
now planned on the period of a 40 ns run at the chosen code and control voltage, and the placements
agree within 0.07 dB at every corner, before and after the bypass.

At ff a buffer nfet that was off gave NaN in its channel generator, while its whole density and its
1/f generator were finite, and the bench stopped. The bench now requires finite values only in the
columns it reads. Runs ``build/h2``.

Tank curve read before the varactor gates settled
-------------------------------------------------

The model bench read each tuning point over ten cycles from 6 ns, with vctrl driven through 1 kΩ
alone. At the tank's start its common mode steps, the step couples through the 2.9 pF capacitors onto
the varactor gates, and the gates recover with a time constant of about 20 ns at ss. Code 4 at ss and
0.855 V read 37.7 MHz above 1700 MHz at 10 ns and settled at 35.5 MHz from about 100 ns. Through 1 kΩ
without the filter's C3 the varactors' charge at twice the oscillator frequency also rode on vctrl
and moved code 4 at ss and 0.94 V by 1.0 MHz. The deck now holds vctrl with the filter's C3, reads
each point over 14 cycles from 80 ns, and fails a point that moved by 0.1 MHz or more from the
14 cycles read from 70 ns. In the sign-off run the worst move was 0.038, 0.067 and 0.005 MHz at
tt, ss and ff.

The lighter load was checked, in runs outside sign-off that were not kept, against the top level's loads at code 7 at tt, code 4 at ss and code 8
at ff, three control voltages each: esparto_divider with the prescaler's extraction and the counters
at a ratio of 27, the buffer into 200 fF a side, the bias block with the pump itself on iref, and
vctrl held by the whole filter from a source at its input, run for 190 ns. The deck's input stages
with C3 read within 0.23 MHz of those runs and gave the same slopes within 1.2 %. Most of the
difference is the 1 to 3 mV that vctrl's leakage (about 0.18 µA at ss, 85 °C) drops across R3 in the
runs held by the filter, because the mean vctrl then sits below the source. The load on iref made no
difference. These runs gave code 8 at ff 1798.5 MHz at vmid and 59.5 MHz/V between 0.73 and
0.79 V, against 1799.2 MHz and 64 MHz/V on the earlier deck.

The model bench also judged the loop only at the two extreme landings of three channels, where a
count either way moved the pump code only at the extremes. It now judges every code whose landing
range (half a band step and one count either side of its vmid frequency) holds channels, at pulls
0.5 MHz apart, each at every pump code that a miss of whole counts within one count of the pull
gives. The fit is checked on pairs of points 40 mV either side of the lowest and highest landings
and of the points that set each worst figure, which the fit did not use.

With the settled curve and the new judging, in runs of the model bench outside sign-off on the
sign-off netlists, the pump rule that scaled the base above 8 MHz by 12/8 at codes 0 to 4 and 10/8
at codes 5 to 8, and below -9 MHz by 12/8 at codes 9 and up, missed two rows. At ss a miss of three counts
(10.2 MHz) comes from a pull of 6.8 MHz, where code 4's gain is still 82 MHz/V, and 12/8 gave
322.3 kHz. At ff the landings of code 8 reach 14.6 MHz below vmid at 54 MHz/V, but code 8 sat under
the fast codes and kept the base, with 2.09 dB of peaking, and 12/8 at code 9 from a pull of
-7.0 MHz gave 306.2 kHz.

The rule now places its bounds at 8.5 MHz, 2.5 counts, so that a step acts on a pull that can read
a count either way of it, and takes 10/8 of the base above vmid at codes 0 to 4 and below vmid at
codes 8 and up, and the base elsewhere. The gain at ff falls by about a fifth across a count below vmid, and 10/8 keeps the
loop gain inside the rows on both sides of the bound. A first version without a further step took a
word moved outward from the low landing of code 12 at ff, at 34.5 MHz/V, to 2.35 dB of peaking,
where the earlier rule gave 2.08 dB, both in runs outside sign-off. Past 12 MHz below vmid codes 9
and up now take 12/8; in the sign-off run that case gives 2.02 dB (review_x1 in
``signoff/pending``). The same step at code 8 took its lowest landings at tt to 283.6 kHz outside
sign-off, so code 8 stops at 10/8. In the sign-off run the rows hold at every corner: bandwidth
204.5 to 251.1, 160.3 to 257.0 and 194.7 to 285.8 kHz and peaking 1.34, 1.30 and 1.84 dB at tt,
ss and ff, with loop-gain spreads of 1.22, 1.65 and 1.57 to 1. The search's lock time at ss is
65.59 µs on the settled curve under the new rule and, outside sign-off on the same netlists, under
the earlier one; the last sign-off run on the earlier deck gave 64.85 µs, so the change comes from
the settled curve (1.1 %). The deck's longer runs
took the model bench from about 3 to about 10 CPU-minutes a corner in sign-off (cpu_budget).

Hold slack lost in detailed routing
-----------------------------------

With the sequencer's new pump rule the routed logic ended at -0.026 ns of hold slack at the slow
corner, from the fcw[19] input through its input buffer and a mux to word_valid[19], where the
capture clock arrives 1.15 ns after the port's 0.5 ns input delay. Repair after global routing had
found no hold violation within its 0.1 ns margin, so detailed routing's parasitics took about
0.13 ns from that path. HOLD_SLACK_MARGIN = 0.2 makes repair insert 80 hold buffers at clock-tree
synthesis where it had inserted 20, and the routed logic then holds 0.313 and 0.197 ns at the slow
and fast corners with setup slack of 0.751 ns. Runs of the flow bench in sign-off (``.ci/run``) and
on its own (``signoff sim``).
