phase window threshold and clearing
.param refdelay=0.4n lockskew=1.44n lateskew=2.58n skew=2.58n
.param period=15.625n edge=0.1n high=5n start=1.5n

* reference through its buffer
vsup vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 1n 1n 1n 6.8125n 15.625n)
rref ref_src ref_in 50
cpad ref_in 0 0.5p
xrefbuf ref_in ref_clk vdd 0 esparto_refbuf
cw_ref_clk ref_clk 0 8f

* divided clock, one edge a cycle placed against ref_clk
* cycles 1 and 2 sit at the latest edge in lock, cycle 3 at the skew under test
vdiv div_src 0 pwl(
+ 0 0
+ {start+0*period+refdelay+lockskew} 0 {start+0*period+refdelay+lockskew+edge} {vdd}
+ {start+0*period+refdelay+lockskew+high} {vdd} {start+0*period+refdelay+lockskew+high+edge} 0
+ {start+1*period+refdelay+lateskew} 0 {start+1*period+refdelay+lateskew+edge} {vdd}
+ {start+1*period+refdelay+lateskew+high} {vdd} {start+1*period+refdelay+lateskew+high+edge} 0
+ {start+2*period+refdelay+lateskew} 0 {start+2*period+refdelay+lateskew+edge} {vdd}
+ {start+2*period+refdelay+lateskew+high} {vdd} {start+2*period+refdelay+lateskew+high+edge} 0
+ {start+3*period+refdelay+skew} 0 {start+3*period+refdelay+skew+edge} {vdd}
+ {start+3*period+refdelay+skew+high} {vdd} {start+3*period+refdelay+skew+high+edge} 0
+ {start+4*period+refdelay+lockskew} 0 {start+4*period+refdelay+lockskew+edge} {vdd}
+ {start+4*period+refdelay+lockskew+high} {vdd} {start+4*period+refdelay+lockskew+high+edge} 0
+ {start+5*period+refdelay+lockskew} 0 {start+5*period+refdelay+lockskew+edge} {vdd}
+ {start+5*period+refdelay+lockskew+high} {vdd} {start+5*period+refdelay+lockskew+high+edge} 0)
rdiv div_src div_clk 1k
cw_div_clk div_clk 0 20f
vhold hold_src 0 0
rhold hold_src hold 1k

* pfd with the pump at its reset code as its load
xpfd ref_clk div_clk hold up upb dn dnb vdd 0 esparto_pfd
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
xbias vdd iref vmid tail_vco tail_psc vdd 0 esparto_bias
xvco_tail tail_vco tail_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xpsc_tail tail_psc tail_psc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
xcp up upb dn dnb cp_out 0 vmid iref 0 vdd 0 vdd vdd 0 esparto_cp
vout cp_out 0 {vdd/2}

* cell under test on its own supply, loaded by one logic input and its route
vsup_lockwin vdd_lockwin 0 {vdd}
xlockwin up dn ref_clk window vdd_lockwin 0 esparto_lockwin
cw_window window 0 10f
xload_n window_b window 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xload_p window_b window vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1

* buffer delay at this corner, so that the skews count from ref_clk
tran 5p 20n 0 20p
let vm = v(vdd)[0]/2
set vm = $&vm
meas tran in_rise when v(ref_in)=$vm rise=1
meas tran clk_rise when v(ref_clk)=$vm rise=1
let refdelay = clk_rise - in_rise
set refdelay = $&refdelay
echo "refbuf_delay_ns = $&refdelay"

set lock_flags = 0
set clear_failures = 0
set runs = 0

