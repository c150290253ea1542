esparto pn kicks: a settled oscillation, with or without charge kicks into the tank nodes

.include $ROOT/spice/esparto_coil.sp
.include $CIRCUIT

.param kick=0

* charge kicks into each tank node, scaled by kick so that the reference run keeps their breakpoints
ikick_p 0 outp pwl($KICKS_P)
ikick_n 0 outn pwl($KICKS_N)

* reset reloads the circuit and drops options given in the control block, so they stay here
.option method=$METHOD reltol=$RELTOL trtol=$TRTOL rshunt=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
alterparam vtune = $VTUNE
alterparam b3 = $B3
alterparam b2 = $B2
alterparam b1 = $B1
alterparam b0 = $B0

* every node over the cycles before the first kick
reset
save all
tran $TSTEP $BIAS_STOP $BIAS_START $TMAX
wrdata $WAVE_bias all
destroy all

foreach level 0 1
 alterparam kick = $level
 reset
 save v(outp) v(outn)
 tran $TSTEP $STOP 0 $TMAX
 wrdata $WAVE_$level v(outp) v(outn)
 echo "kick run $level written"
 destroy all
end
.endc

.end
