# esparto-synth

esparto-synth is a fractional-N frequency synthesizer IP for the transmit LO of a DCS-1800 handset,
designed at transistor level in SKY130 for 1.8 V ±5 % and -40 to 85 °C. It ports a published
0.18 µm design, in which a third-order MASH modulator dithers a phase-switching prescaler and TSPC
counters around a complementary LC oscillator. A 64 MHz reference and a command word with a 22-bit fraction set the
output anywhere from 1.705 to 1.790 GHz, which covers channels 1710.2 to 1784.8 MHz, into a mixer
load of 200 fF per side.

```
 ref_in ─► refbuf ─► PFD ─► CP ─► filter ─┬─► VCO (coil outside) ─┬─► buffer ─► lo_p / lo_n
                     ▲      ▲ hold, icp   │   ▲ bank[3:0]          │
                     │      │             │   │                    ▼
                     │     logic (ref_clk and div_clk domains)     CML ÷2 ─► CML quad ÷2 ─► 4:1 mux (retimed)
                     │      ▲ fcw, enable, register port           │                              │
                     └──────┴── div_clk ◄── TSPC program / swallow counters ◄── P, S ◄───────────┘
```

The prescaler divides the oscillator by 4 into four quadrature phases, and each swallow step moves
the 4:1 select one phase later, which stretches one prescaler period by one oscillator cycle. The
program counter divides the mux output by P (5 to 7) and the swallow counter issues S (0 to 3)
steps, so the instantaneous ratio is 4P + S, from 23 to 31. The modulator, clocked by the divided
clock, sets P and S each period so that the average ratio equals the command word.

The logic (`esparto_digital`) starts the synthesizer from enable with the oscillator's tail filter
bypassed (bypass high), so the bias settles in a 1 µs wait, then opens the bypass and lets the
filter's long time constant take over for 1 µs more before the first window counts. The search runs
with the loop held: hold puts the PFD in reset, shorts R1 and ties the filter to vmid, and each
window counts divided edges against the reference with the modulator running. A 4-bit binary search
is followed by a fifth window that keeps the nearer of the last two codes. The first three windows
count 256 reference cycles and only choose a direction, so each ends as soon as its count runs three
edges ahead of or behind the cycles counted, which the modulator's wander of about 1.3 edges cannot
overturn. The two deciding windows count 512 cycles, so a count is about 3.4 MHz and the landing lies
within half a band step and 3.4 MHz of the chosen code's vmid frequency. The loop then closes, and
lock is declared after 768 unbroken reference cycles, about three R1 C1 time constants, in which the
phase-window cell saw no PFD pulse wider than its window. A run of 256 cycles declared lock while the
loop's frequency tail was still tens of kHz off. Lock must come within 4095 reference cycles (64 µs)
of closing. A word moved by more than the re-search threshold, or past the chosen code's reach,
starts a new search.

Once the loop has closed, the pump code follows the pull, the target less the chosen code's vmid
frequency, which the logic takes from the deciding window's miss and the word's change since the
search and recomputes at every accepted word. Near vmid the pump runs at its base code (4 at reset).
The oscillator's gain falls above vmid at ss and below it at ff, and a slow tank is found at a low
code and a fast one at a high code, so past 8.5 MHz above vmid the pump runs at 10/8 of the base at
codes 0 to 4, past 8.5 MHz below vmid at 10/8 at codes 8 to 15, and past 12 MHz below vmid at 12/8
at codes 9 to 15. The bounds sit at 2.5 counts, because the pull taken from a miss in whole counts
can read a count either way, and 10/8 keeps the loop gain inside the rows on both sides of a bound.
Setting the register's fixed bit holds the pump at its base.

## Results

The datasheet, `doc/datasheet.rst`, gives the IP's ports, registers, operating conditions and every row
with its plots. Every figure is from ngspice on the kit's models, either on the schematic with estimated wire loads
and the prescaler's extracted layout in place of its schematic, or from the real-number model fitted
to block simulations at the same corner, as the Source column says. Phase noise and phase error are estimates from simulated impulse sensitivity and
device noise. Unless a row says otherwise, the figures come from `signoff run signoff/esparto.toml`
in a clean clone with an empty HOME (`.ci/run`, the sign-off run below).

