* esparto divider, the phase-switching prescaler with its counters

.subckt esparto_divider inp inn p1 p0 s1 s0 div_clk ibias vdd vss
xprescaler inp inn step mux ibias vdd vss esparto_prescaler
xcounters mux p1 p0 s1 s0 div_clk step vdd vss esparto_counters

* wire loads
Cw_inp inp vss 12f
Cw_inn inn vss 12f
Cw_mux mux vss 10f
Cw_step step vss 8f
.ends esparto_divider
