* reference path, pfd with its phase window, pump, filter and bias
.subckt esparto_core ref_in div_clk ref_clk vctrl hold en icp3 icp2 icp1 icp0 ibias_vco ibias_psc window
+ vdd vss
xrefbuf ref_in ref_clk vdd vss esparto_refbuf
xpfd ref_clk div_clk hold up upb dn dnb vdd vss esparto_pfd
xlockwin up dn ref_clk window vdd vss esparto_lockwin
xcp up upb dn dnb cp_out hold vmid iref icp3 icp2 icp1 icp0 vdd vss esparto_cp
xfilter cp_out vctrl hold vmid vdd vss esparto_filter
xbias en iref vmid ibias_vco ibias_psc vdd vss esparto_bias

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
.ends esparto_core
