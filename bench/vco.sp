esparto vco bench: 16 bank codes over the pump's compliance, with coil, buffer and prescaler input

.include $ROOT/spice/esparto_coil.sp

* supplies, split for power
vosc vdd_osc 0 dc {vdd}
vbuf vdd_buf 0 dc {vdd}
vpsc vdd_psc 0 dc {vdd}
vbias vdd_bias 0 dc {vdd}

* bias block enabled through the logic's output impedance, its reference loaded by the pump's
* diode and the gates of its two mirrors
* Its vmid output is the net vmid_pump, because a node named vmid would shadow the control block's
* vector vmid in the operating point's plot.
ven en_drive 0 dc {vdd}
ren en_drive en 1k
xbias en iref vmid_pump ibias_vco ibias_psc vdd_bias 0 esparto_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 m=3
vtail_sense ibias_vco ibias dc 0
iprobe 0 ibias dc 0 ac 1
vpsc_sense ibias_psc ibias_prescaler dc 0
cw_iref iref 0 10f
cw_vmid vmid_pump 0 20f
cw_ibias ibias 0 10f
cw_ibias_prescaler ibias_prescaler 0 20f

* control
vtune tune_drive 0 pwl(0 {vdd/2} 20n {vdd/2} 20.5n {vdd/2})
rtune tune_drive tune_feed 1k
vsense tune_feed vctrl dc 0

* bank bits, switched on with 100 ps edges
vbank3 bank3_drive 0 pwl(0 0 0.5n 0 0.6n 0)
vbank2 bank2_drive 0 pwl(0 0 0.5n 0 0.6n 0)
vbank1 bank1_drive 0 pwl(0 0 0.5n 0 0.6n 0)
vbank0 bank0_drive 0 pwl(0 0 0.5n 0 0.6n 0)
rbank3 bank3_drive bank3 1k
rbank2 bank2_drive bank2 1k
rbank1 bank1_drive bank1 1k
rbank0 bank0_drive bank0 1k

* oscillator and coil
xdut outp outn vctrl bank3 bank2 bank1 bank0 ibias bypass vdd_osc 0 esparto_vco
xcoil outp outn 0 esparto_coil

* The tail filter's bypass is low, as after the bias wait, except in the runs that read its step.
vbypass bypass_drive 0 pwl(0 0 1n 0)
rbypass bypass_drive bypass 1k

* start-up kick, 0.2 pC across the tank
ikick outn outp pulse(0 1m 0.1n 50p 50p 0.2n 1)

* The tail starts at its oscillating level. From the DC point (0.1 V) its rise pumps charge into the tail filter, and the frequency would creep for microseconds.
.ic v(xdut.tail)={0.24*vdd}

* The tank also starts at the common mode it settles to when it oscillates. From its rest level, about 75 mV higher at tt, the drop couples through the 2.9 pF capacitors onto the varactor gates, which then take about 80 ns to recover. The bench sets tank_start from the common mode it last read, and starts its first run at 0.58 vdd.
.param tank_start={0.58*vdd}
.ic v(outp)={tank_start} v(outn)={tank_start}

* As the swing builds up, the varactors' nonlinear charge moves the mean of their gates as well, by up to about 20 mV at vmid. The gates therefore start shifted by gate_start, which the bench learns from the gate's recovery in earlier runs.
.param gate_start={0.65*vdd}
.ic v(xdut.gate_p)={gate_start} v(xdut.gate_n)={gate_start}

* output buffer into the mixer
xbuffer outp outn lo_p lo_n vdd_buf 0 esparto_buffer
cmixer_p lo_p 0 200f
cmixer_n lo_n 0 200f

* The tank drives only the prescaler's bias and its two CML divide-by-2 stages, which bench/vco.py
* takes from the cell's netlist, the extraction under sign-off. On the schematic they read within
* 2.3 kHz of the whole cell at tt, ss and ff in an eighth of its run time.
xprescaler outp outn ibias_prescaler vdd_psc 0 esparto_prescaler_input
$PRESCALER_INPUT

.control
set num_threads=1
set failed = 0

