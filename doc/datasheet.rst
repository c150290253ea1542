esparto-synth datasheet
=======================

esparto-synth is a fractional-N frequency synthesizer for the transmit LO of a DCS-1800 handset, in
SKY130 at 1.8 V. A 64 MHz reference and a 27-bit command word set the output anywhere from 1.705 to
1.790 GHz in steps of 15.26 Hz, which covers channels 1710.2 to 1784.8 MHz. A MASH 1-1-1 modulator
clocked by the divided clock sets the ratio 4P + S (23 to 31) each period, where a phase-switching
prescaler divides the oscillator by 4 with one swallowed cycle for each select step and TSPC counters
divide its output by P (5 to 7) with S (0 to 3) steps. The complementary LC oscillator covers the
band with a 4-bit capacitor bank, which the logic chooses by a binary search of counted windows
after enable, and the third-order loop filter is on chip. The coil is outside the IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
   * - Supply
     - 1.71 to 1.89 V (1.8 V ±5 %)
   * - Temperature
     - -40 to 85 °C
   * - Reference
     - 64 MHz square wave with 1 ns edges through 50 Ω
   * - Output
     - 1.705 to 1.790 GHz, differential, full swing into 200 fF per side
   * - Tank coil
     - 4 nH, Q 10, between outp and outn
   * - Logic
     - sky130hd cells, ref_clk 64 MHz, div_clk up to 80 MHz during a search

On slow silicon at -40 °C and 1.71 V the oscillator does not start, so the synthesizer does not work
there.

The sign-off corners are tt (1.8 V, 27 °C, typical passives), ss (1.71 V, 85 °C, high resistance
and capacitance) and ff (1.89 V, -40 °C, low resistance and capacitance).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_in
     - in
     - 64 MHz reference
   * - lo_p, lo_n
     - out
     - differential LO to the mixer
   * - outp, outn
     - analog
     - tank nodes, to the external coil
   * - rst_n
     - in
     - asynchronous reset of the logic, active low
   * - enable
     - in
     - starts the bias wait, the bank search and the loop, combined with the register enable
   * - fcw[26:0]
     - in
     - command word: 5 integer bits and a 22-bit fraction of the ratio to 64 MHz, from 26.640625
       to 27.96875
   * - reg_addr[3:0], reg_wdata[15:0], reg_write, reg_rdata[15:0]
     - in, in, in, out
     - register port, synchronous to ref_clk, reads combinational on reg_addr
   * - lock
     - out
     - set after 768 unbroken reference cycles with every PFD pulse inside the lock window
   * - fault
     - out
     - a refused word, an end code that misses, a lock timeout, or a lost reference or divided clock
   * - vdd, vss
     - supply
     - 1.8 V and ground

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Field
     - Bits
     - Reset
     - Meaning
   * - 0x0
     - control
     - enable, manual, restart, manual code
     - 0, 1, 2, 7:4
     - 1, 0, 0, 8
     - register enable; manual band without a search; a 1 starts a new search (reads 0); bank
       code in manual band
   * - 0x1
     - pump
     - icp, fixed
     - 3:0, 4
     - 4, 0
     - pump current code, 2.5 µA a step, the base that the pull scales; 1 holds the pump at icp
   * - 0x2
     - search window
     - M
     - 11:0
     - 512
     - reference cycles of the two deciding windows, the direction windows counting M/2; at least 16
   * - 0x3
     - threshold
     - threshold
     - 15:0
     - 448
     - re-search threshold on the word change since the search, in steps of 15.625 kHz (7 MHz)
   * - 0x4
     - reach
     - reach
     - 15:0
     - 1024
     - the pump's worst-corner reach from vmid in the same steps (16 MHz)
   * - 0x5
     - lock detection
     - run length, loss count
     - 11:0, 15:12
     - 768, 4
     - clean reference cycles needed for lock; consecutive wide pulses that drop lock
   * - 0x6
     - status (read)
     - flags, state, search window, counting, bank
     - 4:0, 7:5, 10:8, 11, 15:12
     - 0x01 (hold), 0, 0, 0, 8
     - lock, fault, hold, reference lost, divider lost; 0 idle, 1 bias, 2 search, 3 closing,
       4 lock watch, 5 locked, 6 fault, 7 reference lost; window 0 to 4; counting; bank code
   * - 0x7
     - search result (read)
     - chosen code, pump code, miss
     - 3:0, 7:4, 15:8
     - 8, 4, 0
     - code chosen by the last search; pump code in use; signed count less M, limited to ±127
   * - 0x8
     - fault cause (write 1 to clear)
     - word refused, end code, lock timeout, reference lost, divider lost
     - 4:0
     - 0
     - sticky record of each cause

Other addresses read 0.

Operation
---------

