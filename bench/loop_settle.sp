loop settling run: transistor reference path, pfd, pump, filter and bias around the event-driven oscillator and divider

.include $ROOT/bench/loop_settle_core.sp
.include $ROOT/spice/esparto_mash_cosim.sp
.include $ROOT/spice/esparto_settle_beh.sp

$OSC_MODEL

vdd vdd 0 {vdd}

* 64 MHz reference through 50 ohm with 1 ns edges, each edge in four straight segments
vref ref_drive 0 $REFERENCE_SOURCE
rref ref_drive ref_in 50

* preset codes through the logic's output impedance
vhold hold_drive 0 0
rhold hold_drive hold 1k
ven en_drive 0 {vdd}
ren en_drive en 1k
vicp3 icp3_drive 0 $ICP3
vicp2 icp2_drive 0 $ICP2
vicp1 icp1_drive 0 $ICP1
vicp0 icp0_drive 0 $ICP0
ricp3 icp3_drive icp3 1k
ricp2 icp2_drive icp2 1k
ricp1 icp1_drive icp1 1k
ricp0 icp0_drive icp0 1k

xcore ref_in div_clk ref_clk vctrl hold en icp3 icp2 icp1 icp0 ibias_vco ibias_psc vdd 0
+ esparto_settle_core
xosc vctrl div_clk vdd 0 esparto_osc_div_beh fcw=$FCW
cw_div_clk div_clk 0 20f

* the oscillator's and prescaler's bias inputs
xload_vco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xload_psc ibias_psc ibias_psc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* the varactors' load at vctrl, from the oscillator bench
cvaractor vctrl 0 $CVAR

.ic v(vctrl)=$VCTRL0 v(xcore.cp_out)=$VCTRL0 v(xcore.xfilter.c1_top)=$VCTRL0

* pfd flip-flops cleared as in the transistor run; at tt the operating point left dn high, so the
* first reference edge only cleared it and every divided edge then waited a whole cycle in dn
.ic v(xcore.xpfd.up_a)={vdd} v(xcore.xpfd.up_b)={vdd} v(xcore.xpfd.up_c)={vdd}
+ v(xcore.xpfd.up_d)=0 v(xcore.xpfd.up_q)=0 v(xcore.xpfd.up_qb)={vdd}
+ v(xcore.xpfd.dn_b)={vdd} v(xcore.xpfd.dn_q)=0 v(xcore.xpfd.dn_qb)={vdd}

.control
set num_threads=1
option method=trap
option klu
* without a shunt on every node the operating point fails at ff, and its transient fallback more
* than doubled the run's CPU there
option rshunt=1e9
* the a-devices would cut trtol to 1, which only adds steps between the edges that are measured
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(ref_clk) v(div_clk) v(vctrl) v(xcore.xfilter.c1_top) v(xosc.p1) v(xosc.p0) v(xosc.s1)
+ v(xosc.s0)

* command word steps, each altered at a pause between divided edges
stop when time = $FIRST_STEP
stop when time = $SECOND_STEP
tran 50p $STOP 0 200p
$FIRST_WORD
resume
$SECOND_WORD
resume

wrdata $WAVE v(ref_clk) v(div_clk) v(vctrl) v(xcore.xfilter.c1_top) v(xosc.p1) v(xosc.p0)
+ v(xosc.s1) v(xosc.s0)
.endc

.end
