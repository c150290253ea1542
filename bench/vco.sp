esparto vco bench: 16 bank codes over the pump's compliance, with coil, buffer and prescaler

.include $ROOT/spice/esparto_coil.sp

* supplies, split for power
vosc vdd_osc 0 dc {vdd}
vbuf vdd_buf 0 dc {vdd}
vpsc vdd_psc 0 dc {vdd}

* bias and control
ibias vdd_osc ibias dc 20u
vtune tune_drive 0 pwl(0 {vdd/2} 20n {vdd/2} 20.5n {vdd/2})
rtune tune_drive tune_feed 1k
vsense tune_feed vctrl dc 0

* bank bits, each run starting from code 0 with 100 ps edges at 0.5 ns
vbank3 bank3_drive 0 pwl(0 0 0.5n 0 0.6n 0)
vbank2 bank2_drive 0 pwl(0 0 0.5n 0 0.6n 0)
vbank1 bank1_drive 0 pwl(0 0 0.5n 0 0.6n 0)
vbank0 bank0_drive 0 pwl(0 0 0.5n 0 0.6n 0)
rbank3 bank3_drive bank3 1k
rbank2 bank2_drive bank2 1k
rbank1 bank1_drive bank1 1k
rbank0 bank0_drive bank0 1k

* oscillator and coil
xdut outp outn vctrl bank3 bank2 bank1 bank0 ibias vdd_osc 0 esparto_vco
xcoil outp outn 0 esparto_coil

* start-up kick, 0.2 pC across the tank
ikick outn outp pulse(0 1m 0.1n 50p 50p 0.2n 1)

* The tail starts at its oscillating level. From the DC point (0.1 V) its rise pumps charge into the 0.5 us tail filter, and the frequency would creep for microseconds.
.ic v(xdut.tail)={0.24*vdd}

* loads: output buffer into the mixer, prescaler with its phase select held
xbuffer outp outn lo_p lo_n vdd_buf 0 esparto_buffer
cmixer_p lo_p 0 200f
cmixer_n lo_n 0 200f
xprescaler outp outn step mux_out ibias_psc vdd_psc 0 esparto_prescaler
ipsc vdd_psc ibias_psc dc 20u
vstep step_drive 0 dc 0
rstep step_drive step 1k
ccounter mux_out 0 10f

.control
set num_threads=1
option method=trap
* A 1 G shunt on every node lets the DC point converge at ff, where the prescaler's latches otherwise defeat gmin and source stepping.
option rshunt=1e9
save v(outp) v(outn) v(vdd_osc) i(vosc) i(vbuf) i(vsense)
set failed = 0

* Results live in the constants plot, made before any analysis, because every run's own plot is destroyed after it.
let vsupply = 0
let vmid = 0
let vhigh = 0
let freqs = vector(48)*0 - 1
let power = vector(2)*0 - 1
let gain = vector(4)*0 - 1

* rails of the compliance
op
let vsupply[0] = v(vdd_osc)
let vmid[0] = vsupply/2
let vhigh[0] = vsupply - 0.45
destroy all

* every code at three control voltages
foreach b3 0 1
 foreach b2 0 1
  foreach b1 0 1
   foreach b0 0 1
    let code = 8*$b3 + 4*$b2 + 2*$b1 + $b0
    set code = "$&code"
    let level = $b3*vsupply
    alter @vbank3[pwl] = [ 0 0 0.5n 0 0.6n $&level ]
    let level = $b2*vsupply
    alter @vbank2[pwl] = [ 0 0 0.5n 0 0.6n $&level ]
    let level = $b1*vsupply
    alter @vbank1[pwl] = [ 0 0 0.5n 0 0.6n $&level ]
    let level = $b0*vsupply
    alter @vbank0[pwl] = [ 0 0 0.5n 0 0.6n $&level ]
    set point = 0
    foreach tune 0.45 $&vmid $&vhigh
     alter @vtune[pwl] = [ 0 $tune 20n $tune 20.5n $tune ]
     tran 10p 26n 0 10p
     let vd = v(outp) - v(outn)
     let t_start = -1
     let t_half = -1
     let t_end = -1
     meas tran t_start when vd=0 rise=1 td=18n > /dev/null
     meas tran t_half when vd=0 rise=6 td=18n > /dev/null
     meas tran t_end when vd=0 rise=11 td=18n > /dev/null
     if (t_start < 0) | (t_half < 0) | (t_end < 0)
      echo "no settled oscillation at code $code, vctrl $tune"
      set failed = 1
      let freq = 0
     else
      let freq = 10/(t_end - t_start)/1e9
      let drift = 5/(t_end - t_half) - 5/(t_half - t_start)
      if abs(drift) > 1e6
       echo "oscillation not settled at code $code, vctrl $tune"
       set failed = 1
      end
     end
     let slot = 3*code + $point
     let freqs[slot] = freq
     if ($code = 7) & ($point = 1)
      let i_osc = 1
      let i_buf = 1
      meas tran i_osc avg i(vosc) from=$&t_start to=$&t_end > /dev/null
      meas tran i_buf avg i(vbuf) from=$&t_start to=$&t_end > /dev/null
      if (i_osc > 0) | (i_buf > 0)
       set failed = 1
      end
      let power[0] = -i_osc*vsupply*1e3
      let power[1] = -i_buf*vsupply*1e3
     end
     destroy all
     let point = $point + 1
     set point = $&point
    end
   end
  end
 end
