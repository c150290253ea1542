.subckt esparto_osc_div_beh vctrl div_clk vdd vss fcw=114517606

* modulator, the one d_cosim instance of the deck
xmash div_clk p1 p0 s1 s0 vdd vss esparto_mash_cosim fcw={fcw}

* instantaneous ratio 4P + S from the modulator's outputs
bratio ratio 0 v = 4 * (4 + 2 * u(v(p1, vss) - v(vdd, vss) / 2) + u(v(p0, vss) - v(vdd, vss) / 2))
+ + 2 * u(v(s1, vss) - v(vdd, vss) / 2) + u(v(s0, vss) - v(vdd, vss) / 2)

* oscillator and dividers as one d_osc at the divided rate
* the loop script defines esparto_osc_rate, the oscillator bench's tuning curve at the corner in MHz,
* for example .func esparto_osc_rate(v) {pwl(v, 0.45, 1720, 0.9, 1745, 1.35, 1770)}
* running d_osc at the divided rate keeps its edges off the analog time steps of the 1.75 GHz cycle
bdivided divided_rate 0 v = esparto_osc_rate(v(vctrl, vss)) / max(v(ratio), 16)
adivider divided_rate divided esparto_divided_osc
.model esparto_divided_osc d_osc cntl_array=[0 1000] freq_array=[1 1e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p

* divided clock driver
aout [divided] [div_level] esparto_level_out
.model esparto_level_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
bdiv div_drive 0 v = v(vss) + v(div_level) * v(vdd, vss)
rdiv div_drive div_clk 200

.ends esparto_osc_div_beh
