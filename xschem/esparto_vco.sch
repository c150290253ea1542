v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -620 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=bank3}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=bank2}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=bank1}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=bank0}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=ibias}
C {devices/ipin.sym} -600 -175 0 0 {name=p300 lab=bypass}
C {devices/iopin.sym} -600 -160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -600 -130 0 0 {name=p10 lab=vss}

T {cross-coupled core} -60 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=p11 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p12 lab=outn}
C {devices/lab_pin.sym} 20 -170 0 1 {name=p13 lab=outp}
C {devices/lab_pin.sym} 20 -200 0 1 {name=p14 lab=vdd}
T {twice the nfet width to balance the pairs' gm} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP2 L=0.15 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=p15 lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=p16 lab=outp}
C {devices/lab_pin.sym} 320 -170 0 1 {name=p17 lab=outn}
C {devices/lab_pin.sym} 320 -200 0 1 {name=p18 lab=vdd}
T {as MP1} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p19 lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=p20 lab=outn}
C {devices/lab_pin.sym} 20 30 0 1 {name=p21 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=p22 lab=vss}
T {wide for low vgs, so the tail stays saturated at ss} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p23 lab=outn}
C {devices/lab_pin.sym} 280 0 0 0 {name=p24 lab=outp}
C {devices/lab_pin.sym} 320 30 0 1 {name=p25 lab=tail}
C {devices/lab_pin.sym} 320 0 0 1 {name=p26 lab=vss}
T {as MN1} 340 40 0 0 0.2 0.2 {}