* bisect the skew that sets window, div late (up pulses) then div early (dn pulses)
foreach sign 1 -1
  if $sign gt 0
    set side = up
  else
    set side = dn
  end
  set narrow = 2.0e-9
  set wide = 7.0e-9
  set narrow_width = 0
  set wide_width = 0
  set step = 0
  while $step lt 11
    if $step eq 0
      set probe = $narrow
    else
      if $step eq 1
        set probe = $wide
      else
        let mid = ($narrow + $wide)/2
        set probe = $&mid
      end
    end
    let skew = $sign*$probe
    set skew = $&skew
    alterparam refdelay = $refdelay
    alterparam skew = $skew
    reset
    tran 5p 84n 0 20p

    * window at ref_clk edges 2 to 5, in the middle of the rise
    meas tran edge2 when v(ref_clk)=$vm rise=3
    meas tran edge3 when v(ref_clk)=$vm rise=4
    meas tran edge4 when v(ref_clk)=$vm rise=5
    meas tran edge5 when v(ref_clk)=$vm rise=6
    set e2 = $&edge2
    set e3 = $&edge3
    set e4 = $&edge4
    set e5 = $&edge5
    meas tran at_edge2 find v(window) at=$e2
    meas tran at_edge3 find v(window) at=$e3
    meas tran at_edge4 find v(window) at=$e4
    meas tran at_edge5 find v(window) at=$e5
    let set2 = at_edge2 gt $vm
    let set3 = at_edge3 gt $vm
    let set4 = at_edge4 gt $vm
    let set5 = at_edge5 gt $vm
    let seen = set4
    let lock_flags = $lock_flags + set2 + set3
    let clear_failures = $clear_failures + set5
    set lock_flags = $&lock_flags
    set clear_failures = $&clear_failures
    let runs = $runs + 1
    set runs = $&runs

    let test_from = edge3 - 8e-9
    set test_from = $&test_from
    meas tran pulse_rise when v($side)=$vm rise=1 td=$test_from
    meas tran pulse_fall when v($side)=$vm fall=1 td=$test_from
    let width = pulse_fall - pulse_rise
    set width = $&width
    echo "run $side skew $skew width $width window at edges 2 to 5: $&set2 $&set3 $&set4 $&set5"

    if $step eq 0
      let lock_from = edge3 - 24e-9
      set lock_from = $&lock_from
      meas tran lock_rise when v(up)=$vm rise=1 td=$lock_from
      meas tran lock_fall when v(up)=$vm fall=1 td=$lock_from
      let lock_width = (lock_fall - lock_rise)*1e9
      if $sign gt 0
        echo "lock_width_ns = $&lock_width"

        * supply power over cycle 4, a pulse at the mean lock phase
        let charge = integ(vsup_lockwin#branch)
        meas tran charge4 find charge at=$e4
        meas tran charge5 find charge at=$e5
        let power_uw = -(charge5 - charge4)/(edge5 - edge4)*v(vdd)[0]*1e6
        echo "power_uw = $&power_uw"
      end
      if seen gt 0
        echo "window set by a $side pulse of $width s, the short end of the bisection"
        quit 1
      end
      set narrow_width = $width
    else
      if $step eq 1
        if seen lt 1
          echo "window not set by a $side pulse of $width s, the long end of the bisection"
          quit 1
        end
        set wide_width = $width
        meas tran window_rise when v(window)=$vm rise=1 td=$test_from
        meas tran window_fall when v(window)=$vm fall=1 td=$e4
        let rise_after_edge = (window_rise - edge3)*1e9
        let fall_after_edge = (window_fall - edge4)*1e9
        echo "rise_after_edge_ns_$side = $&rise_after_edge"
        echo "fall_after_edge_ns_$side = $&fall_after_edge"
      else
        if seen gt 0
          set wide = $probe
          set wide_width = $width
        else
          set narrow = $probe
          set narrow_width = $width
        end
      end
    end
    let step = $step + 1
    set step = $&step
  end
  let threshold = $wide_width*1e9
  let passed = $narrow_width*1e9
  echo "threshold_ns_$side = $&threshold"
  echo "longest_inside_ns_$side = $&passed"
end

echo "runs = $runs"
echo "lock_flags = $lock_flags"
echo "clear_failures = $clear_failures"
.endc
.end
