model fit pump and filter: bias, pump currents at the operating code, filter values

.param vpump=0.9

vsup vdd 0 {vdd}
vcode_on on 0 {vdd}

* pump at the operating code, static drive, output held
xbias vdd iref vmid tail_vco tail_psc vdd 0 esparto_bias
xvco_tail tail_vco tail_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xpsc_tail tail_psc tail_psc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xcp up upb dn dnb out hold vmid iref icp3 icp2 icp1 icp0 vdd 0 esparto_cp
vhold hold_src 0 0
rhold hold_src hold 1k
vicp3 icp3 0 $ICP3
vicp2 icp2 0 $ICP2
vicp1 icp1 0 $ICP1
vicp0 icp0 0 $ICP0
vup up_src 0 0
vupb upb_src 0 {vdd}
vdn dn_src 0 0
vdnb dnb_src 0 {vdd}
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k
vout out 0 {vpump}

* filter with an idle pump; the 1 MH choke sets the dc point and is open from 10 kHz up
xbias_f vdd iref_f vmid_f tail_vco_f tail_psc_f vdd 0 esparto_bias
xvco_tail_f tail_vco_f tail_vco_f 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xpsc_tail_f tail_psc_f tail_psc_f 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xcp_f 0 on 0 on in_f 0 vmid_f iref_f icp3 icp2 icp1 icp0 vdd 0 esparto_cp
xfilter in_f vctrl_f 0 vmid_f vdd 0 esparto_filter
cw_cp_out in_f 0 10f
lchoke in_f vmid_f 1e6
iprobe 0 in_f dc 0 ac 1

.control
set num_threads=1
op
let vd = v(vdd)
set vd = "$&vd"
echo "bias vmid $&v(vmid)"

* up, down and off currents with the output held at each point
foreach point $PUMP_POINTS
 alter vout dc = $point
 op
 let i_off = vout#branch
 set i_off = $&i_off
 alter vup dc = $vd
 alter vupb dc = 0
 op
 let i_up = vout#branch
 set i_up = $&i_up
 alter vup dc = 0
 alter vupb dc = $vd
 alter vdn dc = $vd
 alter vdnb dc = 0
 op
 let i_dn = vout#branch
 set i_dn = $&i_dn
 alter vdn dc = 0
 alter vdnb dc = $vd
 echo "pump vctrl $point off $i_off up $i_up dn $i_dn"
end
destroy all

* filter response to a current into its input
set wr_singlescale
set wr_vecnames
ac dec 10 10k 100meg
wrdata $FILTER_WAVE v(in_f) v(xfilter.c1_top) v(vctrl_f)
destroy all

.endc

.end
