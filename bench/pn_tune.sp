esparto pn tuning: bank codes at one control voltage, loaded as in the oscillator bench

.include $ROOT/spice/esparto_coil.sp
.include $ROOT/bench/pn_circuit.sp

* reset reloads the circuit and drops options given in the control block, so they stay here
.option method=$METHOD reltol=$RELTOL trtol=$TRTOL rshunt=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
alterparam vtune = $VTUNE
foreach code $CODES
 let b3 = floor($code/8)
 let b2 = floor($code/4) - 2*floor($code/8)
 let b1 = floor($code/2) - 2*floor($code/4)
 let b0 = $code - 2*floor($code/2)
 alterparam b3 = $&b3
 alterparam b2 = $&b2
 alterparam b1 = $&b1
 alterparam b0 = $&b0
 reset
 save v(outp) v(outn)
 tran $TSTEP $STOP 0 $TMAX
 wrdata $WAVE_$code v(outp) v(outn)
 echo "tuning run code $code written"
 destroy all
end
.endc

.end
