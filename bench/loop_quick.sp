esparto quick behavioural loop: event-driven oscillator and dividers with the modulator, locking at 1747.4 MHz

.include $ROOT/spice/esparto_mash_cosim.sp
.include $ROOT/spice/esparto_settle_beh.sp

.param vdd=1.8
.param fcw=114517606 icp=20u sink=2u
.param f_target={fcw * 64e6 / 4194304} kvco=50e6 f_vmid={f_target - 10e6}
.csparam f_target={f_target}
.csparam kvco={kvco}
.csparam f_vmid={f_vmid}

vsupply vdd 0 dc {vdd}

* reference, 64 MHz through 50 ohm
* its first edge leads the first divided edge by about 5 ns
vref ref_drive 0 pulse(0 {vdd} 10.5n 100p 100p 7.7125n 15.625n)
rref ref_drive ref 50
cref ref 0 20f

* oscillator and dividers, with the target 10 MHz above the vmid frequency
.func esparto_osc_rate(v) {(f_vmid + (v - 0.9) * kvco) / 1e6}
xosc vctrl div_clk vdd 0 esparto_osc_div_beh fcw={fcw}
cdiv div_clk 0 20f

* the varactors' load at vctrl, as the hold bench takes it
cvaractor vctrl 0 1p

* phase detector
* both inputs are sensed at 90 % of their 100 ps edges, where the solver always
* has the edge's breakpoint, so the bridge adds under 10 ps of timing error
apfd_in [ref div_clk] [ref_d div_d] pfd_in
.model pfd_in adc_bridge in_low={0.9 * vdd} in_high={0.9 * vdd} rise_delay=10p fall_delay=10p
aone one logic_one
.model logic_one d_pullup
aup one ref_d null pfd_reset up up_b pfd_flop
adn one div_d null pfd_reset dn dn_b pfd_flop
.model pfd_flop d_dff clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=20p fall_delay=20p
areset [up dn] pfd_reset reset_gate
.model reset_gate d_and rise_delay=150p fall_delay=150p

* pump with its constant sink
apump [up dn] [up_level dn_level] pump_switch
.model pump_switch dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
bpump 0 cp i = {icp} * (v(up_level) - v(dn_level)) - {sink}

* third-order filter
r1 cp zero 25k
c1 zero 0 170p
c2 cp 0 2.5p
r3 cp vctrl 18k
c3 vctrl 0 0.7p

* preset at vmid
.ic v(vctrl)=0.9 v(cp)=0.9 v(zero)=0.9

.control
set num_threads=1
tran 200p 30u
rusage time tranpoints traniter

* phase detector edges
set wr_singlescale
set wr_vecnames
wrdata build/decks/loop_quick_edges v(ref) v(div_clk)

* lead of the reference and frequency error, averaged over windows of 64 reference cycles
* in lock the lead is the sink's share of a reference period, 1.5625 ns
let frequency_error = (v(vctrl) - 0.9) * kvco + f_vmid - f_target
let window = 64 * 15.625n
let start = 1u
while start < 30u - window
 let stop = start + window
 meas tran up_time integ v(up_level) from=$&start to=$&stop
 meas tran down_time integ v(dn_level) from=$&start to=$&stop
 meas tran error_mean avg frequency_error from=$&start to=$&stop
 let lead_ns = (up_time - down_time) / 64 * 1e9
 let error_khz = error_mean / 1e3
 echo "window from $&start s: lead_ns $&lead_ns frequency error khz $&error_khz"
 let start = start + window
end
.endc

.end
