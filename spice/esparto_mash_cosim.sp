.subckt esparto_mash_cosim div_clk p1 p0 s1 s0 vdd vss fcw=114517606 clock_to_out=0.3n

* command word bits
vword26 word26 0 {floor(fcw / 67108864) - 2 * floor(fcw / 134217728)}
vword25 word25 0 {floor(fcw / 33554432) - 2 * floor(fcw / 67108864)}
vword24 word24 0 {floor(fcw / 16777216) - 2 * floor(fcw / 33554432)}
vword23 word23 0 {floor(fcw / 8388608) - 2 * floor(fcw / 16777216)}
vword22 word22 0 {floor(fcw / 4194304) - 2 * floor(fcw / 8388608)}
vword21 word21 0 {floor(fcw / 2097152) - 2 * floor(fcw / 4194304)}
vword20 word20 0 {floor(fcw / 1048576) - 2 * floor(fcw / 2097152)}
vword19 word19 0 {floor(fcw / 524288) - 2 * floor(fcw / 1048576)}
vword18 word18 0 {floor(fcw / 262144) - 2 * floor(fcw / 524288)}
vword17 word17 0 {floor(fcw / 131072) - 2 * floor(fcw / 262144)}
vword16 word16 0 {floor(fcw / 65536) - 2 * floor(fcw / 131072)}
vword15 word15 0 {floor(fcw / 32768) - 2 * floor(fcw / 65536)}
vword14 word14 0 {floor(fcw / 16384) - 2 * floor(fcw / 32768)}
vword13 word13 0 {floor(fcw / 8192) - 2 * floor(fcw / 16384)}
vword12 word12 0 {floor(fcw / 4096) - 2 * floor(fcw / 8192)}
vword11 word11 0 {floor(fcw / 2048) - 2 * floor(fcw / 4096)}
vword10 word10 0 {floor(fcw / 1024) - 2 * floor(fcw / 2048)}
vword9 word9 0 {floor(fcw / 512) - 2 * floor(fcw / 1024)}
vword8 word8 0 {floor(fcw / 256) - 2 * floor(fcw / 512)}
vword7 word7 0 {floor(fcw / 128) - 2 * floor(fcw / 256)}
vword6 word6 0 {floor(fcw / 64) - 2 * floor(fcw / 128)}
vword5 word5 0 {floor(fcw / 32) - 2 * floor(fcw / 64)}
vword4 word4 0 {floor(fcw / 16) - 2 * floor(fcw / 32)}
vword3 word3 0 {floor(fcw / 8) - 2 * floor(fcw / 16)}
vword2 word2 0 {floor(fcw / 4) - 2 * floor(fcw / 8)}
vword1 word1 0 {floor(fcw / 2) - 2 * floor(fcw / 4)}
vword0 word0 0 {floor(fcw / 1) - 2 * floor(fcw / 2)}
aword [word26 word25 word24 word23 word22 word21 word20 word19 word18 word17 word16 word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0]
+ [fcw26 fcw25 fcw24 fcw23 fcw22 fcw21 fcw20 fcw19 fcw18 fcw17 fcw16 fcw15 fcw14 fcw13 fcw12 fcw11 fcw10 fcw9 fcw8 fcw7 fcw6 fcw5 fcw4 fcw3 fcw2 fcw1 fcw0] esparto_word_in
.model esparto_word_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* divided clock, sensed against the supply
bclock clock_level 0 v = v(div_clk, vss) / max(v(vdd, vss), 0.1)
aclock [clock_level] [clock] esparto_clock_in
.model esparto_clock_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* modulator
* the vvp path is taken from the folder that ngspice runs in, so decks run
* from the project root
amash [clock fcw26 fcw25 fcw24 fcw23 fcw22 fcw21 fcw20 fcw19 fcw18 fcw17 fcw16 fcw15 fcw14 fcw13 fcw12 fcw11 fcw10 fcw9 fcw8 fcw7 fcw6 fcw5 fcw4 fcw3 fcw2 fcw1 fcw0] [p1_d p0_d s1_d s0_d] esparto_mash_vvp
.model esparto_mash_vvp d_cosim simulation="ivlng" delay={clock_to_out}
+ sim_args=["build/logic/esparto_mash_cosim.vvp"]

* output drivers
aout [p1_d p0_d s1_d s0_d] [p1_level p0_level s1_level s0_level] esparto_level_out
.model esparto_level_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
bp1 p1_drive 0 v = v(vss) + v(p1_level) * v(vdd, vss)
bp0 p0_drive 0 v = v(vss) + v(p0_level) * v(vdd, vss)
bs1 s1_drive 0 v = v(vss) + v(s1_level) * v(vdd, vss)
bs0 s0_drive 0 v = v(vss) + v(s0_level) * v(vdd, vss)
rp1 p1_drive p1 200
rp0 p0_drive p0 200
rs1 s1_drive s1 200
rs0 s0_drive s0 200

.ends esparto_mash_cosim
