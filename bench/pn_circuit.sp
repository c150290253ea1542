.param vtune=0.9 b3=0 b2=0 b1=0 b0=0 supply_at=1 supply_step=0

* supplies, the pairs' with a step for their pushing
vosc vdd_osc 0 dc {vdd} pwl(0 {vdd} {supply_at} {vdd} {supply_at+0.5e-9} {vdd+supply_step})
vbuf vdd_buf 0 dc {vdd}
vpsc vdd_psc 0 dc {vdd}
vbias vdd_bias 0 dc {vdd}

* bias block enabled through the logic's output impedance, its reference loaded as the pump does
ven en_drive 0 dc {vdd}
ren en_drive en 1k
xbias en iref vmid ibias ibias_psc vdd_bias 0 esparto_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
cw_ibias ibias 0 10f
cw_ibias_psc ibias_psc 0 20f

* control voltage and bank code through the logic's output impedance
vtune tune_drive 0 dc {vtune}
rtune tune_drive vctrl 1k
vbank3 bank3_drive 0 pwl(0 0 0.5n 0 0.6n {b3*vdd})
vbank2 bank2_drive 0 pwl(0 0 0.5n 0 0.6n {b2*vdd})
vbank1 bank1_drive 0 pwl(0 0 0.5n 0 0.6n {b1*vdd})
vbank0 bank0_drive 0 pwl(0 0 0.5n 0 0.6n {b0*vdd})
rbank3 bank3_drive bank3 1k
rbank2 bank2_drive bank2 1k
rbank1 bank1_drive bank1 1k
rbank0 bank0_drive bank0 1k

* oscillator, coil and wires
xvco outp outn vctrl bank3 bank2 bank1 bank0 ibias bypass vdd_osc 0 esparto_vco
rbypass bypass 0 1k
xcoil outp outn 0 esparto_coil
cw_outp outp 0 15f
cw_outn outn 0 15f
cw_inp outp 0 12f
cw_inn outn 0 12f

* loads: buffer into the mixer, the prescaler's CML stages and converter inputs
* The stages past the converters' first inverters are left out, which cuts each kick run to a
* quarter. The converters' inputs stay, because the latches alone moved the estimate at tt.
xbuffer outp outn lo_p lo_n vdd_buf 0 esparto_buffer
cmixer_p lo_p 0 200f
cmixer_n lo_n 0 200f
xprescaler outp outn ibias_psc vdd_psc 0 esparto_prescaler_load

* start-up kick across the tank
ikick outn outp pulse(0 1m 0.1n 50p 50p 0.2n 1)

* the tail's filter settles over microseconds, so it starts at its oscillating level
.ic v(xvco.tail)={0.24*vdd}
