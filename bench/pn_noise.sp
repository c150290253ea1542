esparto pn noise: device noise into the tank nodes at bias points frozen along one cycle

.include $ROOT/spice/esparto_coil.sp
.include $CIRCUIT

* tank nodes held by sources that take the noise current the circuit drives into them
vfix_p outp 0 dc 0
vfix_n outn 0 dc 0
hsense_p sense_p 0 vfix_p 1
hsense_n sense_n 0 vfix_n 1
hsense_d sense_d sense_half vfix_p 1
hsense_dn sense_half 0 vfix_n -1

* .noise asks for an input source, and this one drives nothing
vinput input 0 dc 0 ac 1
rinput input 0 1k

* Every other node is held at its value on the cycle through a 1 kH choke. The choke sets the
* operating point of that instant and is open at 1 MHz and above, so the noise sees the circuit.
$HOLDS

.control
set num_threads=1
option sparse
set wr_singlescale
set wr_vecnames
set numdgt=8
$INSTANTS
.endc

.end
