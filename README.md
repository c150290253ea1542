# esparto-synth

esparto-synth is a fractional-N frequency synthesizer IP for the transmit LO of a DCS-1800 handset,
designed at transistor level in SKY130 for 1.8 V ±5 % and -40 to 85 °C. It ports a published
0.18 µm design, in which a third-order MASH modulator dithers a phase-switching prescaler around a
complementary LC oscillator. A 64 MHz reference and a command word with a 22-bit fraction set the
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

## Results

Every figure below is from schematic simulation in ngspice on the kit's models, with estimated wire
loads and no layout. The oscillator and divider rows come from `signoff run signoff/esparto.toml` in a
clean clone (the sign-off run below). The loop rows come from `signoff sim signoff/esparto.toml loop`
at each corner, run after the bank code was moved past the operating point (see the design notes),
because the sign-off run's loop bench at ff was stopped. Rows of the specification
that have no figure yet are listed in `signoff/pending` with their reasons.

| Row | Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|---|
| osc_low | lowest frequency, 16 codes inside compliance | 1.561 GHz | 1.484 GHz | 1.647 GHz | at most 1.705 GHz | vco bench |
| osc_high | highest frequency | 1.963 GHz | 1.877 GHz | 2.055 GHz | at least 1.790 GHz | vco bench |
| osc_overlap | least overlap of adjacent codes | 32.5 MHz | 25.4 MHz | 35.8 MHz | at least 1 MHz | vco bench |
| count | count errors, 9 ratios, 81 transitions, 335 periods | 0 | 0 | 0 | 0 | divider bench |
| lock_tt, lock | drift of the mean phase error, last two windows of 64 cycles | 12.3 ps | 10.1 ps | 15.0 ps | at most 50 ps | loop bench, settling run |
| lock_count | divided periods with a wrong count | 0 of 11 | 0 of 11 | 2 of 11, missed | 0 | loop bench, transistor run |
| lock_sign | corrections of the wrong sign | 0 of 10 | 0 of 10 | 10 of 10, missed | 0 | loop bench, transistor run |
| power | supply power of the analog blocks in lock, mixer load included | 11.8 mW | 10.2 mW | 13.3 mW | at most 20 mW at tt | loop bench, transistor run |

The transistor run misses at ff. Its divided edge led the reference by 2.5 to 4 ns, yet the PFD held
up high for about 12.7 ns a cycle, so the pump drove vctrl from 0.81 to 1.14 V and the oscillator
ran 14 MHz fast, and two divided periods near the start counted 26 and 28 for a word of 27. The
settling run at ff, with the same PFD, pump and filter, locks, and the divider bench at ff counts
correctly. The cause has not been found. Both rows stand in `signoff/pending`.

The oscillator bench gives a gain of 82.7, 78.4 and 81.5 MHz/V at vmid (tt, ss, ff) and a varactor
load of 0.90, 0.84 and 1.01 pF at vctrl, with the oscillator core at 4.3 mW and the output buffer at
3.6 mW at tt. Gain and load are above the plan's first-cut values (50 MHz/V, and 0.7 pF for C3 with
the varactors), so the loop filter is to be redesigned from them when the loop model is built. The
divider draws 1.77 mA at tt.

The loop bench measures the blocks at its corner first. It picks the bank code as the bank search
does, measures that code's tuning curve with the real prescaler and buffer as loads, and measures
the varactors' charge. The settling run then puts an event-driven oscillator and divider around the
transistor reference buffer, PFD, pump, filter and bias. The oscillator and divider are one XSPICE
d_osc at the divided rate, driven by the measured tuning curve and by the real modulator through
d_cosim. It runs 8 µs from a phase error of about 0.7 ns against the lock point, which sits about
1.5 ns late because of the pump's constant sink. The transistor run starts every block, modulator
included, from the settled control voltage, and judges ten reference cycles after 25 ns.

A 20 ns slice of the whole transistor deck took 2272 steps and 112 s of CPU at tt, 49 ms a step
(`make slice`, with other simulations on the machine), and the transistor run of the loop bench took
about 20,700 steps in 590 s. A whole transistor loop settling over 15 µs would take about
1.7 million steps, over 12 hours a corner, so the two-run form serves in its place. `make
whole-loop` runs the whole transistor loop for 8 µs at tt. That target has not been run.

| Bench, one corner, in the sign-off run | Wall time with 8 runs side by side |
|---|---|
| vco | 21 to 25 minutes |
| divider | 33 to 37 minutes at tt and ss, about 70 minutes at ff |
| loop | about 23 minutes |

The whole sign-off run took 73 minutes on 8 cores. Its CPU time, about 255 minutes without a stalled
run that was stopped, would take about 130 minutes on a machine of 2 cores, which is over the time
that CI allows there. That is listed in `signoff/pending`.

## Tools

The project needs these tools on the path: ngspice 45 with its XSPICE code models and Icarus's
`ivlng.so`, xschem, Icarus Verilog, Python 3.11 with NumPy and pytest, GNU make, and `signoff`,
the sign-off command that judges every row of the specification. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, with its reason. The kit is SKY130 under `$PDK_ROOT`.

## Use

`make` netlists every xschem leaf into `build/xschem`, compiles the logic for ngspice's d_cosim into
`build/logic`, and runs the loop bench at the typical corner, which prints its lock figures.
`make test` runs the logic testbench, the tests of the measurement code and `signoff run` on each
configuration in `signoff/`. `.ci/run` installs what these need and calls `make test`.

`make slice` times a 20 ns slice of the whole transistor deck at the typical corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells, one block a schematic |
| spice | levels above the leaves, the coil's pi model, the logic's co-simulation wrappers |
| rtl | the modulator in SystemVerilog |
| model | the modulator's top for co-simulation in ngspice |
| bench | ngspice decks, the loop script and the measurement code |
| tb | logic testbenches |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review table, design notes |
| tests | tests of the measurement code, with their inputs in tests/cases |
