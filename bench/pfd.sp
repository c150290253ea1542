phase detector reset, dead zone and hold
vsup vdd 0 {vdd}
vref ref_src 0 pwl(
+ 0 0 1.0000n 0 1.1000n {vdd} 8.8125n {vdd}
+ 8.9125n 0 16.6250n 0 16.7250n {vdd} 24.4375n {vdd}
+ 24.5375n 0 32.2500n 0 32.3500n {vdd} 40.0625n {vdd}
+ 40.1625n 0 47.8750n 0 47.9750n {vdd} 55.6875n {vdd}
+ 55.7875n 0 63.5000n 0 63.6000n {vdd} 71.3125n {vdd}
+ 71.4125n 0 79.1250n 0 79.2250n {vdd} 86.9375n {vdd}
+ 87.0375n 0 94.7500n 0 94.8500n {vdd} 102.5625n {vdd}
+ 102.6625n 0 110.3750n 0 110.4750n {vdd} 118.1875n {vdd}
+ 118.2875n 0 126.0000n 0 126.1000n {vdd} 133.8125n {vdd}
+ 133.9125n 0 141.6250n 0 141.7250n {vdd} 149.4375n {vdd}
+ 149.5375n 0 157.2500n 0 157.3500n {vdd} 165.0625n {vdd}
+ 165.1625n 0 172.8750n 0 172.9750n {vdd} 180.6875n {vdd}
+ 180.7875n 0 188.5000n 0 188.6000n {vdd} 196.3125n {vdd}
+ 196.4125n 0 204.1250n 0 204.2250n {vdd} 211.9375n {vdd}
+ 212.0375n 0)
vdiv div_src 0 pwl(
+ 0 0 1.0000n 0 1.1000n {vdd} 8.8125n {vdd}
+ 8.9125n 0 16.6250n 0 16.7250n {vdd} 24.4375n {vdd}
+ 24.5375n 0 32.2500n 0 32.3500n {vdd} 40.0625n {vdd}
+ 40.1625n 0 47.8850n 0 47.9850n {vdd} 55.6975n {vdd}
+ 55.7975n 0 63.4900n 0 63.5900n {vdd} 71.3025n {vdd}
+ 71.4025n 0 79.1550n 0 79.2550n {vdd} 86.9675n {vdd}
+ 87.0675n 0 94.7200n 0 94.8200n {vdd} 102.5325n {vdd}
+ 102.6325n 0 110.4750n 0 110.5750n {vdd} 118.2875n {vdd}
+ 118.3875n 0 125.9000n 0 126.0000n {vdd} 133.7125n {vdd}
+ 133.8125n 0 141.9250n 0 142.0250n {vdd} 149.7375n {vdd}
+ 149.8375n 0 156.9500n 0 157.0500n {vdd} 164.7625n {vdd}
+ 164.8625n 0 174.8750n 0 174.9750n {vdd} 182.6875n {vdd}
+ 182.7875n 0 190.5000n 0 190.6000n {vdd} 198.3125n {vdd}
+ 198.4125n 0 206.1250n 0 206.2250n {vdd} 213.9375n {vdd}
+ 214.0375n 0)
vhold hold_src 0 pwl(0 0 170n 0 170.1n {vdd})
rref ref_src ref 1k
rdiv div_src div 1k
rhold hold_src hold 1k

xpfd ref div hold up upb dn dnb vdd 0 esparto_pfd
xbias vdd iref vmid tail_vco tail_psc vdd 0 esparto_bias
xvco_tail tail_vco tail_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xpsc_tail tail_psc tail_psc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xcp up upb dn dnb out 0 vmid iref vdd 0 0 0 vdd 0 esparto_cp
vout out 0 {vdd/2}

.control
set num_threads=1
tran 2p 220n 0 20p
let vm = v(vdd)[0]/2
set vm = $&vm

