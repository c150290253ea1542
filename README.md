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

The logic (`esparto_digital`) starts the synthesizer from enable, waits 5 µs for the bias and the
oscillator's tail filter, and searches the bank with the loop held: hold puts the PFD in reset,
shorts R1 and ties the filter to vmid, and each window counts divided edges against 256 reference
cycles with the modulator running. A 4-bit binary search is followed by a fifth window that keeps
the nearer of the last two codes. The first three windows only choose a direction, so each ends as
soon as its count runs three edges ahead of or behind the cycles counted, which the modulator's
wander of about 1.3 edges cannot overturn. The loop then closes, and lock is declared after 768
unbroken reference cycles, about three R1 C1 time constants, in which the phase-window cell saw no
PFD pulse wider than its window. The plan's 256 cycles declared lock while the loop's frequency tail
was still tens of kHz off. Lock must come within 4095 reference cycles (64 µs) of closing. A word
moved by more than the re-search threshold, or past the chosen code's reach, starts a new search.

## Results

Every figure is from ngspice on the kit's models, either on the schematic with estimated wire loads
and no layout, or from the real-number model fitted to block simulations at the same corner, as the
Source column says. Phase noise and phase error are estimates from simulated impulse sensitivity and
device noise. Unless a row says otherwise, the figures come from `signoff run signoff/esparto.toml`
in a clean clone with an empty HOME (`.ci/run`, the sign-off run below).

| Row | Figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|---|
| osc_low | lowest frequency, 16 codes, vctrl 0.45 V to vdd - 0.45 V | 1.561 GHz | 1.483 GHz | 1.647 GHz | at most 1.705 GHz | schematic, vco |
| osc_high | highest frequency | 1.962 GHz | 1.876 GHz | 2.054 GHz | at least 1.790 GHz | schematic, vco |
| osc_overlap | least overlap of adjacent codes | 32.4 MHz | 26.1 MHz | 35.8 MHz | at least 1 MHz | schematic, vco |
| count | count errors, 9 ratios and 81 transitions at both arrivals, 2.0 GHz | 0 of 165 | 0 of 164 | 0 of 164 | 0 | schematic, divider |
| bandwidth | closed-loop bandwidth, least and greatest over channels and landings | 161 to 185 kHz | 65.9 to 206 kHz, missed | 129 to 198 kHz | 120 to 300 kHz | model, model |
| phase_margin | least phase margin | 66.6° | 55.4° | 57.3° | at least 55° | model, model |
| peaking | greatest peaking | 1.71 dB | 2.89 dB, missed | 2.67 dB, missed | at most 2 dB | model, model |
| phase_error | integrated phase error, 10 kHz to 32 MHz | 1.63° | 1.72° | 2.36°, missed | at most 2° (stretch 1.5°) | model, estimate, model |
| spur | worst fractional spur, pump mismatch of the corner | -81.1 dBc | -82.8 dBc | -78.6 dBc | at most -40 dBc | model, model |
| spur_mismatch | worst fractional spur, 8 mismatch samples | -80.7 to -81.2 dBc | | | at most -40 dBc | model, spur |
| lock_time | enable to within 1 kHz, bank search included | 59.0 µs | 72.5 µs, missed | 63.5 µs | at most 70 µs | model, model |
| osc_noise | oscillator phase noise at 1 MHz | -114.0 dBc/Hz | -114.5 dBc/Hz | -111.5 dBc/Hz | at most -110 dBc/Hz (stretch -115) | schematic, estimate, pn |
| power | supply power of the analog blocks in lock, mixer load included | 11.76 mW | | | at most 20 mW at tt | schematic, loop (transistor run) |
| lock_tt, lock | drift of the mean phase error, last two windows of 64 cycles | 19.8 ps | 18.1 ps | 12.9 ps | at most 50 ps | schematic, loop (settling run) |
| lock_count | divided periods with a wrong count | 0 of 10 | 0 of 10 | 0 of 10 | 0 | schematic, loop (transistor run) |
| lock_sign | corrections of the wrong sign | 0 of 10 | 0 of 10 | 0 of 10 | 0 | schematic, loop (transistor run) |
| agreement | model against the settling run on a phase step | 5.25 % | 2.39 % | 15.5 % | at most 20 % | schematic and model, loop |
| logic_bench | failed cases of the logic bench | 1 of 15, missed | | | 0 | RTL and model, logic |
| logic_reset | unknown outputs after reset, 12 states | 0 | | | 0 | RTL, reset |
| route, setup_slack, hold_slack | the logic's flow | not built | | | | |

