* esparto_coil: 4 nH tank coil, pi model, Q of 10 at 1.75 GHz

.subckt esparto_coil a b vss
lseries a mid 4n
* series loss set so that the differential Q, substrate included, is 10.0 at 1.75 GHz
rseries mid b 4.18

* oxide and substrate loss at each end
coxide_a a substrate_a 60f
rsubstrate_a substrate_a vss 400
coxide_b b substrate_b 60f
rsubstrate_b substrate_b vss 400
.ends esparto_coil
