* analog top: core, oscillator with its coil, divider and output buffer
.subckt esparto_synth ref_in lo_p lo_n ref_clk div_clk vctrl window p1 p0 s1 s0
+ bank3 bank2 bank1 bank0 icp3 icp2 icp1 icp0 hold bypass en vdd vss
xcore ref_in div_clk ref_clk vctrl hold en icp3 icp2 icp1 icp0 ibias_vco ibias_psc window
+ vdd vss esparto_core
xvco outp outn vctrl bank3 bank2 bank1 bank0 ibias_vco bypass vdd vss esparto_vco
xcoil outp outn vss esparto_coil
xdivider outp outn p1 p0 s1 s0 div_clk ibias_psc vdd vss esparto_divider
xbuffer outp outn lo_p lo_n vdd vss esparto_buffer

* wire loads; the tank nets run from the core to the coil, the divider and the buffer
cw_outp outp vss 15f
cw_outn outn vss 15f
cw_vctrl vctrl vss 10f
cw_div_clk div_clk vss 20f
cw_window window vss 10f
cw_ibias_vco ibias_vco vss 10f
cw_ibias_psc ibias_psc vss 20f
.ends esparto_synth
