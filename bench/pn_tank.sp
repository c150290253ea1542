* the kick deck sets these for the oscillator, and the tank ignores them
.param vtune=0.9 b3=0 b2=0 b1=0 b0=0

* lossy tank with a noiseless limiting conductance, whose phase noise has a closed form
ltank outp outn 4n
ctank_p outp 0 4.14p
ctank_n outn 0 4.14p
rtank outp outn 500
blimit outp outn i = -6m*0.3*tanh(v(outp, outn)/0.3)

* common-mode paths, 40 dB under the tank's own noise
rcommon_p outp 0 1meg
rcommon_n outn 0 1meg

* start-up kick across the tank
ikick outn outp pulse(0 1m 0.1n 50p 50p 0.2n 1)