| Row | Figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|---|
| osc_low | lowest frequency, 16 codes, vctrl 0.45 V to vdd - 0.45 V | 1.560 GHz | 1.481 GHz | 1.647 GHz | at most 1.705 GHz | schematic with the bias block and the extracted prescaler's input stages, vco |
| osc_high | highest frequency | 1.964 GHz | 1.879 GHz | 2.059 GHz | at least 1.790 GHz | as osc_low, vco |
| osc_overlap | least overlap of adjacent codes | 33.3 MHz | 27.1 MHz | 37.7 MHz | at least 1 MHz | as osc_low, vco |
| count | count errors, 9 ratios and 81 transitions at both arrivals, 2.0 GHz | 0 of 176 | 0 of 176 | 0 of 178 | 0 | extracted prescaler, schematic counters, divider |
| swallow | prescaler periods of the wrong length, runs of 1 to 3 steps from each phase, 2.0 GHz | 0 of 73 | 0 of 73 | 0 of 73 | 0 | extracted layout, prescaler (`signoff/esparto_prescaler.toml`) |
| bandwidth | closed-loop bandwidth, least and greatest over channels, landings and every code's landing range, each at every pump code a miss within one count of its pull gives | 204.5 to 251.1 kHz | 160.3 to 257.0 kHz | 194.7 to 285.8 kHz | 120 to 300 kHz | model, model |
| phase_margin | least phase margin | 70.6° | 71.2° | 65.5° | at least 55° | model, model |
| peaking | greatest peaking | 1.34 dB | 1.30 dB | 1.84 dB | at most 2 dB | model, model |
| phase_error | integrated phase error, 10 kHz to 32 MHz (the bias block's share) | 0.93° (0.41°) | 0.89° (0.38°) | 0.66° (0.27°) | at most 2° (stretch 1.5°) | model, estimate, model |
| spur | worst fractional spur, pump mismatch of the corner | -73.5 dBc | -75.4 dBc | -72.5 dBc | at most -40 dBc | model, model |
| spur_mismatch | worst fractional spur, 8 mismatch samples | -73.6 to -73.1 dBc | | | at most -40 dBc | model, spur |
| lock_time | enable until the frequency, averaged over the 256 reference cycles centred on each cycle, stays within 1 kHz, bank search included | 57.5 µs | 65.6 µs | 47.6 µs | at most 70 µs | model, model |
| osc_noise | oscillator phase noise at 1 MHz, real bias block (kicks from 0.1 and 0.35 of a cycle apart by) | -121.6 dBc/Hz (0.00 dB) | -121.4 dBc/Hz (0.01 dB) | -124.3 dBc/Hz (0.07 dB) | at most -110 dBc/Hz (stretch -115) | schematic with the extracted prescaler's input stages, estimate, pn |
| power | supply power of the analog blocks in lock, mixer load included | 11.68 mW | | | at most 20 mW at tt | schematic with the extracted prescaler, loop (transistor run) |
| lock_tt, lock | drift of the mean phase error, last two windows of 64 cycles | 9.9 ps | 28.6 ps | 1.5 ps | at most 50 ps | schematic, loop (settling run) |
| lock_count | divided periods with a wrong count | 0 of 10 | 0 of 10 | 0 of 10 | 0 | schematic with the extracted prescaler, loop (transistor run) |
| lock_sign | corrections of the wrong sign | 0 of 10 | 0 of 10 | 0 of 10 | 0 | schematic with the extracted prescaler, loop (transistor run) |
| agreement | model against the settling run on a phase step (word steps of 200 kHz and 8 MHz beside it) | 3.20 % (6.91, 1.21 %) | 3.55 % (2.82, 4.62 %) | 2.24 % (8.10, 1.57 %) | at most 20 % | schematic and model, loop |
| logic_bench | failed cases of the logic bench, 32 cases | 0 | | | 0 | RTL and model, logic |
| logic_reset | unknown outputs after reset, 12 states | 0 | | | 0 | RTL, reset |
| route, setup_slack, hold_slack | violations after routing, worst setup and hold slack at the slow and fast corners | 0, 0.751 ns, 0.197 ns | | | 0, at least 0 ns | routed logic, flow |
| logic_power | routed logic at tt, both clocks at 64 MHz, activity of the model's lock run | 6.30 mW | | | stretch, no limit | routed logic, flow |
| total_power_mw (goal) | power and logic_power | 17.98 mW | | | at most 20 mW | loop and flow |

The search's landings set the loop's range of gain. With 512-cycle deciding windows a landing lies
within half a band step and 3.4 MHz of the chosen code's vmid frequency, about ±16 MHz at ss, and the
pump code follows the pull and the chosen code, so the loop gain over every channel and landing stays
within 1.22, 1.65 and 1.57 to 1 at tt, ss and ff. The model takes each landing's gain from a tuning
fit through nine control voltages of the settled tank, checked on points the fit did not use, and
judges every landing range at every pump code that a miss within one count of the pull gives. The tail
filter is bypassed during the 1 µs bias wait and runs at 13 to 22 µs after it, so the bias block
gives 0.27 to 0.41° of the phase error.
The phase-noise estimate takes each slow node's share (tail gate, varactor gates, supply) from its
stepped sensitivity times its `.noise` density and weights only the white noise by the charge
kicks, and kicks from 0.1 and 0.35 of a cycle agree within 0.07 dB. `doc/design_notes.rst` records
the attempts on each row.

The loop is judged in two runs at each corner, because the whole transistor loop takes about 49 ms
a step (`make slice`) and would need hours a corner to settle. The settling run puts an event-driven
oscillator and divider (one XSPICE d_osc at the divided rate, driven by the corner's measured tuning
curve and the real modulator through d_cosim) around the transistor reference buffer, PFD with its
phase-window cell's input stages, pump, filter and bias, with the reference's 1 ns edges given in
four segments so that the buffer's trigger is not crossed in one 200 ps step. It starts 0.4 to
0.7 ns from the lock point and runs 9 µs. Its first 5 µs are compared with the model's response to
the same phase step (row agreement). The command word then steps by a channel (200 kHz) and, 2 µs
later, by 8 MHz more toward the middle of the tuning curve. The divided edges' phase error less the
modulator's phase is compared with the model's frequency-step response integrated into phase, in
blocks of 8 cycles, as a share of the model's largest excursion (freq_step_error_pct and
freq_step_large_error_pct). The transistor run then starts every block as transistors in lock: the PFD's flip-flops begin with up
and dn low, pump and filter are preset at the settled point, a short pre-run gives divided edges and
the reference buffer's own delay, and the reference is placed from the edges less the modulator's
known phase, each moved to the mean of the prescaler's four phases as the pre-run's mux edges show
them. Ten reference cycles are judged. Counts are read from the oscillator's
interpolated phase with window boundaries in mid-cycle.