T {tail and bias filter} -260 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -460 200 0 0 {name=MD1 L=0.5 W=4 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -440 170 0 1 {name=p201 lab=ibias}
C {devices/lab_pin.sym} -480 200 0 0 {name=p202 lab=ibias}
C {devices/lab_pin.sym} -440 230 0 1 {name=p203 lab=md_1}
C {devices/lab_pin.sym} -440 200 0 1 {name=p204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -460 300 0 0 {name=MD2 L=0.5 W=4 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -440 270 0 1 {name=p205 lab=md_1}
C {devices/lab_pin.sym} -480 300 0 0 {name=p206 lab=ibias}
C {devices/lab_pin.sym} -440 330 0 1 {name=p207 lab=md_2}
C {devices/lab_pin.sym} -440 300 0 1 {name=p208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -460 400 0 0 {name=MD3 L=0.5 W=4 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -440 370 0 1 {name=p209 lab=md_2}
C {devices/lab_pin.sym} -480 400 0 0 {name=p210 lab=ibias}
C {devices/lab_pin.sym} -440 430 0 1 {name=p211 lab=md_3}
C {devices/lab_pin.sym} -440 400 0 1 {name=p212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -460 500 0 0 {name=MD4 L=0.5 W=4 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -440 470 0 1 {name=p213 lab=md_3}
C {devices/lab_pin.sym} -480 500 0 0 {name=p214 lab=ibias}
C {devices/lab_pin.sym} -440 530 0 1 {name=p215 lab=vss}
C {devices/lab_pin.sym} -440 500 0 1 {name=p216 lab=vss}
T {mirror input of sixteen units, four in series and four in parallel, for the unit's W/L at 16 times its area against flicker noise} -420 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=MT L=0.5 W=4 nf=2 mult=95 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 170 0 1 {name=p31 lab=tail}
C {devices/lab_pin.sym} 130 200 0 0 {name=p32 lab=bias_filtered}
C {devices/lab_pin.sym} 170 230 0 1 {name=p33 lab=vss}
C {devices/lab_pin.sym} 170 200 0 1 {name=p34 lab=vss}
T {95 units, as the stacked input's gate sits 14 mV higher than one unit's; L 0.5 against flicker noise} 190 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -100 400 0 0 {name=RF L=940 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 370 0 1 {name=p35 lab=ibias}
C {devices/lab_pin.sym} -100 430 0 1 {name=p36 lab=bias_filtered}
C {devices/lab_pin.sym} -120 400 0 0 {name=p37 lab=vss}
T {1 M, a pole near 9 kHz on the bias block's noise} -80 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 400 0 0 {name=CF model=cap_mim_m3_1 W=92 L=92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 370 0 1 {name=p38 lab=bias_filtered}
C {devices/lab_pin.sym} 150 430 0 1 {name=p39 lab=vss}
T {17 pF, 13 to 22 us with RF over the corners} 170 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 1 {name=p40 lab=tail}
C {devices/lab_pin.sym} 400 430 0 1 {name=p41 lab=vss}
T {shorts tail noise near 2 f0} 420 450 0 0 0.2 0.2 {}

T {varactors} 540 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=CCP model=cap_mim_m3_1 W=37.8 L=37.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 1 {name=p42 lab=outp}
C {devices/lab_pin.sym} 600 -170 0 1 {name=p43 lab=gate_p}
T {2.9 pF, four times the varactor} 620 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CCN model=cap_mim_m3_1 W=37.8 L=37.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 1 {name=p44 lab=outn}
C {devices/lab_pin.sym} 900 -170 0 1 {name=p45 lab=gate_n}
T {as CCP} 920 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MV1 L=0.5 W=176 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 1 {name=p46 lab=vctrl}
C {devices/lab_pin.sym} 600 0 0 0 {name=p47 lab=gate_p}
C {devices/lab_pin.sym} 640 30 0 1 {name=p48 lab=vctrl}
C {devices/lab_pin.sym} 640 0 0 1 {name=p49 lab=vctrl}
T {18 MHz reach each side for the codes in band at every corner; L 0.5 for Q} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=MV2 L=0.5 W=176 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 1 {name=p50 lab=vctrl}
C {devices/lab_pin.sym} 900 0 0 0 {name=p51 lab=gate_n}
C {devices/lab_pin.sym} 940 30 0 1 {name=p52 lab=vctrl}
C {devices/lab_pin.sym} 940 0 0 1 {name=p53 lab=vctrl}
T {as MV1} 960 40 0 0 0.2 0.2 {}
T {Each varactor gate gets its own low-ohmic divider to 0.65 vdd. Through a high-ohmic bias the gates' mean voltage drifts after start-up and after a vctrl step, and the frequency then settles over microseconds.} 660 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 250 0 0 {name=RTP L=5.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 220 0 1 {name=p54 lab=vdd}
C {devices/lab_pin.sym} 700 280 0 1 {name=p55 lab=gate_p}
C {devices/lab_pin.sym} 680 250 0 0 {name=p56 lab=vss}
T {6.4 k, gate time constant 14 ns} 720 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 400 0 0 {name=RBP L=10.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 370 0 1 {name=p57 lab=gate_p}
C {devices/lab_pin.sym} 700 430 0 1 {name=p58 lab=vss}
C {devices/lab_pin.sym} 680 400 0 0 {name=p59 lab=vss}
T {sets 0.65 vdd with RTP, 100 uA} 720 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 250 0 0 {name=RTN L=5.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 220 0 1 {name=p60 lab=vdd}
C {devices/lab_pin.sym} 1000 280 0 1 {name=p61 lab=gate_n}
C {devices/lab_pin.sym} 980 250 0 0 {name=p62 lab=vss}
T {as RTP} 1020 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 400 0 0 {name=RBN L=10.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 370 0 1 {name=p63 lab=gate_n}
C {devices/lab_pin.sym} 1000 430 0 1 {name=p64 lab=vss}
C {devices/lab_pin.sym} 980 400 0 0 {name=p65 lab=vss}
T {as RBP} 1020 450 0 0 0.2 0.2 {}

T {fixed tank capacitance} 1340 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -200 0 0 {name=CFIX model=cap_mim_m3_1 W=24.7 L=24.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=p68 lab=outp}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=p69 lab=outn}
T {centres the 16 bands on the corner spread of the band} 1420 -260 0 0 0.2 0.2 {}

T {wire loads} 1540 -300 0 0 0.3 0.3 {}
C {devices/capa.sym} 1600 -200 0 0 {name=Cw_outp m=1 value=20f}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=p70 lab=outp}
C {devices/lab_pin.sym} 1600 -170 0 1 {name=p71 lab=vss}
T {wire load} 1620 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1750 -200 0 0 {name=Cw_outn m=1 value=20f}
C {devices/lab_pin.sym} 1750 -230 0 1 {name=p72 lab=outn}
C {devices/lab_pin.sym} 1750 -170 0 1 {name=p73 lab=vss}
T {wire load} 1770 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 -200 0 0 {name=Cw_vctrl m=1 value=10f}
C {devices/lab_pin.sym} 1900 -230 0 1 {name=p74 lab=vctrl}
C {devices/lab_pin.sym} 1900 -170 0 1 {name=p75 lab=vss}
T {wire load} 1920 -260 0 0 0.2 0.2 {}

T {capacitor bank, 1 adds capacitance} -60 600 0 0 0.3 0.3 {}
T {An off plate follows the tank through its resistor, so its swing stays inside the rails and no switch junction or oxide is overstressed.} -60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CBP0 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 1 {name=p76 lab=outp}
C {devices/lab_pin.sym} 0 730 0 1 {name=p77 lab=plate_p0}
T {unit, about 22 MHz a step at 1.75 GHz} 20 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=CBN0 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 670 0 1 {name=p78 lab=outn}
C {devices/lab_pin.sym} 300 730 0 1 {name=p79 lab=plate_n0}
T {as CBP0} 320 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 900 0 0 {name=MS0 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 870 0 1 {name=p80 lab=plate_p0}
C {devices/lab_pin.sym} 130 900 0 0 {name=p81 lab=bank0}
C {devices/lab_pin.sym} 170 930 0 1 {name=p82 lab=plate_n0}
C {devices/lab_pin.sym} 170 900 0 1 {name=p83 lab=vss}
T {8 um a unit, switched Q of 11 at 1.75 GHz, set against the off capacitance} 190 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MDP0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=p84 lab=plate_p0}
C {devices/lab_pin.sym} -20 1100 0 0 {name=p85 lab=bank0}
C {devices/lab_pin.sym} 20 1130 0 1 {name=p86 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {name=p87 lab=vss}
T {DC pull-down only, minimum for low off capacitance} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MDN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=p88 lab=plate_n0}
C {devices/lab_pin.sym} 280 1100 0 0 {name=p89 lab=bank0}
C {devices/lab_pin.sym} 320 1130 0 1 {name=p90 lab=vss}
C {devices/lab_pin.sym} 320 1100 0 1 {name=p91 lab=vss}
T {as MDP0} 340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1300 0 0 {name=RBP0 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 1 {name=p92 lab=plate_p0}
C {devices/lab_pin.sym} 0 1330 0 1 {name=p93 lab=outp}
C {devices/lab_pin.sym} -20 1300 0 0 {name=p94 lab=vss}
T {100 k, loads the tank under 1 % when on} 20 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1300 0 0 {name=RBN0 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1270 0 1 {name=p95 lab=plate_n0}
C {devices/lab_pin.sym} 300 1330 0 1 {name=p96 lab=outn}
C {devices/lab_pin.sym} 280 1300 0 0 {name=p97 lab=vss}
T {as RBP0} 320 1350 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=CBP1 model=cap_mim_m3_1 W=7.5 L=7.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 600 670 0 1 {name=p98 lab=outp}
C {devices/lab_pin.sym} 600 730 0 1 {name=p99 lab=plate_p1}
T {2 units} 620 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=CBN1 model=cap_mim_m3_1 W=7.5 L=7.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 1 {name=p100 lab=outn}
C {devices/lab_pin.sym} 900 730 0 1 {name=p101 lab=plate_n1}
T {2 units} 920 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 900 0 0 {name=MS1 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 870 0 1 {name=p102 lab=plate_p1}
C {devices/lab_pin.sym} 730 900 0 0 {name=p103 lab=bank1}
C {devices/lab_pin.sym} 770 930 0 1 {name=p104 lab=plate_n1}
C {devices/lab_pin.sym} 770 900 0 1 {name=p105 lab=vss}
T {2 units} 790 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MDP1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=p106 lab=plate_p1}
C {devices/lab_pin.sym} 580 1100 0 0 {name=p107 lab=bank1}
C {devices/lab_pin.sym} 620 1130 0 1 {name=p108 lab=vss}
C {devices/lab_pin.sym} 620 1100 0 1 {name=p109 lab=vss}
T {as MDP0} 640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=MDN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 1 {name=p110 lab=plate_n1}
C {devices/lab_pin.sym} 880 1100 0 0 {name=p111 lab=bank1}
C {devices/lab_pin.sym} 920 1130 0 1 {name=p112 lab=vss}
C {devices/lab_pin.sym} 920 1100 0 1 {name=p113 lab=vss}
T {as MDP0} 940 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1300 0 0 {name=RBP1 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1270 0 1 {name=p114 lab=plate_p1}
C {devices/lab_pin.sym} 600 1330 0 1 {name=p115 lab=outp}
C {devices/lab_pin.sym} 580 1300 0 0 {name=p116 lab=vss}
T {as RBP0} 620 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1300 0 0 {name=RBN1 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1270 0 1 {name=p117 lab=plate_n1}
C {devices/lab_pin.sym} 900 1330 0 1 {name=p118 lab=outn}
C {devices/lab_pin.sym} 880 1300 0 0 {name=p119 lab=vss}
T {as RBP0} 920 1350 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=CBP2 model=cap_mim_m3_1 W=7.5 L=7.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1200 670 0 1 {name=p120 lab=outp}
C {devices/lab_pin.sym} 1200 730 0 1 {name=p121 lab=plate_p2}
T {4 units} 1220 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 700 0 0 {name=CBN2 model=cap_mim_m3_1 W=7.5 L=7.5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1500 670 0 1 {name=p122 lab=outn}
C {devices/lab_pin.sym} 1500 730 0 1 {name=p123 lab=plate_n2}
T {4 units} 1520 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 900 0 0 {name=MS2 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 870 0 1 {name=p124 lab=plate_p2}
C {devices/lab_pin.sym} 1330 900 0 0 {name=p125 lab=bank2}
C {devices/lab_pin.sym} 1370 930 0 1 {name=p126 lab=plate_n2}
C {devices/lab_pin.sym} 1370 900 0 1 {name=p127 lab=vss}
T {4 units} 1390 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MDP2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=p128 lab=plate_p2}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=p129 lab=bank2}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=p130 lab=vss}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=p131 lab=vss}
T {as MDP0} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MDN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=p132 lab=plate_n2}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=p133 lab=bank2}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=p134 lab=vss}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=p135 lab=vss}
T {as MDP0} 1540 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1300 0 0 {name=RBP2 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=p136 lab=plate_p2}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=p137 lab=outp}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=p138 lab=vss}
T {as RBP0} 1220 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1300 0 0 {name=RBN2 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1270 0 1 {name=p139 lab=plate_n2}
C {devices/lab_pin.sym} 1500 1330 0 1 {name=p140 lab=outn}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=p141 lab=vss}
T {as RBP0} 1520 1350 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 700 0 0 {name=CBP3 model=cap_mim_m3_1 W=7.5 L=7.5 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 670 0 1 {name=p142 lab=outp}
C {devices/lab_pin.sym} 1800 730 0 1 {name=p143 lab=plate_p3}
T {8 units} 1820 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 700 0 0 {name=CBN3 model=cap_mim_m3_1 W=7.5 L=7.5 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 670 0 1 {name=p144 lab=outn}
C {devices/lab_pin.sym} 2100 730 0 1 {name=p145 lab=plate_n3}
T {8 units} 2120 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 900 0 0 {name=MS3 L=0.15 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 870 0 1 {name=p146 lab=plate_p3}
C {devices/lab_pin.sym} 1930 900 0 0 {name=p147 lab=bank3}
C {devices/lab_pin.sym} 1970 930 0 1 {name=p148 lab=plate_n3}
C {devices/lab_pin.sym} 1970 900 0 1 {name=p149 lab=vss}
T {8 units} 1990 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MDP3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=p150 lab=plate_p3}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=p151 lab=bank3}
C {devices/lab_pin.sym} 1820 1130 0 1 {name=p152 lab=vss}
C {devices/lab_pin.sym} 1820 1100 0 1 {name=p153 lab=vss}
T {as MDP0} 1840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1100 0 0 {name=MDN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=p154 lab=plate_n3}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=p155 lab=bank3}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=p156 lab=vss}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=p157 lab=vss}
T {as MDP0} 2140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1300 0 0 {name=RBP3 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1270 0 1 {name=p158 lab=plate_p3}
C {devices/lab_pin.sym} 1800 1330 0 1 {name=p159 lab=outp}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=p160 lab=vss}
T {as RBP0} 1820 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 1300 0 0 {name=RBN3 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1270 0 1 {name=p161 lab=plate_n3}
C {devices/lab_pin.sym} 2100 1330 0 1 {name=p162 lab=outn}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=p163 lab=vss}
T {as RBP0} 2120 1350 0 0 0.2 0.2 {}

T {tail filter bypass} -260 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 800 0 0 {name=MB L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 770 0 1 {name=pmbd lab=ibias}
C {devices/lab_pin.sym} -120 800 0 0 {name=pmbg lab=bypass}
C {devices/lab_pin.sym} -80 830 0 1 {name=pmbs lab=bias_filtered}
C {devices/lab_pin.sym} -80 800 0 1 {name=pmbb lab=vss}
T {shorts RF through the bias wait, 0.07 to 0.15 us with CF; its charge moves the tail gate by under 0.5 mV when it opens} -80 840 0 0 0.2 0.2 {}
