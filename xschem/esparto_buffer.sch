v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -420 -260 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -140 0 0 {name=p3 lab=lo_p}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=lo_n}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=vss}

T {inp chain, three inversions to lo_n} -60 -260 0 0 0.3 0.3 {}
T {Each chain is AC coupled and its first inverter is biased at its own threshold by RFP or RFN, so the duty cycle holds whatever common mode the tank settles at.} -60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCP model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=p7 lab=inp}
C {devices/lab_pin.sym} 0 30 0 1 {name=p8 lab=coupled_p}
T {135 fF, 20 times the first gate} 20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 -150 0 0 {name=RFP L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 -180 0 1 {name=p9 lab=coupled_p}
C {devices/lab_pin.sym} 150 -120 0 1 {name=p10 lab=first_p}
C {devices/lab_pin.sym} 130 -150 0 0 {name=p11 lab=vss}
T {55 k, coupling corner near 20 MHz} 170 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP1P L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=p12 lab=vdd}
C {devices/lab_pin.sym} 280 -60 0 0 {name=p13 lab=coupled_p}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p14 lab=first_p}
C {devices/lab_pin.sym} 320 -60 0 1 {name=p15 lab=vdd}
T {small, loads the tank by under 10 fF} 340 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN1P L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=p16 lab=first_p}
C {devices/lab_pin.sym} 280 60 0 0 {name=p17 lab=coupled_p}
C {devices/lab_pin.sym} 320 90 0 1 {name=p18 lab=vss}
C {devices/lab_pin.sym} 320 60 0 1 {name=p19 lab=vss}
T {half the pfet, threshold near vdd/2} 340 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP2P L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=p20 lab=vdd}
C {devices/lab_pin.sym} 580 -60 0 0 {name=p21 lab=first_p}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p22 lab=second_p}
C {devices/lab_pin.sym} 620 -60 0 1 {name=p23 lab=vdd}
T {fan-out of about 3} 640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN2P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=p24 lab=second_p}
C {devices/lab_pin.sym} 580 60 0 0 {name=p25 lab=first_p}
C {devices/lab_pin.sym} 620 90 0 1 {name=p26 lab=vss}
C {devices/lab_pin.sym} 620 60 0 1 {name=p27 lab=vss}
T {fan-out of about 3} 640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MP3P L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 1 {name=p28 lab=vdd}
C {devices/lab_pin.sym} 880 -60 0 0 {name=p29 lab=second_p}
C {devices/lab_pin.sym} 920 -30 0 1 {name=p30 lab=lo_n}
C {devices/lab_pin.sym} 920 -60 0 1 {name=p31 lab=vdd}
T {20-80 % edges of 70 to 110 ps into 200 fF over corners} 940 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MN3P L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=p32 lab=lo_n}
C {devices/lab_pin.sym} 880 60 0 0 {name=p33 lab=second_p}
C {devices/lab_pin.sym} 920 90 0 1 {name=p34 lab=vss}
C {devices/lab_pin.sym} 920 60 0 1 {name=p35 lab=vss}
T {20-80 % edges of 70 to 110 ps into 200 fF over corners} 940 100 0 0 0.2 0.2 {}

T {inn chain, three inversions to lo_p} -60 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CCN model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=p36 lab=inn}
C {devices/lab_pin.sym} 0 630 0 1 {name=p37 lab=coupled_n}
T {as CCP} 20 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 450 0 0 {name=RFN L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 420 0 1 {name=p38 lab=coupled_n}
C {devices/lab_pin.sym} 150 480 0 1 {name=p39 lab=first_n}
C {devices/lab_pin.sym} 130 450 0 0 {name=p40 lab=vss}
T {as RFP} 170 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 540 0 0 {name=MP1N L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 1 {name=p41 lab=vdd}
C {devices/lab_pin.sym} 280 540 0 0 {name=p42 lab=coupled_n}
C {devices/lab_pin.sym} 320 570 0 1 {name=p43 lab=first_n}
C {devices/lab_pin.sym} 320 540 0 1 {name=p44 lab=vdd}
T {as MP1P} 340 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=MN1N L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 1 {name=p45 lab=first_n}
C {devices/lab_pin.sym} 280 660 0 0 {name=p46 lab=coupled_n}
C {devices/lab_pin.sym} 320 690 0 1 {name=p47 lab=vss}
C {devices/lab_pin.sym} 320 660 0 1 {name=p48 lab=vss}
T {as MN1P} 340 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 540 0 0 {name=MP2N L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 1 {name=p49 lab=vdd}
C {devices/lab_pin.sym} 580 540 0 0 {name=p50 lab=first_n}
C {devices/lab_pin.sym} 620 570 0 1 {name=p51 lab=second_n}
C {devices/lab_pin.sym} 620 540 0 1 {name=p52 lab=vdd}
T {as MP2P} 640 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=MN2N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 1 {name=p53 lab=second_n}
C {devices/lab_pin.sym} 580 660 0 0 {name=p54 lab=first_n}
C {devices/lab_pin.sym} 620 690 0 1 {name=p55 lab=vss}
C {devices/lab_pin.sym} 620 660 0 1 {name=p56 lab=vss}
T {as MN2P} 640 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 540 0 0 {name=MP3N L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 510 0 1 {name=p57 lab=vdd}
C {devices/lab_pin.sym} 880 540 0 0 {name=p58 lab=second_n}
C {devices/lab_pin.sym} 920 570 0 1 {name=p59 lab=lo_p}
C {devices/lab_pin.sym} 920 540 0 1 {name=p60 lab=vdd}
T {as MP3P} 940 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 660 0 0 {name=MN3N L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 1 {name=p61 lab=lo_p}
C {devices/lab_pin.sym} 880 660 0 0 {name=p62 lab=second_n}
C {devices/lab_pin.sym} 920 690 0 1 {name=p63 lab=vss}
C {devices/lab_pin.sym} 920 660 0 1 {name=p64 lab=vss}
T {as MN3P} 940 700 0 0 0.2 0.2 {}

T {wire loads} 1140 -260 0 0 0.3 0.3 {}
C {devices/capa.sym} 1200 -150 0 0 {name=Cw_lo_p m=1 value=20f}
C {devices/lab_pin.sym} 1200 -180 0 1 {name=p65 lab=lo_p}
C {devices/lab_pin.sym} 1200 -120 0 1 {name=p66 lab=vss}
T {wire load} 1220 -200 0 0 0.2 0.2 {}
C {devices/capa.sym} 1350 -150 0 0 {name=Cw_lo_n m=1 value=20f}
C {devices/lab_pin.sym} 1350 -180 0 1 {name=p67 lab=lo_n}
C {devices/lab_pin.sym} 1350 -120 0 1 {name=p68 lab=vss}
T {wire load} 1370 -200 0 0 0.2 0.2 {}
