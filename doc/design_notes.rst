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