* Results live in the constants plot, made before any analysis, because every run's own plot is destroyed after it.
let vsupply = 0
let vmid = 0
let vhigh = 0
let fl = vector(16)*0 - 1
let fm = vector(16)*0 - 1
let fh = vector(16)*0 - 1
let tuning = vector(112)*0 - 1
let power = vector(2)*0 - 1
let gain = vector(4)*0 - 1
let worst_drift = 0
let min_swing = 1e3
let stopped = 0
let tank_level = vector(16)*0 - 1
let tank_last = 0
let gate_rest = 0
let gate_shift = 0
let tail_bias = 0
let prescaler_bias = 0

* Each run starts from rest at one control voltage and then only switches bank bits on, one at a time. A bit switched off leaves its plates near ground to recharge through 80 k for hundreds of nanoseconds, and a step of vctrl couples onto the AC-coupled varactor gates, which take about 55 ns to come within 0.1 MHz. The codes are therefore cut into six chains, run at each voltage, and bit 3 only ever switches on at the start of a chain, where its large swing change costs no settling.
compose order values 0 1 5 2 3 4 6 7 8 9 13 10 11 12 14 15
compose first values 1 0 0 1 0 1 0 0 1 0 0 1 0 1 0 0
compose weight values 1 2 4 8
let edge_time = vector(4)
let edge_level = vector(4)
let start_level = vector(4)

* settling from rest and after switching on bits 0 to 3, at the ends of the compliance and inside it
* At the ends of the compliance the frequency drifts about half as much after a start or a bit step as at vmid, so the ends get shorter runs.
compose settle_start values 40e-9 45e-9
compose settle_end values 18e-9 27e-9 35e-9 35e-9
compose settle_mid values 20e-9 30e-9 40e-9 40e-9
let segment_end = vector(6)

* read windows and the drift allowed between them
let cycles = 10
let drift_limit = 0.1e-3

* The prescaler's two CML input stages steer 95 % of their tail to one side at 0.29 V of differential input at tt and ss and 0.22 V at ff, at each corner's oscillating common mode of 1.05, 0.96 and 1.12 V. A point counts as running only if the tank's differential peak stays above 0.3 V and falls by no more than 2 % from one read window to the next, where a tank of Q 10 without gain loses about 95 %.
let swing_limit = 0.3
let decay_limit = 0.02

* rails of the compliance
op
let vsupply[0] = v(vdd_osc)
let vmid[0] = vsupply/2
let vhigh[0] = vsupply - 0.45
let tank_last[0] = 0.58*vsupply
let gate_rest[0] = v(xdut.gate_p)
let tail_bias[0] = 1e6*i(vtail_sense)
let prescaler_bias[0] = 1e6*i(vpsc_sense)
destroy all

* tail gate's time constant with bypass high and low, from a current probe on ibias
let tail_tau = vector(2)*0 - 1
foreach state 1 0
 let level = vsupply*$state
 alter @vbypass[pwl] = [ 0 $&level 1n $&level ]
 ac dec 20 10 1g
 let response = abs(v(xdut.bias_filtered))
 let response = response/response[0]
 let corner = -1
 meas ac corner when response=0.7071 fall=1 > /dev/null
 if corner > 0
  let tail_tau[$state] = 1/(2*pi*corner)
 end
 destroy all
end