| Transistor run | tt | ss | ff |
|---|---|---|---|
| bank code, vctrl at 1747.4 MHz | 6, 0.786 V | 4, 1.079 V | 10, 0.896 V |
| settled phase error (settling run) | 1.573 ns | 1.439 ns | 1.802 ns |
| mean phase error over the judged cycles, less the modulator's phase | 1.570 ns | 1.415 ns | 1.793 ns |
| start of the judged cycles against the settled phase error | +4.7 ps | -10.9 ps | +2.4 ps |
| mean of the judged cycles against the settled phase error | -3.1 ps | -24.5 ps | -9.6 ps |
| vctrl drift over the judged cycles | +2.50 mV | +0.30 mV | +3.16 mV |
| oscillator frequency error | +234 kHz | +431 kHz | +383 kHz |
| prescaler phases' mux edges against their mean, pre-run | -8.7 to +8.6 ps | -8.1 to +8.2 ps | -3.7 to +3.4 ps |
| judged cycles with the phase window flagged | 0 of 10 | 0 of 10 | 0 of 10 |
| reference buffer delay, transistor pre-run and settling run | 920, 893 ps | 994, 977 ps | 865, 839 ps |

Every figure of this table was read by the loop bench off that corner's own waveforms in the
sign-off run, with the drawn prescaler's extraction in the transistor run and in the tuning runs'
tank load. The judged cycles start within 11 ps of the settled phase error and their mean lies
within 25 ps of it, the widest at ss, where the transistor oscillator runs 431 kHz above the tuning
runs' curve (whole_loop_offset in `signoff/pending`). The reference is placed after the divided edge that comes before its own, since a
reference placed one period later once left a divided edge between the clearing edge and the
reference at ss, which set dn for a whole cycle (`doc/design_notes.rst`). The pre-run's 25 ns give
one to four mux edges a phase, and the select visits the phases in turn, so the correction by phase
also carries the tank's and the bias block's settling over the pre-run. It is not the prescaler's
skew, which the prescaler bench reads over 73 periods (below). The count and sign rows hold at every
corner.

