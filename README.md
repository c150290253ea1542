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

RESULTS_TABLE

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
| model | the event-driven divider of the settling run |
| bench | ngspice decks, the loop script and the measurement code |
| tb | logic testbenches |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review table, design notes |
| tests | tests of the measurement code, with their inputs in tests/cases |
