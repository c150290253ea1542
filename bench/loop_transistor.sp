loop transistor run: every analog block as transistors with the modulator acting, started in lock

.include $ROOT/spice/esparto_synth.sp
.include $ROOT/spice/esparto_core.sp
.include $ROOT/spice/esparto_coil.sp
.include $ROOT/spice/esparto_divider.sp
.include $ROOT/spice/esparto_mash_cosim.sp

vdd vdd 0 {vdd}

* 64 MHz reference through 50 ohm with 1 ns edges
* it stays low through the pre-run, which places it; the single edge of vclear comes first and
* resets the PFD, which the pre-run's divided edges have left with dn high
* in the pre-run vclear gives one probe edge, which times the reference buffer at this step
vref ref_drive clear_drive pulse(0 {vdd} $REFERENCE 1n 1n 6.8125n 15.625n)
vclear clear_drive 0 pulse(0 {vdd} $PROBE 1n 1n 1.5n 1)
rref ref_drive ref_in 50

* preset codes through the logic's output impedance
vhold hold_drive 0 0
rhold hold_drive hold 1k
ven en_drive 0 {vdd}
ren en_drive en 1k
* the pump stays at code 0 until the clearing edge has passed, so the pre-run moves no charge
vicp3 icp3_drive 0 pulse(0 $ICP3 $PUMP 100p 100p 1 2)
vicp2 icp2_drive 0 pulse(0 $ICP2 $PUMP 100p 100p 1 2)
vicp1 icp1_drive 0 pulse(0 $ICP1 $PUMP 100p 100p 1 2)
vicp0 icp0_drive 0 pulse(0 $ICP0 $PUMP 100p 100p 1 2)
ricp3 icp3_drive icp3 1k
ricp2 icp2_drive icp2 1k
ricp1 icp1_drive icp1 1k
ricp0 icp0_drive icp0 1k
* the code is applied after the operating point, as in the tuning runs
vbank3 bank3_drive 0 pwl(0 0 0.5n 0 0.6n $BANK3)
vbank2 bank2_drive 0 pwl(0 0 0.5n 0 0.6n $BANK2)
vbank1 bank1_drive 0 pwl(0 0 0.5n 0 0.6n $BANK1)
vbank0 bank0_drive 0 pwl(0 0 0.5n 0 0.6n $BANK0)
rbank3 bank3_drive bank3 1k
rbank2 bank2_drive bank2 1k
rbank1 bank1_drive bank1 1k
rbank0 bank0_drive bank0 1k

xsynth ref_in lo_p lo_n ref_clk div_clk vctrl window p1 p0 s1 s0 bank3 bank2 bank1 bank0
+ icp3 icp2 icp1 icp0 hold bypass en vdd 0 esparto_synth
rbypass bypass 0 1k
xmash div_clk p1 p0 s1 s0 vdd 0 esparto_mash_cosim fcw=$FCW

* the logic's window input
xwindow_n window_b window 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xwindow_p window_b window vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mixer load
cmixer_p lo_p 0 200f
cmixer_n lo_n 0 200f

* start-up kick across the tank
ikick xsynth.outn xsynth.outp pulse(0 1m 0.1n 50p 50p 0.2n 1)

.ic v(xsynth.xvco.tail)={0.24*vdd}
$TANK
.ic v(vctrl)=$VCTRL0 v(xsynth.xcore.cp_out)=$VCTRL0 v(xsynth.xcore.xfilter.c1_top)=$C1TOP

* pfd flip-flops cleared, up's as for a low reference
* dn's clock state depends on where the counters leave div_clk, so only its latch is set
.ic v(xsynth.xcore.xpfd.up_a)={vdd} v(xsynth.xcore.xpfd.up_b)={vdd} v(xsynth.xcore.xpfd.up_c)={vdd}
+ v(xsynth.xcore.xpfd.up_d)=0 v(xsynth.xcore.xpfd.up_q)=0 v(xsynth.xcore.xpfd.up_qb)={vdd}
+ v(xsynth.xcore.xpfd.dn_b)={vdd} v(xsynth.xcore.xpfd.dn_q)=0 v(xsynth.xcore.xpfd.dn_qb)={vdd}

.control
set num_threads=1
option method=trap
option klu
* the a-devices would cut trtol to 1, which only adds steps between the edges that are measured
set xtrtol=7
option rshunt=1e9
set wr_singlescale
set wr_vecnames
save v(xsynth.outp) v(xsynth.outn) v(ref_clk) v(div_clk) v(vctrl) v(p1) v(p0) v(s1) v(s0)
+ v(xsynth.xcore.up) v(xsynth.xcore.dn) v(window) i(vdd) v(xsynth.xdivider.mux)

* pre-run, then the reference and pump placed from its divided edges
* the run stops again once the last judged cycle has passed, well before the stop time of tran
if $PAUSE = 1
 stop when time = $PRERUN
end
tran 10p $STOP 0 $TMAX
if $PAUSE = 1
 delete all
 set run = $curplot
 wrdata $PREWAVE v(div_clk) v(ref_clk) v(p1) v(p0) v(s1) v(s0) v(xsynth.outp) v(xsynth.outn) v(xsynth.xdivider.mux)
 shell $PLACER
 load $PLACEMENT
 set reference = $&reference
 set clearing = $&clearing
 set pump = $&pump
 set finish = $&finish
 setplot $run
 stop when time = $finish
 alter vref pulse = [ 0 $VDD $reference 1n 1n 6.8125n 15.625n ]
 alter vclear pulse = [ 0 $VDD $clearing 1n 1n 1.5n 1 ]
 alter vicp3 pulse = [ 0 $ICP3 $pump 100p 100p 1 2 ]
 alter vicp2 pulse = [ 0 $ICP2 $pump 100p 100p 1 2 ]
 alter vicp1 pulse = [ 0 $ICP1 $pump 100p 100p 1 2 ]
 alter vicp0 pulse = [ 0 $ICP0 $pump 100p 100p 1 2 ]
 resume
end

let points = length(time)
echo "transient points $&points"
wrdata $WAVE v(xsynth.outp) v(xsynth.outn) v(ref_clk) v(div_clk) v(vctrl) v(p1) v(p0) v(s1) v(s0)
+ v(xsynth.xcore.up) v(xsynth.xcore.dn) v(window) i(vdd)
.endc

.end
