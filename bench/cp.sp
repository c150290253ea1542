charge pump currents, mismatch and charge per cycle
.param vlow=0.45 vhigh={vdd-0.45}

vsup vdd 0 {vdd}
vcode_on on 0 {vdd}

* static drive for the currents
xbias vdd iref vmid tail_vco tail_psc vdd 0 esparto_bias
xvco_tail tail_vco tail_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xpsc_tail tail_psc tail_psc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xcp up upb dn dnb out hold vmid iref icp3 icp2 icp1 icp0 vdd 0 esparto_cp
vhold hold_src 0 0
rhold hold_src hold 1k
vicp3 icp3 0 {vdd}
vicp2 icp2 0 0
vicp1 icp1 0 0
vicp0 icp0 0 0
vup up_src 0 0
vupb upb_src 0 {vdd}
vdn dn_src 0 0
vdnb dnb_src 0 {vdd}
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k
vout out 0 0.9

* seven units of the filter's R1
vr1 r1_0 0 0.5
xr1_0 r1_0 r1_1 0 sky130_fd_pr__res_high_po_1p41 l=20.5 mult=1 m=1
xr1_1 r1_1 r1_2 0 sky130_fd_pr__res_high_po_1p41 l=20.5 mult=1 m=1
xr1_2 r1_2 r1_3 0 sky130_fd_pr__res_high_po_1p41 l=20.5 mult=1 m=1
xr1_3 r1_3 r1_4 0 sky130_fd_pr__res_high_po_1p41 l=20.5 mult=1 m=1
xr1_4 r1_4 r1_5 0 sky130_fd_pr__res_high_po_1p41 l=20.5 mult=1 m=1
xr1_5 r1_5 r1_6 0 sky130_fd_pr__res_high_po_1p41 l=20.5 mult=1 m=1
xr1_6 r1_6 0 0 sky130_fd_pr__res_high_po_1p41 l=20.5 mult=1 m=1

* pfd at zero phase error, output held at each compliance end and at mid-rail
vclock clock_src 0 pulse(0 {vdd} 1n 100p 100p 7.7125n 15.625n)
xbias_lo vdd iref_lo vmid_lo tail_vco_lo tail_psc_lo vdd 0 esparto_bias
xvco_tail_lo tail_vco_lo tail_vco_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xpsc_tail_lo tail_psc_lo tail_psc_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
rref_lo clock_src ref_lo 1k
rdiv_lo clock_src div_lo 1k
xpfd_lo ref_lo div_lo 0 up_lo upb_lo dn_lo dnb_lo vdd 0 esparto_pfd
xcp_lo up_lo upb_lo dn_lo dnb_lo out_lo 0 vmid_lo iref_lo on 0 0 0 vdd 0 esparto_cp
vout_lo out_lo 0 {vlow}

vsup_mid vdd_mid 0 {vdd}
xbias_mid vdd_mid iref_mid vmid_mid tail_vco_mid tail_psc_mid vdd_mid 0 esparto_bias
xvco_tail_mid tail_vco_mid tail_vco_mid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xpsc_tail_mid tail_psc_mid tail_psc_mid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
rref_mid clock_src ref_mid 1k
rdiv_mid clock_src div_mid 1k
xpfd_mid ref_mid div_mid 0 up_mid upb_mid dn_mid dnb_mid vdd_mid 0 esparto_pfd
xcp_mid up_mid upb_mid dn_mid dnb_mid out_mid 0 vmid_mid iref_mid on 0 0 0 vdd_mid 0 esparto_cp
vout_mid out_mid 0 {vdd/2}

xbias_hi vdd iref_hi vmid_hi tail_vco_hi tail_psc_hi vdd 0 esparto_bias
xvco_tail_hi tail_vco_hi tail_vco_hi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xpsc_tail_hi tail_psc_hi tail_psc_hi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
rref_hi clock_src ref_hi 1k
rdiv_hi clock_src div_hi 1k
xpfd_hi ref_hi div_hi 0 up_hi upb_hi dn_hi dnb_hi vdd 0 esparto_pfd
xcp_hi up_hi upb_hi dn_hi dnb_hi out_hi 0 vmid_hi iref_hi on 0 0 0 vdd 0 esparto_cp
vout_hi out_hi 0 {vhigh}

