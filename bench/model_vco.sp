model fit oscillator: bank codes at nine control voltages, and the varactors' load at vctrl

.include $ROOT/spice/esparto_coil.sp

.param vtune=0.9 tune_step=0 b3=0 b2=0 b1=0 b0=0

vdd vdd 0 {vdd}

* bias as in the loop
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias en iref vmid ibias_vco ibias_psc vdd 0 esparto_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* control voltage and bank code through the logic's output impedance
vtune tune_drive 0 pwl(0 {vtune} 7n {vtune} 7.2n {vtune+tune_step}) ac 1
rtune tune_drive tune_sense 1k
* The filter's C3 holds vctrl against the varactors' charge at twice the oscillator frequency, as in
* the loop. Through 1k alone that ripple moved the frequency by up to 1.3 MHz at ss. It sits before
* vsense, outside the charge.
xc3 tune_sense 0 sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.2 MF=1 m=1
vsense tune_sense vctrl 0
vbank3 bank3_drive 0 pwl(0 0 0.5n 0 0.6n {b3*vdd})
vbank2 bank2_drive 0 pwl(0 0 0.5n 0 0.6n {b2*vdd})
vbank1 bank1_drive 0 pwl(0 0 0.5n 0 0.6n {b1*vdd})
vbank0 bank0_drive 0 pwl(0 0 0.5n 0 0.6n {b0*vdd})
rbank3 bank3_drive bank3 1k
rbank2 bank2_drive bank2 1k
rbank1 bank1_drive bank1 1k
rbank0 bank0_drive bank0 1k

* loads as in the loop
* The tank drives only the prescaler's bias and two CML stages, taken from the cell's netlist. At ss
* they read within 30 kHz of the whole cell and take a quarter of its run time.
xvco outp outn vctrl bank3 bank2 bank1 bank0 ibias_vco bypass vdd 0 esparto_vco
rbypass bypass 0 1k
xcoil outp outn 0 esparto_coil
xprescaler outp outn ibias_psc vdd 0 esparto_prescaler_input
$PRESCALER_INPUT
xbuffer outp outn lo_p lo_n vdd 0 esparto_buffer
cmixer_p lo_p 0 200f
cmixer_n lo_n 0 200f
cw_outp outp 0 15f
cw_outn outn 0 15f
cw_inp outp 0 12f
cw_inn outn 0 12f

iprobe 0 ibias_vco dc 0 ac 0

* pulls the bypass high for the last measurement only
vbypass_high bypass_high 0 {vdd}
rbypass_up bypass bypass_high 1e12

ikick outn outp pulse(0 1m 0.1n 50p 50p 0.2n 1)
.ic v(xvco.tail)={0.24*vdd}

.control
set num_threads=1
option method=trap
option rshunt=1e9
save v(outp) v(outn) i(vsense)
let charges = vector(2)*0

* point = 10000 x code + vctrl in mV
foreach point $POINTS
 let code = floor($point/10000)
 let tune = ($point - 10000*code)/1000
 let b3 = floor(code/8)
 let b2 = floor(code/4) - 2*floor(code/8)
 let b1 = floor(code/2) - 2*floor(code/4)
 let b0 = code - 2*floor(code/2)
 alterparam b3 = $&b3
 alterparam b2 = $&b2
 alterparam b1 = $&b1
 alterparam b0 = $&b0
 alterparam vtune = $&tune
 alterparam tune_step = 0
 reset
 tran 10p $STOP 0 10p
 let vd = v(outp) - v(outn)
 let t_first = -1
 let t_second = -1
 let t_start = -1
 let t_end = -1
 meas tran t_first when vd=0 rise=1 td=$FROM > /dev/null
 meas tran t_second when vd=0 rise=$CYCLES td=$FROM > /dev/null
 meas tran t_start when vd=0 rise=1 td=$LAST > /dev/null
 meas tran t_end when vd=0 rise=$CYCLES td=$LAST > /dev/null
 if (t_first < 0) | (t_second < 0) | (t_start < 0) | (t_end < 0)
  echo "no settled oscillation at code $&code vctrl $&tune"
 else
  let freq = ($CYCLES - 1)/(t_end - t_start)
  let move = freq - ($CYCLES - 1)/(t_second - t_first)
  meas tran swing max vd from=$&t_start to=$&t_end > /dev/null
  echo "tuning code $&code vctrl $&tune hz $&freq swing $&swing move $&move"
  let charge = 0
  meas tran charge integ i(vsense) from=6.5n to=$CHARGE_END > /dev/null
  let charges[0] = charge
 end
 destroy all
end

* the check run stops here
if $LOADS = 0
 quit
end

* varactor charge for a 50 mV step at the last point
* the last tuning run is the same run without the step and is taken off, so the start-up's own
* drift cancels
alterparam tune_step = 0.05
reset
tran 10p $CHARGE_END 0 10p
let charge = 0
meas tran charge integ i(vsense) from=6.5n to=$CHARGE_END > /dev/null
let charges[1] = charge
destroy all
if (charges[0] ne 0) & (charges[1] ne 0)
 let cvar = (charges[1] - charges[0])/0.05
 echo "varactor farad $&cvar"
end

* the varactor gates settle through their dividers in about 60 ns, so a short window sees them in
* series with the coupling capacitors; the small-signal load at 100 kHz against 100 MHz adds the rest
op
ac dec 10 100k 100meg
let cload = imag(i(vsense)/v(vctrl))/(2*pi*frequency)
meas ac c_slow find cload at=100k
meas ac c_fast find cload at=100meg
let c_gate = c_slow - c_fast
echo "varactor settling farad $&c_gate"

* tail current filter, from the bias output to the tail gate, in circuit and bypassed
alter @vtune[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 100meg
let tail = abs(v(xvco.bias_filtered)/v(ibias_vco))
let tail = tail/tail[0]
meas ac tail_corner when tail=0.7071 fall=1
let tail_tau = 1/(2*pi*tail_corner)
echo "tail filter seconds $&tail_tau"
alter rbypass_up = 10
op
ac dec 20 10 100meg
let tail = abs(v(xvco.bias_filtered)/v(ibias_vco))
let tail = tail/tail[0]
meas ac tail_corner when tail=0.7071 fall=1
let tail_tau = 1/(2*pi*tail_corner)
echo "tail bypass seconds $&tail_tau"
.endc

.end
