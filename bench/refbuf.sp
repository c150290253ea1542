reference buffer delay, edges and duty cycle
vsup vdd 0 {vdd}
vsource ref_src 0 pulse(0 {vdd} 1n 1n 1n 6.8125n 15.625n)
rsource ref_src ref_in 50
cpad ref_in 0 0.5p

xrefbuf ref_in ref_clk vdd 0 esparto_refbuf
cw_ref_clk ref_clk 0 50f
xpfd ref_clk ref_clk 0 up upb dn dnb vdd 0 esparto_pfd

.control
set num_threads=1
tran 5p 100n 0 20p
let vm = v(vdd)[0]/2
let v10 = v(vdd)[0]*0.1
let v90 = v(vdd)[0]*0.9
set vm = $&vm
set v10 = $&v10
set v90 = $&v90

* cycles 3 to 5
meas tran in_rise when v(ref_in)=$vm rise=1 td=47n
meas tran in_fall when v(ref_in)=$vm fall=1 td=47n
meas tran out_rise when v(ref_clk)=$vm rise=1 td=47n
meas tran out_fall when v(ref_clk)=$vm fall=1 td=47n
meas tran out_rise_next when v(ref_clk)=$vm rise=1 td=62.625n
meas tran edge_rise_10 when v(ref_clk)=$v10 rise=1 td=47n
meas tran edge_rise_90 when v(ref_clk)=$v90 rise=1 td=47n
meas tran edge_fall_90 when v(ref_clk)=$v90 fall=1 td=47n
meas tran edge_fall_10 when v(ref_clk)=$v10 fall=1 td=47n
let delay_rise_ps = (out_rise - in_rise)*1e12
let delay_fall_ps = (out_fall - in_fall)*1e12
let rise_ps = (edge_rise_90 - edge_rise_10)*1e12
let fall_ps = (edge_fall_10 - edge_fall_90)*1e12
let duty_pct = 100*(out_fall - out_rise)/(out_rise_next - out_rise)
print delay_rise_ps delay_fall_ps rise_ps fall_ps duty_pct

* supply current over cycles 3 to 5
let charge = integ(vsup#branch)
meas tran charge_0 find charge at=47n
meas tran charge_1 find charge at=93.875n
let power_uw = -(charge_1 - charge_0)/46.875e-9*v(vdd)[0]*1e6
print power_uw
.endc
.end
