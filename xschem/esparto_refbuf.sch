v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -400 0 0 {name=p1 lab=ref_in}
C {devices/opin.sym} 120 -370 0 0 {name=p2 lab=ref_clk}
C {devices/iopin.sym} 60 -340 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 60 -310 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=Mtrig_p1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l2 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 220 330 0 1 {name=l3 sig_type=std_logic lab=trig_p}
C {devices/lab_pin.sym} 220 300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=Mtrig_p2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 270 0 1 {name=l5 sig_type=std_logic lab=trig_p}
C {devices/lab_pin.sym} 500 300 0 0 {name=l6 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 540 330 0 1 {name=l7 sig_type=std_logic lab=trig}
C {devices/lab_pin.sym} 540 300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=Mtrig_pf
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l9 sig_type=std_logic lab=trig_p}
C {devices/lab_pin.sym} 820 300 0 0 {name=l10 sig_type=std_logic lab=trig}
C {devices/lab_pin.sym} 860 330 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 300 0 0 {name=Mtrig_n1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l13 sig_type=std_logic lab=trig_n}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l14 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 300 0 0 {name=Mtrig_n2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l17 sig_type=std_logic lab=trig}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l18 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l19 sig_type=std_logic lab=trig_n}
C {devices/lab_pin.sym} 1500 300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=Mtrig_nf
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l22 sig_type=std_logic lab=trig}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l23 sig_type=std_logic lab=trig_n}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=Mbuf1n
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l25 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} 180 520 0 0 {name=l26 sig_type=std_logic lab=trig}
C {devices/lab_pin.sym} 220 550 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 520 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=Mbuf1p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 520 0 0 {name=l30 sig_type=std_logic lab=trig}
C {devices/lab_pin.sym} 540 550 0 1 {name=l31 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} 540 520 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=Mbuf2n
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 1 {name=l33 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 820 520 0 0 {name=l34 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} 860 550 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 520 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 520 0 0 {name=Mbuf2p
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1180 490 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l38 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} 1180 550 0 1 {name=l39 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 1180 520 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 520 0 0 {name=Mbuf3n
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l41 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 1460 520 0 0 {name=l42 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 520 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=Mbuf3p
L=0.15
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l46 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l47 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {schmitt input} 160 210 0 0 0.2 0.2 {}
T {2x for balanced thresholds} 250 340 0 0 0.2 0.2 {}
T {2x for balanced thresholds} 570 340 0 0 0.2 0.2 {}
T {sets the lower threshold} 890 340 0 0 0.2 0.2 {}
T {stack, sets upper threshold} 1210 340 0 0 0.2 0.2 {}
T {stack, sets upper threshold} 1530 340 0 0 0.2 0.2 {}
T {sets the upper threshold} 1850 340 0 0 0.2 0.2 {}
T {output drive} 160 430 0 0 0.2 0.2 {}
T {small load on the trigger} 250 560 0 0 0.2 0.2 {}
T {small load on the trigger} 570 560 0 0 0.2 0.2 {}
T {3x taper} 890 560 0 0 0.2 0.2 {}
T {3x taper} 1210 560 0 0 0.2 0.2 {}
T {pfd and logic clock root} 1530 560 0 0 0.2 0.2 {}
T {pfd and logic clock root} 1850 560 0 0 0.2 0.2 {}