The logic bench's one failing case (R5_word_in_search) restarts the search after a word changed
during it and locks, but the oscillator reads 20.2 kHz off 2048 cycles after lock against the case's
20 kHz, because lock is declared while the loop is still settling. The model's misses are at the
landings that the search allows: at ss the landing above the target sits 9 to 47 mV past the pump's
compliance, where code 4's gain falls to about 26 MHz/V, and at ff the landings below it run at 40 to
46 MHz/V. The phase error at ff is set by the oscillator's flicker noise, and the lock time at ss by
the 5 µs that the bias and the oscillator's tail filter need before the first search window.

The loop is judged in two runs at each corner, because the whole transistor loop takes about 49 ms
a step (`make slice`) and would need hours a corner to settle. The settling run puts an event-driven
oscillator and divider (one XSPICE d_osc at the divided rate, driven by the corner's measured tuning
curve and the real modulator through d_cosim) around the transistor reference buffer, PFD with its
phase-window cell, pump, filter and bias. It starts 0.3 to 0.7 ns from the lock point and runs 5 µs,
and its response is compared with the model's response to the same phase step (row agreement). The
transistor run then starts every block as transistors in lock: the PFD's flip-flops begin with up
and dn low, pump and filter are preset at the settled point, a short pre-run gives divided edges and
the reference buffer's own delay, and the reference is placed from the edges' mean less the
modulator's known phase. Ten reference cycles are judged. Counts are read from the oscillator's
interpolated phase with window boundaries in mid-cycle.

| Transistor run | tt | ss | ff |
|---|---|---|---|
| bank code, vctrl at 1747.4 MHz | 6, 0.788 V | 4, 1.084 V | 10, 1.010 V |
| settled phase error (settling run) | 1.473 ns | 1.475 ns | 1.750 ns |
| mean phase error over the judged cycles, less the modulator's phase | 1.334 ns | 1.409 ns | 1.275 ns |
| vctrl drift over the judged cycles | -1.9 mV | -0.6 mV | +2.6 mV |
| oscillator frequency error | -20.7 kHz | +385 kHz | +5701 kHz |

Every figure of this table was read off that corner's own waveforms in the sign-off run. The judged
cycles start about 100 ps earlier than the settled phase error, because the reference buffer's delay
is 917 ps in the transistor run against 814 ps in the settling run at its 200 ps maximum step. At ff
the oscillator runs 5.7 MHz above the tuning curve at the same vctrl, and the tank's common mode sits
at 1.123 V against 1.104 V in the tuning run, so the real pump and bias load the oscillator's bias
differently from the tuning run's stand-in. The cause has not been confirmed. The count and sign rows
still hold there.