After enable the logic holds the oscillator's tail filter bypassed for a 1 µs bias wait, then opens
it and searches the bank with the loop held: the PFD is in reset, R1 is shorted and the filter sits
at vmid. Each window counts divided edges against the reference with the modulator running, so a
window of M cycles expects exactly M edges at the right code. Three direction windows of 256 cycles
are followed by two deciding windows of 512, the last of which keeps the nearer of the last two
codes. The loop then closes, and lock is declared after 768 unbroken reference cycles. In lock the
pump code follows the pull, the target less the chosen code's vmid frequency: past 8.5 MHz above
vmid it is 10/8 of the base at codes 0 to 4, past 8.5 MHz below vmid 10/8 at codes 8 to 15, past
12 MHz below vmid 12/8 at codes 9 to 15, and the base elsewhere. A word moved by more than the
re-search threshold, or past the chosen code's reach, starts a new search. If 8 divided edges pass without a reference edge, lock is dropped, the
loop is held and fault is set; the bank stays parked until the restarted search, which begins after
16 good reference cycles.

.. figure:: lock_transient.png

   Oscillator frequency, vctrl and bank code from enable at tt for 1747.4 MHz, from the loop model
   around the RTL with the model bench's tt parameters (``model/params_tt.txt``, ``make lock-plot``).
   The 1 µs bias wait with the tail filter bypassed, the five search windows (settling light,
   counting dark), the loop closing at 27.6 µs and the lock flag at 47.8 µs are marked. The lowest
   panel gives the frequency error after closing, per reference cycle and as its 256-cycle mean,
   which stays within 1 kHz from 57.5 µs.

Performance
-----------

