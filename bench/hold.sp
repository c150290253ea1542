pump, filter and bias in hold
.param vhigh=1.5

vsup vdd 0 {vdd}
vhold hold_src 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 7.7125n 15.625n)
vdiv div_src 0 pulse(0 {vdd} 2n 100p 100p 7.2015n 14.603n)

* c1 starts at 0 V
xbias_0 vdd iref_0 vmid_0 tail_vco_0 tail_psc_0 vdd 0 esparto_bias
xvco_tail_0 tail_vco_0 tail_vco_0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xpsc_tail_0 tail_psc_0 tail_psc_0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
rref_0 ref_src ref_0 1k
rdiv_0 div_src div_0 1k
rhold_0 hold_src hold_0 1k
xpfd_0 ref_0 div_0 hold_0 up_0 upb_0 dn_0 dnb_0 vdd 0 esparto_pfd
xcp_0 up_0 upb_0 dn_0 dnb_0 in_0 hold_0 vmid_0 iref_0 vdd 0 0 0 vdd 0 esparto_cp
xfilter_0 in_0 vctrl_0 hold_0 vmid_0 vdd 0 esparto_filter
cvar_0 vctrl_0 0 1p

* c1 starts at 1.5 V
xbias_15 vdd iref_15 vmid_15 tail_vco_15 tail_psc_15 vdd 0 esparto_bias
xvco_tail_15 tail_vco_15 tail_vco_15 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xpsc_tail_15 tail_psc_15 tail_psc_15 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
rref_15 ref_src ref_15 1k
rdiv_15 div_src div_15 1k
rhold_15 hold_src hold_15 1k
xpfd_15 ref_15 div_15 hold_15 up_15 upb_15 dn_15 dnb_15 vdd 0 esparto_pfd
xcp_15 up_15 upb_15 dn_15 dnb_15 in_15 hold_15 vmid_15 iref_15 vdd 0 0 0 vdd 0 esparto_cp
xfilter_15 in_15 vctrl_15 hold_15 vmid_15 vdd 0 esparto_filter
cvar_15 vctrl_15 0 1p

* bias enabled at 100 ns
ven en_src 0 pwl(0 0 100n 0 100.1n {vdd})
ren en_src en_s 1k
xbias_s en_s iref_s vmid_s tail_vco_s tail_psc_s vdd 0 esparto_bias
vtail_vco_s tail_vco_s tail_vco_load 0
vtail_psc_s tail_psc_s tail_psc_load 0
xvco_tail_s tail_vco_load tail_vco_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xpsc_tail_s tail_psc_load tail_psc_load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
viref_s iref_s iref_load 0
xiref_load iref_load iref_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=8

.ic v(xfilter_0.c1_top)=0 v(xfilter_15.c1_top)={vhigh}

.control
set num_threads=1
tran 0.5n 1.2u
let err_0 = (v(vctrl_0)-v(vmid_0))*1000
let err_15 = (v(vctrl_15)-v(vmid_15))*1000
meas tran vctrl_err_mv_c0 find err_0 at=1u
meas tran vctrl_err_mv_c15 find err_15 at=1u
meas tran start_c0_v find v(xfilter_0.c1_top) at=0
meas tran start_c15_v find v(xfilter_15.c1_top) at=0
meas tran vmid_v find v(vmid_0) at=1u
let iref_ua = viref_s#branch*1e6
meas tran bias_off_ua find iref_ua at=90n
meas tran bias_on_ua find iref_ua at=1.1u
let ready_level = 0.9*bias_on_ua
set ready_level = $&ready_level
meas tran bias_ready when iref_ua=$ready_level rise=1 td=100n
let bias_start_ns = (bias_ready - 100e-9)*1e9
meas tran vmid_start_v find v(vmid_s) at=1.1u
let tail_vco = vtail_vco_s#branch*1e6
let tail_psc = vtail_psc_s#branch*1e6
meas tran tail_vco_ua find tail_vco at=1.1u
meas tran tail_psc_ua find tail_psc at=1.1u
print bias_start_ns
let pulse_max_v = max(vecmax(v(up_0)), max(vecmax(v(dn_0)), max(vecmax(v(up_15)), vecmax(v(dn_15)))))
print pulse_max_v
.endc
.end