The model takes every parameter from short block runs at its corner: pump currents and sink at the
landing extremes, the filter's values by AC fit, the PFD's reset pulse, the bias start and the tank
from three codes at nine control voltages, fitted by a monotone piecewise cubic and checked on
points the fit did not use. The tank's deck loads it with the prescaler's input stages and the buffer,
holds vctrl with the filter's C3 and reads each point over 14 cycles from 80 ns, once the varactor
gates have settled, and fails a point that moved by 0.1 MHz or more from the 14 cycles read from
70 ns. Bandwidth, margin and peaking are the worst over the first, middle and last channel, the two
landings that the search allows for each (half a band step plus one 512-cycle count from the chosen
code's vmid frequency), and every code's landing range that holds channels, at pulls 0.5 MHz apart;
each point is judged at every pump code that a miss of whole counts within one count of its pull
gives. The bench also prints a word moved just under the re-search threshold from each landing
(review_x1 in `signoff/pending`).

### Logic flow

`flow/run_flow.sh` takes esparto_digital through the stock OpenROAD flow on sky130hd (Yosys with
the faster adder architectures that SWAP_ARITH_OPERATORS picks, 40 % utilisation, seed 1, as many
threads as nproc gives, which is one in sign-off) to a
routed and extracted design in `build/flow`, then times it at a slow and a fast corner with a 5 %
derate and reports power at tt with both clocks at 64 MHz. `flow/esparto_digital.sdc` gives ref_clk
15.625 ns and div_clk 12 ns, and bounds every crossing by a maximum delay without a hold check, as
its synchronisers, Gray counts and the word's handshake make them. The kit has no Liberty at
1.71 V, so the slow corner is ss at 1.60 V and 100 °C and the fast one ff at 1.95 V and -40 °C,
both beyond the specification's range. The flow stops at the routed, checked design, because the
platform's `make lvs` fails as installed.

| Logic flow, sign-off run | slow | fast | Worst, row |
|---|---|---|---|
| violations after detailed routing | | | 0, route |
| setup slack, 5 % derate | 0.751 ns | 4.321 ns | 0.751 ns, setup_slack |
| hold slack, 5 % derate | 0.313 ns | 0.197 ns | 0.197 ns, hold_slack |
| power at tt, both clocks at 64 MHz, activity of the lock run | | | 6.30 mW, logic_power |

Yosys gives 5,503 cells. After routing there are 726 flip-flops in 66,774 µm² of cells on a die of
381 by 381 µm. The worst setup path runs from the word taken on div_clk's falling edge through the
first accumulator's adder, and the worst hold path is the reference side's reset synchroniser
releasing a flip-flop's reset at the fast corner. Repair aims 0.2 ns above zero hold slack, because
detailed routing took 0.13 ns from an input path that repair had left at 0.1 ns. The pump
code's scale is registered, because the word arithmetic behind the pull takes most of a reference
cycle: unregistered, it ended routing at -3.01 ns.

The power step takes the logic's activity from the model's lock run at tt on a fractional channel
(1747.4 MHz), dumped over 1024 reference cycles from 1024 cycles after the lock flag (`make
activity`). OpenSTA reads the ports' switching from the dump, `flow/flop_activity.py` takes each
flip-flop back to its RTL bit by name and sets its activity and duty (726 of 726 matched), and
OpenSTA propagates the rest through the gates. The clock tree takes 1.95 mW, the flip-flops 2.05 mW,
almost all of it their clock pins, and the gates 2.31 mW. OpenSTA's default activity of 0.1 on
every input, which toggles the command word and register bus that a locked design holds still,
gives 14.04 mW. With the analog blocks' 11.68 mW the synthesizer takes 17.98 mW at tt (goal
total_power_mw, at most 20 mW).

### Whole transistor loop

The whole transistor deck settles in hours a corner, so full settling was not run. `make whole-loop`
ran it once at tt for 64 reference cycles (1 µs), outside sign-off, on the schematic of every
block, the prescaler's included (run `build/whole/tt`). It starts as the transistor run does, from
the settling run's lock point with pump and filter preset and the PFD cleared, but with the
reference placed so that the phase error starts 0.498 ns below the settled 1.574 ns. Every figure
was read off that run's own waveform.

| Whole transistor loop, tt, 64 cycles | Figure |
|---|---|
| phase error at the start and after 64 cycles, less the modulator's phase | 1.076 ns, 1.350 ns |
| recovered of the 0.498 ns step, transistors and model | 274 ps, 399 ps |
| difference from the model, blocks of 8 cycles, against the step | 24.1 % |
| difference with the step and lock point fitted | 1.4 % |
| count errors, wrong-sign corrections, phase window flagged | 0 of 64, 0 of 64, 0 |
| power | 11.66 mW |
| steps, CPU of the whole run | 54,192, 1077 s (19.9 ms a step) |

The loop's dynamics follow the model, but its lock point does not: once the pump is switched on, the
transistor oscillator runs 340 to 350 kHz above the tuning runs' curve at its own vctrl, where it
sat within 21 kHz before. With that offset added to the model at the known step and lock point, the
run matches to 7.7 ps rms. The transistor run's +213 kHz at tt shows the same offset. Its cause has
not been found and is listed in `signoff/pending` (whole_loop_offset).