* edges of cycles 2 to 10; the phase error steps 0, +-10, +-30, +-100, +-300 ps
meas tran up_rise_2 when v(up)=$vm rise=1 td=31.250n
meas tran up_fall_2 when v(up)=$vm fall=1 td=31.250n
meas tran dn_rise_2 when v(dn)=$vm rise=1 td=31.250n
meas tran dn_fall_2 when v(dn)=$vm fall=1 td=31.250n
meas tran up_rise_3 when v(up)=$vm rise=1 td=46.875n
meas tran up_fall_3 when v(up)=$vm fall=1 td=46.875n
meas tran dn_rise_3 when v(dn)=$vm rise=1 td=46.875n
meas tran dn_fall_3 when v(dn)=$vm fall=1 td=46.875n
meas tran up_rise_4 when v(up)=$vm rise=1 td=62.500n
meas tran up_fall_4 when v(up)=$vm fall=1 td=62.500n
meas tran dn_rise_4 when v(dn)=$vm rise=1 td=62.500n
meas tran dn_fall_4 when v(dn)=$vm fall=1 td=62.500n
meas tran up_rise_5 when v(up)=$vm rise=1 td=78.125n
meas tran up_fall_5 when v(up)=$vm fall=1 td=78.125n
meas tran dn_rise_5 when v(dn)=$vm rise=1 td=78.125n
meas tran dn_fall_5 when v(dn)=$vm fall=1 td=78.125n
meas tran up_rise_6 when v(up)=$vm rise=1 td=93.750n
meas tran up_fall_6 when v(up)=$vm fall=1 td=93.750n
meas tran dn_rise_6 when v(dn)=$vm rise=1 td=93.750n
meas tran dn_fall_6 when v(dn)=$vm fall=1 td=93.750n
meas tran up_rise_7 when v(up)=$vm rise=1 td=109.375n
meas tran up_fall_7 when v(up)=$vm fall=1 td=109.375n
meas tran dn_rise_7 when v(dn)=$vm rise=1 td=109.375n
meas tran dn_fall_7 when v(dn)=$vm fall=1 td=109.375n
meas tran up_rise_8 when v(up)=$vm rise=1 td=125.000n
meas tran up_fall_8 when v(up)=$vm fall=1 td=125.000n
meas tran dn_rise_8 when v(dn)=$vm rise=1 td=125.000n
meas tran dn_fall_8 when v(dn)=$vm fall=1 td=125.000n
meas tran up_rise_9 when v(up)=$vm rise=1 td=140.625n
meas tran up_fall_9 when v(up)=$vm fall=1 td=140.625n
meas tran dn_rise_9 when v(dn)=$vm rise=1 td=140.625n
meas tran dn_fall_9 when v(dn)=$vm fall=1 td=140.625n
meas tran up_rise_10 when v(up)=$vm rise=1 td=156.250n
meas tran up_fall_10 when v(up)=$vm fall=1 td=156.250n
meas tran dn_rise_10 when v(dn)=$vm rise=1 td=156.250n
meas tran dn_fall_10 when v(dn)=$vm fall=1 td=156.250n

* reset pulse at zero phase error
let reset_ps = ((up_fall_2 - up_rise_2) + (dn_fall_2 - dn_rise_2))/2*1e12
print reset_ps

* up minus down width against the phase error
let pfd_diff_ps_p10 = ((up_fall_3 - up_rise_3) - (dn_fall_3 - dn_rise_3))*1e12
let pfd_diff_ps_m10 = ((up_fall_4 - up_rise_4) - (dn_fall_4 - dn_rise_4))*1e12
let pfd_diff_ps_p30 = ((up_fall_5 - up_rise_5) - (dn_fall_5 - dn_rise_5))*1e12
let pfd_diff_ps_m30 = ((up_fall_6 - up_rise_6) - (dn_fall_6 - dn_rise_6))*1e12
let pfd_diff_ps_p100 = ((up_fall_7 - up_rise_7) - (dn_fall_7 - dn_rise_7))*1e12
let pfd_diff_ps_m100 = ((up_fall_8 - up_rise_8) - (dn_fall_8 - dn_rise_8))*1e12
let pfd_diff_ps_p300 = ((up_fall_9 - up_rise_9) - (dn_fall_9 - dn_rise_9))*1e12
let pfd_diff_ps_m300 = ((up_fall_10 - up_rise_10) - (dn_fall_10 - dn_rise_10))*1e12
print pfd_diff_ps_p10 pfd_diff_ps_m10 pfd_diff_ps_p30 pfd_diff_ps_m30
print pfd_diff_ps_p100 pfd_diff_ps_m100 pfd_diff_ps_p300 pfd_diff_ps_m300
let gain_10ps = (pfd_diff_ps_p10 - pfd_diff_ps_m10)/20
print gain_10ps

* held in reset with div 2 ns late
let window = time gt 172e-9
let hold_up_max_v = vecmax(v(up)*window)
let hold_dn_max_v = vecmax(v(dn)*window)
print hold_up_max_v hold_dn_max_v
.endc
.end
