esparto divider bench: prescaler and counters over every ratio and transition, one round of the walk

.include $ROOT/spice/esparto_divider.sp

* sign-off drives 2.0 GHz, the fastest input, where every setup window is shortest. the 1.70 GHz
* walk (make divider-slow) stays out of sign-off, because the leakage of a tspc node over its 18 %
* longer period belongs to the cross-corner runs outside ci.
.param f_clock=$F_CLOCK
.param swing=0.5 r_logic=1k t_edge=100p

* the bias block starts from 0 V with the rest, so the first regular divided edge comes 15 to 35 ns in.
* on the drawn prescaler both rounds together cover every transition 2331 to 2360 input cycles in,
* and the rest leaves room for a slower start.
.csparam tstop={2480 / f_clock}

* supply
vsupply vdd 0 {vdd}

* bias block, its other outputs loaded as in the synthesizer: the pump's reference diode with the
* gates of its two mirrors, and the oscillator's stacked tail reference
xbias vdd iref vmid ibias_vco ibias_out vdd 0 esparto_bias
vbias_sense ibias_out ibias 0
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

xdut inp inn p1 p0 s1 s0 div_clk ibias vdd 0 esparto_divider

* div_clk load: logic input and its wire
cw_div div_clk 0 20f
xload_p div_load div_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xload_n div_load div_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* word source
aclock [div_clk] [div_digital] threshold
.model threshold adc_bridge in_low={vdd/2 - 0.01} in_high={vdd/2} rise_delay=1p fall_delay=1p
apattern [div_digital] [early_p1 early_p0 early_s1 early_s0 late_p1 late_p0 late_s1 late_s0 late_word] pattern
.model pattern d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/divider_pattern.vvp" "+round=$ROUND"] delay=1p

* arrival at 0.25 ns or 9 ns after the div_clk crossing, bridges and source resistance included
.model early d_buffer rise_delay=186p fall_delay=186p
.model late d_buffer rise_delay=8936p fall_delay=8936p
.model join d_xor rise_delay=1p fall_delay=1p
aearly_p1 early_p1 early_p1_out early
aearly_p0 early_p0 early_p0_out early
aearly_s1 early_s1 early_s1_out early
aearly_s0 early_s0 early_s0_out early
alate_p1 late_p1 late_p1_out late
alate_p0 late_p0 late_p0_out late
alate_s1 late_s1 late_s1_out late
alate_s0 late_s0 late_s0_out late
ajoin_p1 [early_p1_out late_p1_out] p1_digital join
ajoin_p0 [early_p0_out late_p0_out] p0_digital join
ajoin_s1 [early_s1_out late_s1_out] s1_digital join
ajoin_s0 [early_s0_out late_s0_out] s0_digital join

aword [p1_digital p0_digital s1_digital s0_digital late_word] [p1_drive p0_drive s1_drive s0_drive late] driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise={t_edge} t_fall={t_edge}
rp1 p1_drive p1 {r_logic}
rp0 p0_drive p0 {r_logic}
rs1 s1_drive s1 {r_logic}
rs0 s0_drive s0 {r_logic}

.save v(inp) v(inn) v(div_clk) v(p1) v(p0) v(s1) v(s0) v(late) i(vsupply) i(vbias_sense)

.control
set num_threads=1
option klu
* the a-devices would cut trtol to 1 and triple the run, and the bench counts whole cycles
set xtrtol=7
* bypass skips the transistors that sit still between divided edges and saves about a fifth of the run.
* it judges stillness by reltol, and at 5e-3 the bias mirror's gate crept 11 mV high, so reltol is 1e-3.
option bypass=1 reltol=1e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13
* 25 ps steps take the fewest newton iterations here and count as 12.5 ps steps do. 100 ps steps miscount.
* the run starts from 0 V everywhere, as at power-up, which also tests the self-start
tran 25p $&tstop 0 25p uic
let last = length(time) - 1
let supply_ma = -1000 * integ(i(vsupply))[last] / time[last]
print supply_ma
* the bias current just past the settle periods, and settled
let bias = 1e6 * i(vbias_sense)
meas tran bias_early_ua avg bias from=100n to=200n
meas tran bias_ua avg bias from=1u
print bias_early_ua bias_ua
set wr_singlescale
set wr_vecnames
let clock = v(inp) - v(inn)
wrdata divider.txt clock v(div_clk) v(p1) v(p0) v(s1) v(s0) v(late)
.endc
.end