## Cross corners

Each block's shortest bench was run once outside sign-off at the four crossings of the supply,
temperature and passive ranges (`make cross`, configurations `bench/esparto_cross.toml` and
`bench/esparto_prescaler_cross.toml` on the corners of `bench/cross_corners.toml`). The divider,
prescaler and oscillator figures come from the final netlists with the drawn prescaler's extraction
and the bias block's own current (runs `build/cross/divider_*`, `prescaler_*` and `vco_*`), Magic's
own for the divider and prescaler and with its fingers merged for the oscillator. The other blocks' figures come from earlier netlists, made while the oscillator's tail and
the bias core were being changed, on the schematic. The pump bench still carried five units of R1,
the filter's value before it went to seven, which leaves the spread of Icp R1 over the corners
unchanged; with seven units it reads 0.708 V at tt. The block benches have no row of their own and
are read against the block's design target.

| Block | Figure | ss, -40 °C | ff, 85 °C, 1.71 V | ff, passives high | ss, passives low | Target | Result |
|---|---|---|---|---|---|---|---|
| Oscillator | points stopped or unsettled of 112 (16 codes at 7 control voltages), bias block's current to the tail, runs `build/h1/vco3_ss_cold` and `vco5_*` | 99 stopped, 11.7 µA | 1 unsettled, 29.7 µA | 19 unsettled, 11.4 µA | 2 unsettled, 31.3 µA | every point running and settled | fails at every crossing |
| Divider | count errors, 9 ratios and 81 transitions at both arrivals, 2.0 GHz, extracted prescaler | 0 of 174 | 0 of 176 | 0 of 178 | 0 of 176 | 0 | met |
| Prescaler | swallow errors, duty of the four phases, extraction (table above) | 0, 49.6 to 49.7 % | 0, 50.0 % | 0, 49.8 to 49.9 % | 0, 50.3 to 50.4 % | 0, 45 to 55 % | met |
| Reference buffer | 10-90 % rise and fall, duty cycle | 140, 83 ps, 50.6 % | 112, 82 ps, 50.1 % | 98, 60 ps, 50.4 % | 133, 98 ps, 50.3 % | under the 1 ns input edge, near 50 % | met |
| PFD | reset pulse, gain at ±10 ps | 268 ps, 1.06 | 226 ps, 1.02 | 180 ps, 0.87 | 281 ps, 1.16 | no dead zone | met |
| Pump | Icp R1 at vmid, code 8, over five units of R1 | 0.472 V | 0.482 V | 0.533 V | 0.479 V | within 7 % of 0.506 V at tt | met |
| Pump | sink against the current at vmid | 7.8 % | 11.2 % | 11.0 % | 8.5 % | positive, about 10 % | met |
| Filter and hold | vctrl from vmid 1 µs after hold, C1 from 0 V | -30.4 mV | 0.0 mV | -12.5 mV | -0.3 mV | within 46 mV | met |
| Bias | start after enable, oscillator tail current | 233 ns, 11.7 µA | 94 ns, 29.7 µA | 185 ns, 11.4 µA | 122 ns, 31.3 µA | inside the 1 µs bias wait, 20 µA designed | start met, current recorded |
| Output buffer | swing of lo_p against vdd, duty cycle | 98.5 %, 44.5 % | 101.8 %, 48.1 % | 102.5 %, 46.7 % | 99.3 %, 46.9 % | full swing into 200 fF | met |
| Phase window | threshold, flags at the lock phase | 4.39 ns, 0 | 3.53 ns, 0 | 4.65 ns, 0 | 3.39 ns, 0 | above the pulses in lock | met |

At ss and -40 °C the core's pfet and nfet thresholds, 0.92 and 0.80 V, together exceed the 1.71 V
supply, so on the bias block's 11.7 µA the oscillator starts from rest only at a few points, and a
start-up pair that acts only at rest started it but could not hold it once it turned off. Low-Vt
pairs start it but cost 3.3 to 5 dB of phase noise at tt and were not kept. At the other three
crossings every point runs, but the
bench's settling check finds the frequency still moving by more than 0.1 MHz between its read
windows at some points (vctrl 0.45 V at ff, 85 °C and at ss with low passives, 0.945 to 1.44 V at
ff with high passives), where the tail's current is about 30 or 11.4 µA against 18 to 19 µA at the
sign-off corners. The oscillator's start and
settling, and the loop, model and 1.70 GHz runs at the crossings, stand in `signoff/pending`
(cross_corners).

## CPU

CPU is user plus system time of every process. The totals come from `/usr/bin/time -v` around
`.ci/run`, and the split by bench and corner from the process table sampled every second during
that run, which misses processes shorter than a second.