The model takes every parameter from short block runs at its corner: pump currents and sink at the
landing extremes, the filter's values by AC fit, the PFD's reset pulse, the bias start and the tank
from 15 oscillator points, fitted with a square term in the bank. Bandwidth, margin and peaking are
the worst over the first, middle and last channel and the two landings that the search allows
(half a band step plus one count from the chosen code's vmid frequency). The misses are at the
landings, where the oscillator's gain falls at the ends of the control range, and are listed in
`signoff/pending` with their figures.

## CPU

CPU is user plus system time of every process. The total comes from `/usr/bin/time -v` around
`.ci/run`, and the split by bench and corner from the process table sampled every second during
that run.

Two runs of `.ci/run` in a clean clone on the same sources gave the same figures. They took 26.5
and 27.3 minutes on 8 cores, and 129.7 and 140.1 CPU-minutes for the whole of `.ci/run` (7688 s and
8309 s user, 91 s and 98 s system), which is estimated at 65 to 75 minutes on 2 cores. In the first
run, split below, the benches of `signoff/esparto.toml` took about 125 CPU-minutes, 5 over the 120
that the plan allows, and the divider and loop benches passed 15 CPU-minutes at ff. Both stand in
`signoff/pending`.

| Bench | tt | ss | ff | Total |
|---|---|---|---|---|
| vco | 3.9 | 3.7 | 4.3 | 11.9 |
| divider | 15.0 | 13.9 | 16.9 | 45.7 |
| loop | 10.8 | 9.1 | 15.5 | 35.4 |
| model | 6.8 | 6.4 | 7.6 | 21.3 |
| pn | 2.3 | 2.3 | 2.5 | 7.1 |
| spur, 8 samples at tt | 2.0 | | | 2.0 |
| logic and reset, no corner | 1.5 | | | 1.5 |
| all benches | | | | 124.9 |
| logic testbenches, pytest, netlists and builds | | | | 4.8 |
| whole `.ci/run`, first run | | | | 129.7 |

## Tools

The project needs these tools on the path: ngspice 45 with its XSPICE code models and Icarus's
`ivlng.so`, xschem, Icarus Verilog, Python 3.11 with NumPy, Matplotlib and pytest, GNU make, and
`signoff`, the sign-off command that judges every row of the specification. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, with its reason. The kit is SKY130 under `$PDK_ROOT`.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf into `build/xschem`, compiles the logic and the model, and runs the loop bench at the typical corner |
| `make test` | the logic testbenches, the tests of the measurement and model code, and `signoff run signoff/esparto.toml`; `.ci/run` installs what these need and calls it |
| `make cross` | each block's short bench at the four cross corners of `signoff/esparto_cross.toml`, outside sign-off (about two CPU-hours; `make -j2 cross` runs two at once) |
| `make slice` | times a 20 ns slice of the whole transistor deck at the typical corner |
| `make whole-loop` | runs the whole transistor loop for its settling time at the typical corner; it takes hours and has not been run |
| `make divider-slow` | the divider walk at 1.70 GHz, outside sign-off |
| `make logic-bench`, `make reset-bench` | the logic bench around the model, and the reset test |

## Registers

The register port is synchronous to ref_clk. Reads are combinational on `reg_addr`.

| Address | Register | Field | Bits | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | control | enable | 0 | 1 | register enable, combined with the enable pin |
| | | manual | 1 | 0 | manual band: no search, the bank takes the manual code |
| | | restart | 2 | 0 | a 1 starts a new search (in manual band, closes the loop again), reads 0 |
| | | manual code | 7:4 | 8 | bank code in manual band |
| 0x1 | pump | icp | 3:0 | 5 | pump current code, 2.5 µA a step |
| 0x2 | search window | M | 11:0 | 256 | reference cycles a count window, at least 16 |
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
| | | miss | 15:8 | 0 | signed count less M, limited to ±127 |
| 0x8 | fault cause, write 1 to clear | word refused, end code, lock timeout, reference lost, divider lost | 4:0 | 0 | sticky record of each cause |

Other addresses read 0.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells, one block a schematic |
| spice | levels above the leaves, the coil's pi model, the co-simulation wrappers |
| rtl | the logic in SystemVerilog: registers, sequencer with bank search and lock detection, watches, modulator |
| model | real-number SystemVerilog block models and the lock-time run, the Python loop model, its fit, noise budget and spur run, the fitted tt parameters |
| bench | ngspice decks and the bench scripts with their measurement code |
| tb | logic testbenches |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review table, design notes, phase-noise plot |
| tests | tests of the measurement and model code, with their inputs in tests/cases |