* seven control voltages from 0.45 V to vdd - 0.45 V, of which 0, 3 and 6 are the low, vmid and high points
foreach point 0 1 2 3 4 5 6
 let tune = 0.45 + $point*(vsupply - 0.9)/6
 let inner = 1
 if ($point = 0) | ($point = 6)
  let inner = 0
 end
 let k = 0
 while k < 16

  * length of this chain
  let n = 1
  while k + n < 16
   if first[k + n] = 1
    break
   end
   let n = n + 1
  end

  * end of each code's segment
  let segment_end[0] = settle_start[inner]
  let j = 1
  while j < n
   let added = order[k + j] - order[k + j - 1]
   let bit = 0
   while weight[bit] < added
    let bit = bit + 1
   end
   if inner = 1
    let segment_end[j] = segment_end[j - 1] + settle_mid[bit]
   else
    let segment_end[j] = segment_end[j - 1] + settle_end[bit]
   end
   let j = j + 1
  end

  * start level of the tank
  * A reset reloads the circuit with the new tank_start and drops every alter, save and option made before it.
  let start_code = order[k]
  let level = tank_last
  if tank_level[start_code] > 0
   let level = tank_level[start_code]
  end
  alterparam tank_start = $&level
  * A shift learned at another voltage, or across a change of bit 3, misleads more than it helps.
  if k = 0
   let gate_shift = 0
  else
   if floor(start_code/8) <> floor(order[k - 1]/8)
    let gate_shift = 0
   end
  end
  let level = gate_rest + gate_shift
  alterparam gate_start = $&level
  reset
  option method=trap
  save v(outp) v(outn) v(xdut.gate_p) v(xdut.gate_n) i(vosc) i(vbuf) i(vsense)
  alter @vtune[pwl] = [ 0 $&tune 20n $&tune 20.5n $&tune ]

  * each bit switches on where the chain first needs it
  * Bits of the chain's first code are on from the operating point, because plates pulled down after the start drag the tank's common mode and the varactor gates with it.
  let bit = 0
  while bit < 4
   let edge_time[bit] = 0.5n
   let edge_level[bit] = 0
   let start_level[bit] = 0
   let j = n - 1
   while j >= 0
    let code = order[k + j]
    let size = weight[bit]
    if floor(code/size) - 2*floor(code/(2*size)) = 1
     let edge_level[bit] = vsupply
     if j = 0
      let start_level[bit] = vsupply
     else
      let edge_time[bit] = segment_end[j - 1]
     end
    end
    let j = j - 1
   end
   let bit = bit + 1
  end
  let t_edge = edge_time[3]
  let t_top = t_edge + 0.1n
  let level = edge_level[3]
  let low = start_level[3]
  alter @vbank3[pwl] = [ 0 $&low $&t_edge $&low $&t_top $&level ]
  let t_edge = edge_time[2]
  let t_top = t_edge + 0.1n
  let level = edge_level[2]
  let low = start_level[2]
  alter @vbank2[pwl] = [ 0 $&low $&t_edge $&low $&t_top $&level ]
  let t_edge = edge_time[1]
  let t_top = t_edge + 0.1n
  let level = edge_level[1]
  let low = start_level[1]
  alter @vbank1[pwl] = [ 0 $&low $&t_edge $&low $&t_top $&level ]
  let t_edge = edge_time[0]
  let t_top = t_edge + 0.1n
  let level = edge_level[0]
  let low = start_level[0]
  alter @vbank0[pwl] = [ 0 $&low $&t_edge $&low $&t_top $&level ]

  let t_stop = segment_end[n - 1]
  tran 10p $&t_stop 0 10p
  rusage traniter tranpoints
  let vd = v(outp) - v(outn)
  let vc = (v(outp) + v(outn))/2
  let vg = (v(xdut.gate_p) + v(xdut.gate_n))/2

  * gate offset left 10 ns after the start
  let t_e = -1
  let t_f = -1
  meas tran t_e when vd=0 rise=1 td=10n > /dev/null
  meas tran t_f when vd=0 rise=11 td=10n > /dev/null
  let gate_early = 0
  if (t_e > 0) & (t_f > t_e) & (t_f < segment_end[0] - 15n)
   meas tran gate_early avg vg from=$&t_e to=$&t_f > /dev/null
  end

  * two read windows just before each code step
  * A measured time comes back with seven digits, so late in a run the difference of two times moves in steps of 0.1 ps, or 30 kHz over 10 cycles. Each window is therefore one trig and targ measure.
  let j = 0
  while j < n
   let code = order[k + j]
   set code = "$&code"
   let t_end = segment_end[j]
   let td = t_end - 15n
   let t_x = -1
   let t_y = -1
   meas tran t_x when vd=0 rise=1 td=$&td > /dev/null
   meas tran t_y when vd=0 rise=11 td=$&td > /dev/null
   let t_a = -1
   let t_b = -1
   let t_c = -1
   let first_window = -1
   let second_window = -1
   let swing_a = -1
   let swing_b = -1
   if (t_x > 0) & (t_y > t_x)
    let td = t_end - 0.22*cycles*(t_y - t_x)
    let middle = cycles + 1
    let last = 2*cycles + 1
    meas tran t_a when vd=0 rise=1 td=$&td > /dev/null
    meas tran t_b when vd=0 rise=$&middle td=$&td > /dev/null
    meas tran t_c when vd=0 rise=$&last td=$&td > /dev/null
    meas tran first_window trig vd val=0 rise=1 td=$&td targ vd val=0 rise=$&middle td=$&td > /dev/null
    meas tran second_window trig vd val=0 rise=$&middle td=$&td targ vd val=0 rise=$&last td=$&td > /dev/null
   end
   if (t_a < 0) | (t_b < t_a) | (t_c < t_b) | (t_c > t_end) | (first_window <= 0) | (second_window <= 0)
    echo "no settled oscillation at code $code, vctrl $&tune"
    set failed = 1
    let stopped = stopped + 1
    let freq = 0
    let t_a = t_end - 5n
    meas tran swing_a pp vd from=$&t_a to=$&t_end > /dev/null
    if swing_a/2 < min_swing
     let min_swing = swing_a/2
    end
   else
    meas tran swing_a pp vd from=$&t_a to=$&t_b > /dev/null
    meas tran swing_b pp vd from=$&t_b to=$&t_c > /dev/null
    meas tran tank_mean avg vc from=$&t_b to=$&t_c > /dev/null
    let swing_a = swing_a/2
    let swing_b = swing_b/2
    let freq = cycles/second_window/1e9
    let drift = freq - cycles/first_window/1e9
    let drift_mhz = drift*1e3
    echo "code $code, vctrl $&tune V: $&freq GHz, drift $&drift_mhz MHz in $&cycles cycles, swing $&swing_a then $&swing_b V, common mode $&tank_mean V"
    if abs(drift) > drift_limit
     echo "oscillation not settled at code $code, vctrl $&tune"
     set failed = 1
    end
    if abs(drift) > worst_drift
     let worst_drift = abs(drift)
    end

    * swing against the prescaler's input
    if (swing_b < swing_limit) | (swing_b < (1 - decay_limit)*swing_a)
     echo "oscillator not running at code $code, vctrl $&tune: swing $&swing_a then $&swing_b V"
     set failed = 1
     let stopped = stopped + 1
    end
    if min(swing_a, swing_b) < min_swing
     let min_swing = min(swing_a, swing_b)
    end
    let tank_level[code] = tank_mean
    let tank_last = tank_mean

    * The offset read at 10 to 15 ns is about 0.4 of the one at the start, over a gate time constant of 15 to 25 ns.
    if (j = 0) & (gate_early > 0)
     meas tran gate_read avg vg from=$&t_b to=$&t_c > /dev/null
     let gate_shift = gate_shift - 2.5*(gate_early - gate_read)
    end
   end
   let slot = order[k + j]
   let tuning[7*slot + $point] = freq
   if $point = 0
    let fl[slot] = freq
   end
   if $point = 3
    let fm[slot] = freq
   end
   if $point = 6
    let fh[slot] = freq
   end

   * supply power at code 7, vmid
   if ($code = 7) & ($point = 3)
    let i_osc = 1
    let i_buf = 1
    meas tran i_osc avg i(vosc) from=$&t_b to=$&t_c > /dev/null
    meas tran i_buf avg i(vbuf) from=$&t_b to=$&t_c > /dev/null
    if (i_osc > 0) | (i_buf > 0)
     set failed = 1
    end
    let power[0] = -i_osc*vsupply*1e3
    let power[1] = -i_buf*vsupply*1e3
   end
   let j = j + 1
  end
  destroy all
  let k = k + n
 end
