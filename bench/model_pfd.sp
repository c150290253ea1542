model fit pfd reset pulse and bias start

vsup vdd 0 {vdd}

* pfd at zero phase error into the pump, 1 ns rise through 1 kohm
* four reference cycles, then the clock rests so that the bias start runs on without pfd edges
vclock clock_src 0 pwl(0 0 1n 0 1.1n {vdd} 8.8125n {vdd} 8.9125n 0 16.625n 0 16.725n {vdd} 24.4375n {vdd} 24.5375n 0 32.25n 0 32.35n {vdd} 40.0625n {vdd} 40.1625n 0 47.875n 0 47.975n {vdd} 55.6875n {vdd} 55.7875n 0)
rref clock_src ref_p 1k
rdiv clock_src div_p 1k
xbias_p vdd iref_p vmid_p tail_vco_p tail_psc_p vdd 0 esparto_bias
xvco_tail_p tail_vco_p tail_vco_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xpsc_tail_p tail_psc_p tail_psc_p 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xpfd ref_p div_p 0 up_p upb_p dn_p dnb_p vdd 0 esparto_pfd
xcp_p up_p upb_p dn_p dnb_p out_p 0 vmid_p iref_p icp3 icp2 icp1 icp0 vdd 0 esparto_cp
vicp3 icp3 0 $ICP3
vicp2 icp2 0 $ICP2
vicp1 icp1 0 $ICP1
vicp0 icp0 0 $ICP0
cw_up up_p 0 3f
cw_dn dn_p 0 3f
vout_p out_p 0 {vdd/2}

* bias from enable
ven en_src 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren en_src en_s 1k
xbias_s en_s iref_s vmid_s tail_vco_s tail_psc_s vdd 0 esparto_bias
xvco_tail_s tail_vco_s tail_vco_s 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xpsc_tail_s tail_psc_s tail_psc_s 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xiref_s iref_s iref_s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
cw_vmid_s vmid_s 0 20f

.control
set num_threads=1

* reset pulse on fine steps
tran 5p 60n 0 50p
let vm = v(vdd)[0]/2
meas tran up_rise when v(up_p)=$&vm rise=1 td=31n
meas tran up_fall when v(up_p)=$&vm fall=1 td=31n
meas tran dn_rise when v(dn_p)=$&vm rise=1 td=31n
meas tran dn_fall when v(dn_p)=$&vm fall=1 td=31n
let reset_width = ((up_fall - up_rise) + (dn_fall - dn_rise))/2
echo "pfd reset $&reset_width"
destroy all

* the bias start takes about 100 ns, so it runs to 0.8 us on 1 ns steps
tran 0.1n 0.8u 0 1n
set wr_singlescale
set wr_vecnames
wrdata $BIAS_WAVE v(tail_vco_s) v(tail_vco_p)
.endc

.end
