* reference path, pfd, pump, filter and bias of esparto_core, with the phase-window cell's input
* stages in place of the cell; its output is judged only in the transistor run, and the whole cell
* cost the settling run about a fifth of its cpu at ff
.subckt esparto_settle_core ref_in div_clk ref_clk vctrl hold en icp3 icp2 icp1 icp0 ibias_vco
+ ibias_psc vdd vss
xrefbuf ref_in ref_clk vdd vss esparto_refbuf
xpfd ref_clk div_clk hold up upb dn dnb vdd vss esparto_pfd
xcp up upb dn dnb cp_out hold vmid iref icp3 icp2 icp1 icp0 vdd vss esparto_cp
xfilter cp_out vctrl hold vmid vdd vss esparto_filter
xbias en iref vmid ibias_vco ibias_psc vdd vss esparto_bias

* phase-window input stages, the up and dn nor and the ref_clk inverter
xlockwin_or_up_n lockwin_pulse_b up vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xlockwin_or_dn_n lockwin_pulse_b dn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xlockwin_or_up_p lockwin_or_stack up vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.3654
+ as=0.3654 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23
xlockwin_or_dn_p lockwin_pulse_b dn lockwin_or_stack vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.23 nrs=0.23
xlockwin_ref_n lockwin_ref_b ref_clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.2436
+ as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xlockwin_ref_p lockwin_ref_b ref_clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872
+ as=0.4872 pd=3.94 ps=3.94 nrd=0.173 nrs=0.173

* the stages' next gates and wires: the pulse inverter, the ramp resistor and 2 fF on pulse_b, the
* stretch chain's first inverter, three capture clocks and 2 fF on ref_b
cw_lockwin_pulse_b lockwin_pulse_b vss 6f
cw_lockwin_ref_b lockwin_ref_b vss 14f

* wire loads, about 0.1 fF/um
cw_ref_clk ref_clk vss 8f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_lockwin_up up vss 1f
cw_lockwin_dn dn vss 1f
cw_lockwin_ref ref_clk vss 1f
cw_cp_out cp_out vss 10f
cw_vmid vmid vss 20f
cw_iref iref vss 10f
.ends esparto_settle_core
