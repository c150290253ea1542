esparto prescaler bench: every swallow step the counters can request, each prescaler period counted in input cycles

.include $ROOT/build/xschem/esparto_bias.spice

.param f_clock=2.0e9
.param swing=0.5 r_logic=1k t_edge=100p

* 76 prescaler periods of the pattern, 24 of them stretched, and a few cycles to spare
.csparam tstop={340 / f_clock}
.csparam tmax={0.05 / f_clock}

vsupply vdd 0 {vdd}
vprescaler vdd_psc 0 {vdd}

* bias block, its other outputs loaded as in the synthesizer: the pump's reference diode with the
* gates of its two mirrors, and the oscillator's stacked tail reference
xbias vdd iref vmid ibias_vco ibias_out vdd 0 esparto_bias
vsense ibias_out ibias 0
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 m=3
xvco_ref1 ibias_vco ibias_vco vco_ref1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
xvco_ref2 vco_ref1 ibias_vco vco_ref2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
xvco_ref3 vco_ref2 ibias_vco vco_ref3 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
xvco_ref4 vco_ref3 ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
cw_iref iref 0 10f
cw_vmid vmid 0 20f
cw_ibias_vco ibias_vco 0 10f
cw_ibias ibias 0 20f

* oscillator drive through 50 ohm per side
vdrive_p drive_p 0 sin({vdd/2} {swing} {f_clock})
vdrive_n drive_n 0 sin({vdd/2} {-swing} {f_clock})
rsource_p drive_p inp 50
rsource_n drive_n inn 50
cw_inp inp 0 12f
cw_inn inn 0 12f

xdut inp inn step mux ibias vdd_psc 0 esparto_prescaler
cw_mux mux 0 10f
cw_step step 0 8f

* the counters' clock buffer and step gate, so that step comes from mux with their delay and drive
xck1p ckb mux vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck1n ckb mux 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck2n ck ckb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ck ck 0 4f
cw_ckb ckb 0 2f

* clock inputs of the counters' flops. 15 units put step as far after mux as in the divider
* bench (259 against 258 ps at tt, 332 against 328 at ss, 204 against 205 at ff), where 12, the
* gates alone, came 13 ps early.
xck_load_p vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=15
xck_load_n 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=15

* act follows idle while ck is low and holds while it is high
xact_p1 act_p idle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xact_p2 act ck act_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xact_n2 act ckb act_n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xact_n1 act_n idle 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_act act 0 1f

xgate_p0 stepb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgate_p1 stepb act vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgate_n0 stepb ck gate_n 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgate_n1 gate_n act 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xstep_p step stepb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstep_n step stepb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_stepb stepb 0 1.5f

* swallow pattern, clocked by mux
aclock [mux] [mux_digital] threshold
.model threshold adc_bridge in_low={vdd/2 - 0.01} in_high={vdd/2} rise_delay=1p fall_delay=1p
apattern [mux_digital] [idle_digital stretch_digital] pattern
.model pattern d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/prescaler_pattern.vvp"] delay=1p

aidle [idle_digital] [idle_drive] driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise={t_edge} t_fall={t_edge}
ridle idle_drive idle {r_logic}
cw_idle idle 0 1f
astretch [stretch_digital] [stretch] marker
.model marker dac_bridge out_low=0 out_high={vdd} t_rise=1p t_fall=1p

.save v(inp) v(inn) v(mux) v(ck) v(step) v(stretch) i(vprescaler) i(vsense)
.save v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3)

.control
set num_threads=1
option klu
* solver settings of the divider bench
set xtrtol=7
option bypass=1 reltol=1e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13
* without the shunt, gmin stepping at ff lands the bias on another point, 0.42 V on its pfet
* gates against 0.54 V, so the prescaler starts on a different current
option rshunt=1e9
* the step limit keeps 20 points an input cycle at every f_clock of a sweep
tran $&tmax $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
let clock = v(inp) - v(inn)
let supply = -i(vprescaler)
let bias = i(vsense)
let ph0 = v(xdut.ph0)
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let ph3 = v(xdut.ph3)
wrdata prescaler.txt clock v(mux) v(ck) v(step) v(stretch) supply bias ph0 ph1 ph2 ph3
.endc
.end
