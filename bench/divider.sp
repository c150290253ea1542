esparto divider bench: prescaler and counters over every ratio and transition, at 1.70 and 2.0 GHz, early and late words

.include $ROOT/spice/esparto_divider.sp

.param swing=0.5 f_slow=1.70e9 f_fast=2.0e9 t_switch=2.77u
.param r_logic=1k t_edge=100p

* supply and bias
vsupply vdd 0 {vdd}
ibias vdd ibias 20u

* oscillator drive through 50 ohm per side, 1.70 GHz until t_switch and 2.0 GHz after, phase continuous
bdrive_p drive_p 0 v = {vdd/2} + {swing} * sin(2 * pi * (time < {t_switch} ? {f_slow} * time : {f_slow * t_switch} + {f_fast} * (time - {t_switch})))
bdrive_n drive_n 0 v = {vdd/2} - {swing} * sin(2 * pi * (time < {t_switch} ? {f_slow} * time : {f_slow * t_switch} + {f_fast} * (time - {t_switch})))
rsource_p drive_p inp 50
rsource_n drive_n inn 50

xdut inp inn p1 p0 s1 s0 div_clk ibias vdd 0 esparto_divider

* div_clk load: logic input and its wire
cw_div div_clk 0 20f
xload_p div_load div_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xload_n div_load div_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* word source, one 82-word walk at each arrival and frequency
vfast fast_request 0 pwl(0 0 {t_switch} 0 {t_switch + 100p} {vdd})
aclock [div_clk fast_request] [div_digital fast_digital] threshold
.model threshold adc_bridge in_low={vdd/2 - 0.01} in_high={vdd/2} rise_delay=1p fall_delay=1p
apattern [div_digital fast_digital] [p1_word p0_word s1_word s0_word fast_word late_word] pattern
.model pattern d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/divider_pattern.vvp"] delay=1p

* arrival at 0.25 ns or 9 ns after the div_clk crossing, bridges and source resistance included
.model early d_buffer rise_delay=185p fall_delay=185p
.model late d_buffer rise_delay=8935p fall_delay=8935p
.model gate_and d_and rise_delay=1p fall_delay=1p
.model gate_or d_or rise_delay=1p fall_delay=1p
.model gate_not d_inverter rise_delay=1p fall_delay=1p
anot late_word early_select gate_not
afast fast_word fast_digital_out early
alate late_word late_digital_out early
aearly_p1 p1_word p1_early early
aearly_p0 p0_word p0_early early
aearly_s1 s1_word s1_early early
aearly_s0 s0_word s0_early early
alate_p1 p1_word p1_late late
alate_p0 p0_word p0_late late
alate_s1 s1_word s1_late late
alate_s0 s0_word s0_late late
apick_early_p1 [p1_early early_select] p1_from_early gate_and
apick_early_p0 [p0_early early_select] p0_from_early gate_and
apick_early_s1 [s1_early early_select] s1_from_early gate_and
apick_early_s0 [s0_early early_select] s0_from_early gate_and
apick_late_p1 [p1_late late_word] p1_from_late gate_and
apick_late_p0 [p0_late late_word] p0_from_late gate_and
apick_late_s1 [s1_late late_word] s1_from_late gate_and
apick_late_s0 [s0_late late_word] s0_from_late gate_and
aword_p1 [p1_from_early p1_from_late] p1_digital gate_or
aword_p0 [p0_from_early p0_from_late] p0_digital gate_or
aword_s1 [s1_from_early s1_from_late] s1_digital gate_or
aword_s0 [s0_from_early s0_from_late] s0_digital gate_or

aword [p1_digital p0_digital s1_digital s0_digital fast_digital_out late_digital_out] [p1_drive p0_drive s1_drive s0_drive fast late] driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise={t_edge} t_fall={t_edge}
rp1 p1_drive p1 {r_logic}
rp0 p0_drive p0 {r_logic}
rs1 s1_drive s1 {r_logic}
rs0 s0_drive s0 {r_logic}

.save v(inp) v(inn) v(div_clk) v(p1) v(p0) v(s1) v(s0) v(fast) v(late) i(vsupply)

.control
set num_threads=1
option klu
* the a-devices would cut trtol to 1 and triple the run, and the bench counts whole cycles
set xtrtol=7
option reltol=5e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13
* 50 ps steps move the divided edges by under 30 ps against 30 ps steps
* the run starts from 0 V everywhere, as at power-up, which also tests the self-start
tran 50p 5.14u 0 50p uic
let last = length(time) - 1
let supply_ma = -1000 * integ(i(vsupply))[last] / time[last]
print supply_ma
set wr_singlescale
set wr_vecnames
let clock = v(inp) - v(inn)
wrdata divider.txt clock v(div_clk) v(p1) v(p0) v(s1) v(s0) v(fast) v(late)
.endc
.end