Every row of the specification at the three sign-off corners. The figures come from the sign-off
run (``signoff run signoff/esparto.toml`` and ``signoff run signoff/esparto_prescaler.toml`` in
``.ci/run`` on a clean clone). The source column says whether a figure comes from the loop model
fitted to block simulations at its corner, from ngspice on the schematic (with the drawn prescaler's
extraction where the prescaler takes part), or from the extracted layout. Phase noise and phase
error are estimates from simulated impulse sensitivities and device noise. A figure marked missed
is listed in ``signoff/pending`` with its analysis and attempts.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 12 12 32

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source, bench
   * - Lowest frequency, 16 codes, vctrl 0.45 V to vdd - 0.45 V
     - ≤ 1.705 GHz
     - 1.560 GHz
     - 1.481 GHz
     - 1.647 GHz
     - schematic with the bias block and the extracted prescaler's input stages, vco
   * - Highest frequency
     - ≥ 1.790 GHz
     - 1.964 GHz
     - 1.879 GHz
     - 2.059 GHz
     - as above, vco
   * - Least overlap of adjacent codes
     - ≥ 1 MHz
     - 33.3 MHz
     - 27.1 MHz
     - 37.7 MHz
     - as above, vco
   * - Count errors, 9 ratios and 81 transitions at both arrivals, 2.0 GHz
     - 0
     - 0 of 176
     - 0 of 176
     - 0 of 178
     - extracted prescaler, schematic counters, divider
   * - Prescaler periods of the wrong length, every step pattern, 2.0 GHz
     - 0
     - 0 of 73
     - 0 of 73
     - 0 of 73
     - extracted layout, prescaler
   * - Closed-loop bandwidth over channels and landings
     - 120 to 300 kHz
     - 204.5 to 251.1 kHz
     - 160.3 to 257.0 kHz
     - 194.7 to 285.8 kHz
     - model, model
   * - Phase margin
     - ≥ 55°
     - 70.6°
     - 71.2°
     - 65.5°
     - model, model
   * - Closed-loop peaking
     - ≤ 2 dB
     - 1.34 dB
     - 1.30 dB
     - 1.84 dB
     - model, model
   * - Integrated phase error, 10 kHz to 32 MHz [#skew]_
     - ≤ 2° (stretch 1.5°)
     - 0.93°
     - 0.89°
     - 0.66°
     - model with the estimated oscillator noise, model
   * - Worst fractional spur, the corner's pump mismatch [#skew]_
     - ≤ -40 dBc
     - -73.5 dBc
     - -75.4 dBc
     - -72.5 dBc
     - model, model
   * - Worst fractional spur, 8 mismatch samples [#skew]_
     - ≤ -40 dBc
     - -73.6 to -73.1 dBc
     -
     -
     - model, spur
   * - Enable until the frequency, averaged over the 256 reference cycles centred on each cycle,
       stays within 1 kHz, bank search included
     - ≤ 70 µs
     - 57.5 µs
     - 65.6 µs
     - 47.6 µs
     - model, model
   * - Oscillator phase noise at 1 MHz
     - ≤ -110 dBc/Hz (stretch -115)
     - -121.6 dBc/Hz
     - -121.4 dBc/Hz
     - -124.3 dBc/Hz
     - schematic with the extracted prescaler's input stages, estimate, pn
   * - Supply power of the analog blocks in lock, mixer load included
     - ≤ 20 mW at tt
     - 11.68 mW
     -
     -
     - schematic with the extracted prescaler, loop (transistor run)
   * - Drift of the mean phase error over the last two windows of 64 cycles
     - ≤ 50 ps
     - 9.9 ps
     - 28.6 ps
     - 1.5 ps
     - schematic, loop (settling run)
   * - Divided periods with a wrong count, transistor run
     - 0
     - 0 of 10
     - 0 of 10
     - 0 of 10
     - schematic with the extracted prescaler, loop (transistor run)
   * - Corrections of the wrong sign, transistor run
     - 0
     - 0 of 10
     - 0 of 10
     - 0 of 10
     - schematic with the extracted prescaler, loop (transistor run)
   * - Model against the settling run on a phase step
     - ≤ 20 %
     - 3.20 %
     - 3.55 %
     - 2.24 %
     - schematic and model, loop
   * - Failed cases of the logic bench, 32 cases
     - 0
     - 0
     -
     -
     - RTL and model, logic
   * - Unknown outputs after reset, 12 states
     - 0
     - 0
     -
     -
     - RTL, reset
   * - Violations after detailed routing
     - 0
     - 0
     -
     -
     - routed logic, flow
   * - Worst setup and hold slack, slow and fast corners, 5 % derate
     - ≥ 0 ns
     - 0.751, 0.197 ns
     -
     -
     - routed logic on the flow's extraction, flow
   * - Power of the routed logic, both clocks at 64 MHz, activity of the model's lock run
     - (stretch, no limit)
     - 6.30 mW
     -
     -
     - routed logic, flow
   * - Analog power and the logic's (goal)
     - ≤ 20 mW
     - 17.98 mW
     -
     -
     - loop and flow

.. [#skew] These figures leave out the prescaler's select-phase skew, which adds a fractional spur
   and phase error (phase_skew in ``signoff/pending``).

Every row is met at the three sign-off corners. The loop's range of gain is set by the search's landings, and the
pump code that follows the pull and the chosen code keeps the loop gain within 1.22, 1.65 and 1.57
to 1 over every channel and landing at tt, ss and ff. The tail filter is bypassed during the bias
wait and runs at 13 to 22 µs after it, so the bias block gives 0.27 to 0.41° of the phase error.
The logic's power is OpenSTA's estimate with the switching of the model's lock run at tt. The logic
is timed at ss, 1.60 V, 100 °C and ff, 1.95 V, -40 °C, beyond the operating range, because the kit
has no Liberty at 1.71 V. The figures still open, a word moved from a worst landing and the lock
time's margin at ss among them, are in ``signoff/pending``, with the crossings of the operating
range, where on slow silicon at -40 °C and 1.71 V the oscillator fails to start.

.. figure:: tuning_curves.png

   Oscillator frequency against vctrl over the pump's compliance for the 16 bank codes at tt, ss
   and ff, on the schematic with the bias block and the drawn prescaler's extracted input stages on
   the tank, with the band shaded. The lines are the oscillator bench's deck run at nine control
   voltages on the sign-off run's netlists and models (``make tuning-plot``), and the dots are that
   run's own oscillator bench points.

.. figure:: phase_noise_tt.png

   Phase noise by source at tt, an estimate from simulated sensitivities and device noise: the
   model bench's sources from the sign-off run, with the bias block's part of the oscillator's
   curve from the same run's pn bench drawn as its own source (``model/plot_noise.py``).

Prescaler
---------

The prescaler is the one drawn block. It holds a CML divide-by-2, a quadrature divide-by-2 of two
cross-clocked CML latches, four CML-to-CMOS converters and a 4:1 mux whose select is retimed so that
it moves only while both the outgoing and the incoming phase are high. On Magic's extraction at
2.0 GHz it draws 1.78 mA at tt, its phases keep a duty cycle of 49.5 to 50.9 % over the three
corners and the four crossings of supply, temperature and passives, and it counts up to 3.6, 2.6
and 4.4 GHz at tt, ss and ff. It is 82.8 by 27.0 µm (2237 µm²), with no error in the kit's KLayout
deck or Magic's full rules and an LVS match of all 257 devices.

.. figure:: prescaler_layout.png

   Prescaler layout (``layout/esparto_prescaler.tcl``).

Changes from the published design
---------------------------------

The design ports the synthesizer of "Sigma-Delta Dithering Based Frequency Synthesis and
Modulation for DCS-1800" (O. Atasoy, M.S. thesis, Boğaziçi University, 2009) from a 0.18 µm process
to SKY130, with these changes:

- The reference is 64 MHz instead of 26 MHz. The published modulator's average ratio could move by
  only one reference frequency, 26 MHz, against a band of 85 MHz. At 64 MHz the average ratio runs
  from 26.64 to 27.97 over two integer parts, the instantaneous ratio stays at 31 or below, and the
  modulator's swing spans the band.
- A 4-bit capacitor bank, chosen by a counted binary search after enable, was added, because the
  process and temperature corners move the tank by more than the varactor's range.
- The loop filter was moved on chip. The published design set the PFD and pump gain to 1 mA/2π and
  left its largest capacitor off chip; here the pump runs at about 13 µA, so the largest
  capacitor is 124 pF of MIM capacitance.
- The phase select is retimed in the prescaler, so that the select moves only while both phases
  are high and a phase step cannot glitch the counters. The published design's miscounts came from
  its select path and the counter that drove it (sections 4.11 and 4.12 of the thesis).