end

* gain and varactor charge at code 7
* A reference run stays at vmid - 25 mV while its twin steps to vmid + 25 mV at 10 ns. Their difference cancels the slow drift that the tail filter still leaves in frequency and in charge.
let level = tank_level[7]
alterparam tank_start = $&level
let level = gate_rest
alterparam gate_start = $&level
reset
option method=trap
save v(outp) v(outn) i(vsense)
alter @vbank3[pwl] = [ 0 0 1n 0 ]
let level = vsupply
alter @vbank2[pwl] = [ 0 $&level 1n $&level ]
alter @vbank1[pwl] = [ 0 $&level 1n $&level ]
alter @vbank0[pwl] = [ 0 $&level 1n $&level ]
let before = vmid - 0.025
set slot = 0
foreach step 0 0.05
 let after = before + $step
 alter @vtune[pwl] = [ 0 $&before 10n $&before 10.5n $&after ]
 tran 10p 63n 0 10p
 let vd = v(outp) - v(outn)
 let t_q = -1
 let t_d = -1
 let window = -1
 meas tran t_q when vd=0 rise=1 td=9n > /dev/null
 meas tran t_d when vd=0 rise=11 td=55n > /dev/null
 meas tran window trig vd val=0 rise=1 td=55n targ vd val=0 rise=11 td=55n > /dev/null
 if (t_q < 0) | (t_d < 0) | (window <= 0)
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
  let gain[index] = 10/window
  let gain[index + 1] = charge
 end
 destroy all
 set slot = 2