.control
set num_threads=1

* up, down and sink currents at the compliance ends and mid-rail, code 8
op
let vd = v(vdd)
let vm = vd/2
let vh = vd-0.45
set vd = $&vd
set vm = $&vm
set vh = $&vh
let r1_kohm = -0.5/vr1#branch/1000
set r1_kohm = $&r1_kohm
print r1_kohm
foreach point 1 2 3 4 5
  if $point = 1
    set name = lo
    alter vout dc = 0.45
  end
  if $point = 2
    set name = mid
    alter vout dc = $vm
  end
  if $point = 3
    set name = hi
    alter vout dc = $vh
  end
  if $point = 4
    set name = c0
    alter vout dc = $vm
    alter vicp3 dc = 0
  end
  if $point = 5
    set name = c15
    alter vicp3 dc = $vd
    alter vicp2 dc = $vd
    alter vicp1 dc = $vd
    alter vicp0 dc = $vd
  end
  op
  let i_off = vout#branch*1e6
  set i_off = $&i_off
  alter vup dc = $vd
  alter vupb dc = 0
  op
  let i_up = vout#branch*1e6
  set i_up = $&i_up
  alter vup dc = 0
  alter vupb dc = $vd
  alter vdn dc = $vd
  alter vdnb dc = 0
  op
  let i_dn = vout#branch*1e6
  set i_dn = $&i_dn
  alter vdn dc = 0
  alter vdnb dc = $vd
  let icp_up = $i_up - $i_off
  let icp_dn = $i_off - $i_dn
  let sink = -$i_off
  let mismatch = 200*(icp_up - icp_dn)/(icp_up + icp_dn)
  set icp_up = $&icp_up
  set icp_dn = $&icp_dn
  set sink = $&sink
  set mismatch = $&mismatch
  set sink_$name = $sink
  if $point = 2
    let icp_r1_v = (icp_up + icp_dn)/2*$r1_kohm/1000
    print icp_r1_v
  end
  echo "icp_up_ua_$name = $icp_up"
  echo "icp_dn_ua_$name = $icp_dn"
  if $point ne 4
    echo "sink_ua_$name = $sink"
    echo "mismatch_pct_$name = $mismatch"
  end
end

* net charge per reference cycle at zero phase error, cycles 5 to 12
tran 2p 200n 0 20p
let t0 = 1n + 4*15.625n
let t1 = 1n + 12*15.625n
set t0 = $&t0
set t1 = $&t1
let q_lo = integ(vout_lo#branch)
let q_mid = integ(vout_mid#branch)
let q_hi = integ(vout_hi#branch)
let e_mid = integ(vsup_mid#branch)
meas tran q_lo_0 find q_lo at=$t0
meas tran q_lo_1 find q_lo at=$t1
meas tran q_mid_0 find q_mid at=$t0
meas tran q_mid_1 find q_mid at=$t1
meas tran q_hi_0 find q_hi at=$t0
meas tran q_hi_1 find q_hi at=$t1
meas tran e_mid_0 find e_mid at=$t0
meas tran e_mid_1 find e_mid at=$t1
let q_cycle_fc_lo = (q_lo_1 - q_lo_0)/8*1e15
let q_cycle_fc_mid = (q_mid_1 - q_mid_0)/8*1e15
let q_cycle_fc_hi = (q_hi_1 - q_hi_0)/8*1e15
print q_cycle_fc_lo q_cycle_fc_mid q_cycle_fc_hi
let sink_charge_fc = 15.625e-9*1e15*1e-6
let q_pulse_fc_lo = q_cycle_fc_lo + $sink_lo*sink_charge_fc
let q_pulse_fc_mid = q_cycle_fc_mid + $sink_mid*sink_charge_fc
let q_pulse_fc_hi = q_cycle_fc_hi + $sink_hi*sink_charge_fc
print q_pulse_fc_lo q_pulse_fc_mid q_pulse_fc_hi
let power_uw = -(e_mid_1 - e_mid_0)/(8*15.625e-9)*$vd*1e6
print power_uw
.endc
.end