end

* gain and varactor charge at code 7
* A reference run stays at vmid - 25 mV while its twin steps to vmid + 25 mV at 20 ns. Their difference cancels the slow drift that the tail filter still leaves in frequency and in charge.
alter @vbank3[pwl] = [ 0 0 0.5n 0 0.6n 0 ]
let level = vsupply
alter @vbank2[pwl] = [ 0 0 0.5n 0 0.6n $&level ]
alter @vbank1[pwl] = [ 0 0 0.5n 0 0.6n $&level ]
alter @vbank0[pwl] = [ 0 0 0.5n 0 0.6n $&level ]
let before = vmid - 0.025
set slot = 0
foreach step 0 0.05
 let after = before + $step
 alter @vtune[pwl] = [ 0 $&before 20n $&before 20.5n $&after ]
 tran 10p 73n 0 10p
 let vd = v(outp) - v(outn)
 let t_q = -1
 let t_c = -1
 let t_d = -1
 meas tran t_q when vd=0 rise=1 td=19n > /dev/null
 meas tran t_c when vd=0 rise=1 td=65n > /dev/null
 meas tran t_d when vd=0 rise=11 td=65n > /dev/null
 if (t_q < 0) | (t_c < 0) | (t_d < 0)
  echo "step run lost its crossings"
  set failed = 1
 else
  * Integrate from a rising crossing to a rising crossing, so that the ripple at 2 f0 on vctrl cancels out of the charge.
  let charge = 1
  meas tran charge integ i(vsense) from=$&t_q to=$&t_d > /dev/null
  if charge = 1
   set failed = 1
  end
  let index = $slot
  let gain[index] = 10/(t_d - t_c)
  let gain[index + 1] = charge
 end
 destroy all
 set slot = 2
end

* figures
if $failed = 0
 let fl = vector(16)
 let fm = vector(16)
 let fh = vector(16)
 let k = 0
 while k < 16
  let fl[k] = freqs[3*k]
  let fm[k] = freqs[3*k + 1]
  let fh[k] = freqs[3*k + 2]
  let k = k + 1
 end
 let fmin = vecmin(fl)
 if vecmin(fm) < fmin
  let fmin = vecmin(fm)
 end
 if vecmin(fh) < fmin
  let fmin = vecmin(fh)
 end
 let fmax = vecmax(fh)
 if vecmax(fm) > fmax
  let fmax = vecmax(fm)
 end
 if vecmax(fl) > fmax
  let fmax = vecmax(fl)
 end

 * least overlap of neighbouring codes
 let overlap = 1e3
 let k = 0
 while k < 15
  let top_a = max(max(fl[k], fm[k]), fh[k])
  let bottom_a = min(min(fl[k], fm[k]), fh[k])
  let top_b = max(max(fl[k+1], fm[k+1]), fh[k+1])
  let bottom_b = min(min(fl[k+1], fm[k+1]), fh[k+1])
  let shared = (min(top_a, top_b) - max(bottom_a, bottom_b))*1e3
  if shared < overlap
   let overlap = shared
  end
  let k = k + 1
 end

 echo "fmin_ghz = $&fmin"
 echo "fmax_ghz = $&fmax"
 echo "overlap_mhz = $&overlap"
 let k = 0
 while k < 16
  set k = "$&k"
  let up = (fh[k] - fm[k])*1e3
  let down = (fl[k] - fm[k])*1e3
  let centre = fm[k]
  echo "f_vmid_ghz_c$k = $&centre"
  echo "reach_up_mhz_c$k = $&up"
  echo "reach_down_mhz_c$k = $&down"
  let k = k + 1
 end
 let kvco = (gain[2] - gain[0])/0.05/1e6
 let cvar = (gain[3] - gain[1])/0.05*1e15
 let osc_power = power[0]
 let buffer_power = power[1]
 echo "kvco_mhz_per_v = $&kvco"
 echo "cvar_ff = $&cvar"
 echo "osc_power_mw = $&osc_power"
 echo "buffer_power_mw = $&buffer_power"
else
 echo "vco bench failed: figures withheld"
end
.endc

.end
