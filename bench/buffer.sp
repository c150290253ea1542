output buffer swing and edges into the mixer load, driven by the oscillator at its top code

.include $ROOT/spice/esparto_coil.sp

* supplies, split for power
vosc vdd_osc 0 {vdd}
vbuf vdd_buf 0 {vdd}
vpsc vdd_psc 0 {vdd}

* bias with the pump's reference mirror as its iref load
xbias vdd_osc iref vmid ibias_vco ibias_psc vdd_osc 0 esparto_bias
xiref_load iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=8
cw_vmid vmid 0 20f
cw_ibias_vco ibias_vco 0 10f
cw_ibias_psc ibias_psc 0 20f

* code 0 at the top of the compliance, the highest frequency
vtune tune_drive 0 {vdd-0.45}
rtune tune_drive vctrl 1k
cw_vctrl vctrl 0 10f
vbank bank_drive 0 0
rbank3 bank_drive bank3 1k
rbank2 bank_drive bank2 1k
rbank1 bank_drive bank1 1k
rbank0 bank_drive bank0 1k

* oscillator, coil and the prescaler on the tank
xvco outp outn vctrl bank3 bank2 bank1 bank0 ibias_vco bypass vdd_osc 0 esparto_vco
rbypass bypass 0 1k
xcoil outp outn 0 esparto_coil
cw_outp outp 0 15f
cw_outn outn 0 15f
xprescaler outp outn step mux ibias_psc vdd_psc 0 esparto_prescaler
vstep step_drive 0 0
rstep step_drive step 1k
cw_mux mux 0 10f

* start-up kick, 0.2 pC across the tank
ikick outn outp pulse(0 1m 0.1n 50p 50p 0.2n 1)

* the tail starts at its oscillating level, because from its dc point the 0.5 us tail filter would creep
.ic v(xvco.tail)={0.24*vdd}

* buffer into the mixer
xbuffer outp outn lo_p lo_n vdd_buf 0 esparto_buffer
cmixer_p lo_p 0 200f
cmixer_n lo_n 0 200f

.control
set num_threads=1
option method=trap
* a 1 g shunt on every node gives the prescaler an operating point at ff, where gmin and source stepping fail
option rshunt=1e9
save v(outp) v(outn) v(lo_p) v(lo_n) v(vdd_buf) i(vbuf)
tran 10p 50n 0 10p
let vd = v(outp) - v(outn)
let supply = v(vdd_buf)[0]
let vm = supply/2
let v20 = 0.2*supply
let v80 = 0.8*supply
set vm = $&vm
set v20 = $&v20
set v80 = $&v80

* ten cycles at the end of the run
meas tran first when vd=0 rise=1 td=42n
meas tran last when vd=0 rise=11 td=42n
let freq_ghz = 10/(last - first)/1e9
print freq_ghz
set from = $&first
set to = $&last

* levels and swing of each side
meas tran high_p max v(lo_p) from=$from to=$to
meas tran low_p min v(lo_p) from=$from to=$to
meas tran high_n max v(lo_n) from=$from to=$to
meas tran low_n min v(lo_n) from=$from to=$to
let swing_pct_p = 100*(high_p - low_p)/supply
let swing_pct_n = 100*(high_n - low_n)/supply
print swing_pct_p swing_pct_n

* duty cycle and edges of lo_p, each edge timed from the middle of the one before
meas tran p_rise when v(lo_p)=$vm rise=1 td=$from
set edge = $&p_rise
meas tran p_fall when v(lo_p)=$vm fall=1 td=$edge
meas tran fall_80 when v(lo_p)=$v80 fall=1 td=$edge
meas tran fall_20 when v(lo_p)=$v20 fall=1 td=$edge
set edge = $&p_fall
meas tran p_next when v(lo_p)=$vm rise=1 td=$edge
meas tran rise_20 when v(lo_p)=$v20 rise=1 td=$edge
meas tran rise_80 when v(lo_p)=$v80 rise=1 td=$edge
let rise_ps = (rise_80 - rise_20)*1e12
let fall_ps = (fall_20 - fall_80)*1e12
let duty_pct = 100*(p_fall - p_rise)/(p_next - p_rise)
print rise_ps fall_ps duty_pct

* lo_n rise against lo_p fall
set edge = $&p_rise
meas tran n_rise when v(lo_n)=$vm rise=1 td=$edge
let skew_ps = (n_rise - p_fall)*1e12
print skew_ps

* buffer supply over the ten cycles
meas tran current avg i(vbuf) from=$from to=$to
let power_mw = -current*supply*1e3
print power_mw
.endc
.end
