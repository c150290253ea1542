esparto pn kicks: a settled oscillation, with charge kicks into the tank or its slow nodes

.include $ROOT/spice/esparto_coil.sp
.include $CIRCUIT

.param early=0 late=0 step=0

* charge kicks into each tank node, from two placements in the cycle
ikick_pe 0 outp pwl($EARLY_P)
ikick_ne 0 outn pwl($EARLY_N)
ikick_pl 0 outp pwl($LATE_P)
ikick_nl 0 outn pwl($LATE_N)

* charge steps into the slow nodes, one after another
$STEPS

* Every run carries every source, scaled to zero where unused, so that all runs share their
* breakpoints and time grid. reset reloads the circuit and drops options given in the control
* block, so they stay here.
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
$SETUP

* every node over the cycles before the first kick
reset
save all
tran $TSTEP $BIAS_STOP $BIAS_START $TMAX
wrdata $WAVE_bias all
destroy all

$RUNS
.endc

.end