end

* frequency step when bypass falls, codes 0 and 15 at vmid
* Bypass stays high for 60 ns from the start, and windows of 10 cycles are read every 10 ns from 30 ns before the fall to 90 ns after it. The tail gate's offset against ibias, read before and after, is the switch's charge left on the filter, which RF CF then holds for tens of microseconds.
foreach code 0 15
 let level = tank_last
 if tank_level[$code] > 0
  let level = tank_level[$code]
 end
 alterparam tank_start = $&level
 let level = gate_rest
 alterparam gate_start = $&level
 reset
 option method=trap
 save v(outp) v(outn) v(xdut.bias_filtered) v(ibias)
 alter @vtune[pwl] = [ 0 $&vmid 1n $&vmid ]
 alter @vbypass[pwl] = [ 0 $&vsupply 60n $&vsupply 60.1n 0 ]
 let level = vsupply*($code gt 0)
 alter @vbank3[pwl] = [ 0 $&level 1n $&level ]
 alter @vbank2[pwl] = [ 0 $&level 1n $&level ]
 alter @vbank1[pwl] = [ 0 $&level 1n $&level ]
 alter @vbank0[pwl] = [ 0 $&level 1n $&level ]
 tran 10p 160n 0 10p
 let vd = v(outp) - v(outn)
 let offset = v(xdut.bias_filtered) - v(ibias)
 let shut = 1
 let open = 1
 meas tran shut avg offset from=45n to=59n > /dev/null
 meas tran open avg offset from=140n to=160n > /dev/null
 let shut = shut*1e3
 let open = open*1e3
 echo "bypass code $code: tail gate offset $&shut mV shut, $&open mV open"
 let t_ns = -30
 while t_ns <= 90
  let td = 60e-9 + t_ns*1e-9
  let window = -1
  meas tran window trig vd val=0 rise=1 td=$&td targ vd val=0 rise=11 td=$&td > /dev/null
  if window > 0
   let freq = 10/window/1e9
   echo "bypass code $code, window at $&t_ns ns: $&freq GHz"
  else
   echo "bypass run lost its crossings at code $code, $&t_ns ns"
   set failed = 1
  end
  let t_ns = t_ns + 10
 end
 destroy all
end

* figures
let stopped_points = stopped
echo "min_swing_v = $&min_swing"
echo "stopped_points = $&stopped_points"
echo "tail_bias_ua = $&tail_bias"
echo "prescaler_bias_ua = $&prescaler_bias"
echo "supply_v = $&vsupply"
let tail_filter_us = tail_tau[0]*1e6
let tail_bypassed_ns = tail_tau[1]*1e9
echo "tail_filter_us = $&tail_filter_us"
echo "tail_bypassed_ns = $&tail_bypassed_ns"
if $failed = 0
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
  let low = fl[k]
  let centre = fm[k]
  let high = fh[k]
  echo "f_low_ghz_c$k = $&low"
  echo "f_vmid_ghz_c$k = $&centre"
  echo "f_high_ghz_c$k = $&high"
  echo "reach_up_mhz_c$k = $&up"
  echo "reach_down_mhz_c$k = $&down"
  let k = k + 1
 end
 let kvco = (gain[2] - gain[0])/0.05/1e6
 let cvar = (gain[3] - gain[1])/0.05*1e15
 let osc_power = power[0]
 let buffer_power = power[1]
 let drift_mhz = worst_drift*1e3
 echo "kvco_mhz_per_v = $&kvco"
 echo "cvar_ff = $&cvar"
 echo "osc_power_mw = $&osc_power"
 echo "buffer_power_mw = $&buffer_power"
 echo "settling_drift_mhz = $&drift_mhz"
 let k = 0
 while k < 16
  set k = "$&k"
  let point = 0
  while point < 7
   set point = "$&point"
   let freq = tuning[7*k + point]
   echo "f_ghz_c{$k}_p{$point} = $&freq"
   let point = point + 1
  end
  let k = k + 1
 end
else
 echo "vco bench failed: figures withheld"
end
rusage traniter tranpoints
.endc

.end