The last run of `.ci/run` in a clean clone, on the commit that reads the tank once it has settled,
judges every landing range and moves the pump rule's bounds, took 75.2 minutes on 8 cores and
251.7 CPU-minutes (14977 s user, 124 s system), over the plan's 30 minutes and about 200
CPU-minutes, and ended `SIGNOFF PASS` on both configurations. A one-thread flow run outside CI
shared the machine for its first 21 minutes, while the corner benches ran, and they took 7 to 17 %
more CPU than in the run before, on the same design with the flow's earlier hold margin and no
other load (68.7 minutes, 230.7 CPU-minutes, failed on hold_slack). The sampler's own CPU is left
out of the sampled total. Signoff starts the flow bench after the corner benches (21
minutes in) and sets OMP_NUM_THREADS=1, so the flow ran on one thread for 42 minutes and set the
wall time; its detailed routing took 30 minutes. The model bench's tank deck now runs each point
for 92 ns so that the varactor gates settle, which took the model bench from about 3 to about 10
CPU-minutes a corner and its planted fault, which reruns it at three corners, from 12 to 26. The
benches of `signoff/esparto.toml` took about 204 CPU-minutes against 145. `signoff/pending` lists
both (cpu_budget). A later run in a clean clone, after a change that left every deck and
parameter the same, took 74.8 minutes and 265.3 CPU-minutes (15781 s user, 137 s system) with
nothing else on the machine, and ended `SIGNOFF PASS` on both configurations; its split was not
sampled, and why it took more CPU than the run below has not been found.

| Bench | tt | ss | ff | Total, last run | Total, the run before |
|---|---|---|---|---|---|
| flow (no corners, one thread) | | | | 41.3 | 39.7 |
| divider, two walks a corner | 21.8 | 21.0 | 23.3 | 66.1 | 61.7 |
| vco, seven control voltages | 10.0 | 9.4 | 10.5 | 29.9 | 27.1 |
| loop, with the two word steps | 9.2 | 8.8 | 11.4 | 29.4 | 25.2 |
| model, tank read from 80 ns | 11.3 | 10.6 | 9.4 | 31.2 | 28.5 |
| pn, both kick placements | 1.7 | 1.5 | 1.6 | 4.8 | 4.4 |
| spur, 8 samples at tt, most processes under a second | 0.3 | | | 0.3 | |
| fault filter_c1_units (model bench, three corners) and fault search_farther_code (logic bench) | | | | 26.3 | 24.0 |
| logic and reset benches, logic testbenches, pytest, netlists, layout, extraction, activity dump and builds | | | | 7.6 | |
| prescaler bench (`signoff/esparto_prescaler.toml`), its two LVS faults | 1.4 | 1.3 | 1.4 | 4.0 | 3.0 |
| whole `.ci/run`, sampled | | | | 241.1 | |
| whole `.ci/run`, `/usr/bin/time` | | | | 251.7 | 230.7 |

`make cross` is not part of `.ci/run`. Its divider runs took 22.3 to 24.3 CPU-minutes a crossing on
Magic's extraction, beside seven other ngspice processes, the prescaler bench 1.4 to 1.7, and the
oscillator bench 3.5 to 4.1. `make whole-loop` took 1077 CPU-seconds for its transistor run and
252 for the runs before it.

## Prescaler layout

The prescaler is drawn in Magic by two Tcl scripts. `layout/esparto_prescaler_logic.tcl` defines
the CMOS logic cell, five rows of pfets over nfets on shared rails, where rows 0 to 3 each hold one
phase's retiming flop, select gates and mux input as one repeated slice and row 4 holds the step,
done and advance logic. `layout/esparto_prescaler.tcl` draws the bias mirror, the four CML latches
in a row from the inputs at the left edge (each a clock-pair row under a latch-core row with its
load resistors above), and the four converters in a column before the logic cell, each on the row of
its own phase so that the four phase wires are straight and equal. `make layout` writes
`build/layout/esparto_prescaler.gds`, and `make layout-plot` draws `doc/prescaler_layout.png` from
it. The cell is 82.8 by 27.0 µm (2237 µm²).

![Prescaler layout](doc/prescaler_layout.png)

