loop oscillator tuning: codes and control voltages at the corner, loaded as in the loop

.include $ROOT/spice/esparto_coil.sp

vdd vdd 0 {vdd}

* bias as in the loop
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias en iref vmid ibias_vco ibias_psc vdd 0 esparto_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* control voltage and bank code through the logic's output impedance
vtune tune_drive 0 pwl(0 0.9 14n 0.9 14.2n 0.9)
rtune tune_drive tune_sense 1k
vsense tune_sense vctrl 0
* the filter's C3 holds vctrl against the varactors' charge at twice the oscillator frequency, which
* through 1k alone raised the frequency by 1.9 MHz at tt; it sits before vsense, outside the charge
xc3 tune_sense 0 sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.2 MF=1 m=1
* the code is applied after the operating point, which at ff with some codes leaves the prescaler
* balanced and the transient crawling
vbank3 bank3_drive 0 pwl(0 0 0.5n 0 0.6n 0)
vbank2 bank2_drive 0 pwl(0 0 0.5n 0 0.6n 0)
vbank1 bank1_drive 0 pwl(0 0 0.5n 0 0.6n 0)
vbank0 bank0_drive 0 pwl(0 0 0.5n 0 0.6n 0)
rbank3 bank3_drive bank3 1k
rbank2 bank2_drive bank2 1k
rbank1 bank1_drive bank1 1k
rbank0 bank0_drive bank0 1k

* the tank drives only the prescaler's bias and two CML stages, taken from the cell's netlist as in
* the model bench, which cuts each tuning run to about a third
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

* start-up kick across the tank
ikick outn outp pulse(0 1m 0.1n 50p 50p 0.2n 1)

* the tail's filter settles over microseconds, so it starts at its oscillating level
.ic v(xvco.tail)={0.24*vdd}
$TANK

.control
set num_threads=1
option method=trap
option klu
option rshunt=1e9
save v(outp) v(outn) i(vsense)
* each point is set by alter on its sources, because reset would drop the tank's and the tail's
* presets and leave the oscillator reading its start-up from the bare operating point
foreach code $CODES
 let b3 = floor($code/8)*$VDD
 let b2 = (floor($code/4) - 2*floor($code/8))*$VDD
 let b1 = (floor($code/2) - 2*floor($code/4))*$VDD
 let b0 = ($code - 2*floor($code/2))*$VDD
 alter vbank3 pwl = [ 0 0 0.5n 0 0.6n $&b3 ]
 alter vbank2 pwl = [ 0 0 0.5n 0 0.6n $&b2 ]
 alter vbank1 pwl = [ 0 0 0.5n 0 0.6n $&b1 ]
 alter vbank0 pwl = [ 0 0 0.5n 0 0.6n $&b0 ]
 foreach tune $TUNES
  alter vtune pwl = [ 0 $tune 14n $tune 14.2n $tune ]
  if $VARACTOR = 0
   tran 10p 22n 0 $TMAX
   let vd = v(outp) - v(outn)
   let vcm = (v(outp) + v(outn))/2
   let t_start = -1
   let t_end = -1
   meas tran t_start when vd=0 rise=1 td=8n > /dev/null
   meas tran t_end when vd=0 rise=21 td=8n > /dev/null
   if (t_start < 0) | (t_end < 0)
    echo "no settled oscillation at code $code, vctrl $tune"
   else
    let freq = 20/(t_end - t_start)/1e9
    meas tran tank avg vcm from=$&t_start to=$&t_end > /dev/null
    echo "tuning code $code vctrl $tune ghz $&freq tank $&tank"
   end
   destroy all
  end
 end
end

* varactor charge for a 50 mV step at the last code and control voltage, when asked
* the same run without the step is taken off, so the start-up's own drift cancels
* the charge that the start-up itself draws through vctrl is reported too
* the run without the step gives the tuning point as well
if $VARACTOR = 1
let charges = vector(2)*0
let found = 0
let run = 0
foreach step 0 0.05
 let stepped = $TUNES + $step
 alter vtune pwl = [ 0 $TUNES 14n $TUNES 14.2n $&stepped ]
 tran 10p 36n 0 $TMAX
 let vd = v(outp) - v(outn)
 let t_from = -1
 let t_to = -1
 meas tran t_from when vd=0 rise=1 td=10n > /dev/null
 meas tran t_to when vd=0 rise=40 td=10n > /dev/null
 if (t_from > 0) & (t_to > 0)
  let charge = 0
  meas tran charge integ i(vsense) from=$&t_from to=$&t_to > /dev/null
  let charges[run] = charge
  let found = found + 1
 end
 if run = 0
  let startup = 0
  meas tran startup integ i(vsense) from=0 to=10n > /dev/null
  let startup_fc = startup*1e15
  echo "startup charge fc $&startup_fc"
  let vcm = (v(outp) + v(outn))/2
  let t_start = -1
  let t_end = -1
  meas tran t_start when vd=0 rise=1 td=8n > /dev/null
  meas tran t_end when vd=0 rise=21 td=8n > /dev/null
  if (t_start > 0) & (t_end > 0)
   let freq = 20/(t_end - t_start)/1e9
   meas tran tank avg vcm from=$&t_start to=$&t_end > /dev/null
   echo "tuning code $CODES vctrl $TUNES ghz $&freq tank $&tank"
  end
 end
 destroy all
 let run = run + 1
end
if found = 2
 let cvar = (charges[1] - charges[0])/0.05*1e15
 echo "varactor ff $&cvar"
end
end
.endc

.end