`signoff run signoff/esparto_prescaler.toml` finds no error in the kit's KLayout deck or in Magic's
full rules, matches all 257 devices of the schematic, and holds the swallow row on Magic's
extraction at tt, ss and ff. Its planted fault, the via from the ph2 converter's output to its
route left out of a copy of the layout script (`tests/faults/prescaler_phase_via.patch`), is caught
by LVS in 11 s. `signoff/esparto.toml` names the layout, so every bench there simulates the
extraction (capacitance only), and the schematic has dropped the wire loads it carried before the
drawing. Those benches take Magic's extraction with its parallel fingers merged into devices with m
(`make pex`, `layout/merge_parallel.py`), 241 devices against 341, which gave the prescaler bench's
figures within 0.04 ps at tt in 25 % less CPU. The drawing's wiring capacitance, from `signoff
extract signoff/esparto_prescaler.toml esparto_prescaler`:

| Nets | Wiring | Schematic estimate before the drawing |
|---|---|---|
| aq, aqb | 10.0, 10.3 fF | 20 fF |
| bq, bqb | 6.1, 4.6 fF | 20 fF |
| cq, cqb | 12.9, 13.3 fF | 20 fF |
| dq, dqb | 12.3, 12.1 fF | 20 fF |
| inp, inn | 4.1, 4.7 fF | none in the cell |
| ph0 to ph3 | 3.34 to 3.39 fF | 21 fF |
| k0_x to k3_x, converter inputs | 5.9 to 7.5 fF, of which about 3.2 fF to the coupling capacitor's own bottom plate | 2 fF |

The prescaler bench drives the extraction at 2.0 GHz, 0.5 V a side, through 50 Ω, feeds it from
the bias block and loads it with the counters' clock buffer and step gate. The current is averaged
over the judged periods, the duty and edges are those of the converters' outputs ph0 to ph3, and the
highest counting frequency comes from `make prescaler-sweep` in steps of 0.2 GHz (runs
`build/s2_psc`, sign-off corners, and `build/cross/prescaler_*`, crossings).

| Prescaler bench, extraction | tt | ss | ff | ss, -40 °C | ff, 85 °C, 1.71 V | ff, passives high | ss, passives low |
|---|---|---|---|---|---|---|---|
| supply current | 1.78 mA | 1.56 mA | 1.98 mA | 1.17 mA | 2.17 mA | 1.43 mA | 2.10 mA |
| bias current from the bias block | 18.9 µA | 17.8 µA | 19.0 µA | 11.8 µA | 25.8 µA | 11.4 µA | 31.4 µA |
| duty of ph0 to ph3 | 49.97 to 50.03 % | 50.78 to 50.88 % | 49.46 to 49.55 % | 49.64 to 49.70 % | 49.97 to 50.02 % | 49.84 to 49.88 % | 50.30 to 50.40 % |
| ph0 to ph3 rising edges, latest less earliest | 5.0 ps | 6.0 ps | 3.6 ps | 6.2 ps | 4.0 ps | 5.5 ps | 2.7 ps |
| mux edge delay, spread over the select phases | 3.4 ps | 3.9 ps | 2.7 ps | 3.9 ps | 4.1 ps | 3.5 ps | 0.5 ps |
| swallow errors | 0 of 73 | 0 of 73 | 0 of 73 | 0 of 73 | 0 of 70 | 0 of 73 | 0 of 72 |
| highest counting frequency, first failing | 3.6, 3.8 GHz | 2.6, 2.8 GHz | 4.4, 4.6 GHz | | | | |

ph0 leads and ph1 lags the mean by 2 to 3.6 ps at every corner. Driven as the tank drives it at tt
(1.747 GHz, 1.07 V common mode, 0.57 V a side) the mux edges spread 3.6 ps, and with the common mode
alone moved 4.1 ps (runs `build/s2_skew`). Above the highest counting frequency the dividers still divide by 4, and the
first periods lost are requested stretches whose advance reaches the next select's flop after its
clock edge (`doc/design_notes.rst`).

## Tools

The project needs these tools on the path: ngspice 45 with its XSPICE code models and Icarus's
`ivlng.so`, xschem, Magic with the kit's device generators, Icarus Verilog, Python 3.11 with NumPy,
Matplotlib and pytest, KLayout's Python module for the layout plot (`$PYTHON_EXE`), GNU make, and
`signoff`, the sign-off command that judges every row of the specification. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, with its reason. The kit is SKY130 under `$PDK_ROOT`.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf into `build/xschem`, draws the prescaler into `build/layout`, compiles the logic and the model, and runs the loop bench at the typical corner |
| `make test` | the logic testbenches, the tests of the measurement and model code, and `signoff run` on every configuration in `signoff/`; `.ci/run` installs what these need and calls it |
| `make tuning-plot`, `make lock-plot` | the datasheet's tuning curves (the oscillator bench's deck at nine control voltages on a sign-off run's netlists, about 13 CPU-minutes a corner) and the model's lock transient from enable at tt |
| `make layout`, `make layout-plot` | the prescaler's GDS from its Magic scripts, and its picture in `doc/prescaler_layout.png` |
| `make pex` | the prescaler's Magic extraction with its parallel fingers merged, which `signoff/esparto.toml` simulates |
| `make cross` | each block's short bench and the prescaler bench at the four cross corners of `bench/cross_corners.toml`, outside sign-off (about two CPU-hours; `make -j4 cross` runs four at once) |
| `make prescaler-sweep` | the prescaler bench at rising input frequencies at one corner (`PRESCALER_CORNER=ss`), for its highest counting frequency |
| `make slice` | times a 20 ns slice of the whole transistor deck at the typical corner |
| `make whole-loop` | runs the whole transistor loop at the typical corner for 64 reference cycles after a 0.5 ns phase step from the settled point, and compares it with the model cycle by cycle (about 25 CPU-minutes) |
| `make divider-slow` | the divider walk at 1.70 GHz, outside sign-off |
| `make logic-bench`, `make reset-bench` | the logic bench around the model, and the reset test |
| `make activity`, `make flow` | the logic's switching in lock from the model's lock run at tt (`build/activity/lock.vcd`), and the logic through the OpenROAD flow with its figures, power taken at that activity |

## Registers

The register port is synchronous to ref_clk. Reads are combinational on `reg_addr`.

| Address | Register | Field | Bits | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | control | enable | 0 | 1 | register enable, combined with the enable pin |
| | | manual | 1 | 0 | manual band: no search, the bank takes the manual code |
| | | restart | 2 | 0 | a 1 starts a new search (in manual band, closes the loop again), reads 0 |
| | | manual code | 7:4 | 8 | bank code in manual band |
| 0x1 | pump | icp | 3:0 | 4 | pump current code, 2.5 µA a step, the base that the pull scales |
| | | fixed | 4 | 0 | 1 holds the pump at icp, 0 scales it by the pull and the chosen code |
| 0x2 | search window | M | 11:0 | 512 | reference cycles of the two deciding windows; the three direction windows count M/2 and can end early; at least 16 |
| 0x3 | threshold | threshold | 15:0 | 448 | re-search threshold on the word change since the search, in steps of 1024 word LSBs (15.625 kHz), 7 MHz at reset |
| 0x4 | reach | reach | 15:0 | 1024 | the pump's worst-corner reach from vmid in the same steps, 16 MHz at reset |
| 0x5 | lock detection | run length | 11:0 | 768 | clean reference cycles needed for lock |
| | | loss count | 15:12 | 4 | consecutive wide pulses that drop lock |
| 0x6 | status, read | lock, fault, hold, reference lost, divider lost | 4:0 | 0, 0, 1, 0, 0 | live flags |
| | | state | 7:5 | 0 | 0 idle, 1 bias, 2 search, 3 closing, 4 lock watch, 5 locked, 6 fault, 7 reference lost |
| | | search window | 10:8 | 0 | window 0 to 4 |
| | | counting | 11 | 0 | 1 while a window counts, 0 while it settles |
| | | bank | 15:12 | 8 | bank code |
| 0x7 | search result, read | chosen code | 3:0 | 8 | code chosen by the last search |
| | | pump code | 7:4 | 4 | pump code in use |
| | | miss | 15:8 | 0 | signed count less M, limited to ±127 |
| 0x8 | fault cause, write 1 to clear | word refused, end code, lock timeout, reference lost, divider lost | 4:0 | 0 | sticky record of each cause |

Other addresses read 0.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells, one block a schematic |
| layout | the prescaler's Magic Tcl scripts, the layout plot and the merging of the extraction's parallel fingers |
| spice | levels above the leaves, the coil's pi model, the co-simulation wrappers |
| rtl | the logic in SystemVerilog: registers, sequencer with bank search and lock detection, watches, modulator |
| model | real-number SystemVerilog block models, the lock-time run and its activity dump, the Python loop model, its fit, noise budget and spur run, the fitted parameters at tt, ss and ff |
| bench | ngspice decks and the bench scripts with their measurement code, and the crossings' configurations |
| tb | logic testbenches |
| flow | the logic's OpenROAD configuration, constraints and script, the flow bench, and the flip-flops' activity for its power step |
| signoff | the sign-off configurations (the synthesizer and the drawn prescaler), the locked limits and the pending list |
| doc | datasheet with its plots (tuning curves, lock transient, phase noise by source, prescaler layout), design review table, design notes |
| tests | tests of the measurement and model code, with their inputs in tests/cases and the planted faults in tests/faults |
