v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -400 0 0 {name=p1 lab=up}
C {devices/ipin.sym} 60 -370 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} 60 -340 0 0 {name=p3 lab=ref_clk}
C {devices/opin.sym} 120 -310 0 0 {name=p4 lab=window}
C {devices/iopin.sym} 60 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 60 -250 0 0 {name=p6 lab=vss}
T {or of up and dn} 160 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Mor_up_n
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 220 270 0 1 {name=l1 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 180 300 0 0 {name=l2 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 220 330 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {minimum, light load on the pump's switch drive} 250 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=Mor_dn_n
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 540 270 0 1 {name=l5 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 500 300 0 0 {name=l6 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 540 330 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {as Mor_up_n} 570 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=Mor_up_p
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 860 270 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 300 0 0 {name=l10 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 860 330 0 1 {name=l11 sig_type=std_logic lab=or_stack}
C {devices/lab_pin.sym} 860 300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {stacked, three times the nfet} 890 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 300 0 0 {name=Mor_dn_p
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 1180 270 0 1 {name=l13 sig_type=std_logic lab=or_stack}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l14 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l15 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {as Mor_up_p} 1210 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 300 0 0 {name=Mpulse_n
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1500 270 0 1 {name=l17 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l18 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {twice minimum} 1530 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=Mpulse_p
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1820 270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l22 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l23 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {under 2 k, small beside Rramp} 1850 340 0 0 0.2 0.2 {}
T {window delay} 160 470 0 0 0.3 0.3 {}
T {Cramp is a pfet gate, not a MIM capacitor. The kit's resistor and MIM corners both rise at ss and fall at ff, while the gate oxide thickens at ss, so the delay spreads about half as much.} 2200 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 560 0 0 {name=Rramp
L=45
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 530 0 1 {name=l25 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 200 590 0 1 {name=l26 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 180 560 0 0 {name=l27 sig_type=std_logic lab=vss}
T {45 k, threshold about 3.9 ns at tt} 250 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 560 0 0 {name=Cramp
L=4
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 530 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 560 0 0 {name=l29 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 540 590 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 560 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {about 130 fF of gate oxide to vdd} 570 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 560 0 0 {name=Mramp_clear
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
C {devices/lab_pin.sym} 860 530 0 1 {name=l32 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 820 560 0 0 {name=l33 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 860 590 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 560 0 1 {name=l35 sig_type=std_logic lab=vss}
T {empties Cramp within 0.3 ns of the pulse's end} 890 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 560 0 0 {name=Mlate_n
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1180 530 0 1 {name=l36 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1140 560 0 0 {name=l37 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1180 590 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 560 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 560 0 0 {name=Mlate_p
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
C {devices/lab_pin.sym} 1500 530 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 560 0 0 {name=l41 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1500 590 0 1 {name=l42 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1500 560 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {threshold near vdd/2} 1530 600 0 0 0.2 0.2 {}
T {clear pulse after each reference edge} 160 730 0 0 0.3 0.3 {}
T {The clear comes about 2 ns after each rise of ref_clk, later than the logic's clock insertion, so the logic sampling window on that rise sees the pulses of the cycle before. A pulse still wider than the window at the clear keeps window high, because set wins over clear.} 2200 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 0 {name=Mref_n
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 220 790 0 1 {name=l44 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 180 820 0 0 {name=l45 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 220 850 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 820 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 820 0 0 {name=Mref_p
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 540 790 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 820 0 0 {name=l49 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 540 850 0 1 {name=l50 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 540 820 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {one small gate on the clock root} 570 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 840 820 0 0 {name=Rdelay
L=16
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 790 0 1 {name=l52 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 840 850 0 1 {name=l53 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 820 820 0 0 {name=l54 sig_type=std_logic lab=vss}
T {16 k, clear about 2 ns after the edge} 890 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 820 0 0 {name=Cdelay
L=4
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
C {devices/lab_pin.sym} 1180 790 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 820 0 0 {name=l56 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1180 850 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 820 0 1 {name=l58 sig_type=std_logic lab=vss}
T {gate capacitor, inverted while delay falls} 1210 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 820 0 0 {name=Mdelay_n
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1500 790 0 1 {name=l59 sig_type=std_logic lab=ref_late}
C {devices/lab_pin.sym} 1460 820 0 0 {name=l60 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1500 850 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 820 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 820 0 0 {name=Mdelay_p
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
C {devices/lab_pin.sym} 1820 790 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 820 0 0 {name=l64 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1820 850 0 1 {name=l65 sig_type=std_logic lab=ref_late}
C {devices/lab_pin.sym} 1820 820 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {threshold near vdd/2} 1850 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=Mstretch1_n
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 220 1010 0 1 {name=l67 sig_type=std_logic lab=stretch1}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l68 sig_type=std_logic lab=ref_late}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=Mstretch1_p
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 540 1010 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l72 sig_type=std_logic lab=ref_late}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l73 sig_type=std_logic lab=stretch1}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {long channel, sets the clear width of about 0.5 ns} 570 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=Mstretch2_n
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 860 1010 0 1 {name=l75 sig_type=std_logic lab=stretch2}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l76 sig_type=std_logic lab=stretch1}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1040 0 0 {name=Mstretch2_p
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 1180 1010 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 1040 0 0 {name=l80 sig_type=std_logic lab=stretch1}
C {devices/lab_pin.sym} 1180 1070 0 1 {name=l81 sig_type=std_logic lab=stretch2}
C {devices/lab_pin.sym} 1180 1040 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {as Mstretch1} 1210 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1040 0 0 {name=Mstretch3_n
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1500 1010 0 1 {name=l83 sig_type=std_logic lab=stretch3}
C {devices/lab_pin.sym} 1460 1040 0 0 {name=l84 sig_type=std_logic lab=stretch2}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 1040 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1040 0 0 {name=Mstretch3_p
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l88 sig_type=std_logic lab=stretch2}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l89 sig_type=std_logic lab=stretch3}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {as Mstretch1} 1850 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1260 0 0 {name=Mclear_late_n
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 220 1230 0 1 {name=l91 sig_type=std_logic lab=clear_b}
C {devices/lab_pin.sym} 180 1260 0 0 {name=l92 sig_type=std_logic lab=ref_late}
C {devices/lab_pin.sym} 220 1290 0 1 {name=l93 sig_type=std_logic lab=clear_stack}
C {devices/lab_pin.sym} 220 1260 0 1 {name=l94 sig_type=std_logic lab=vss}
T {stacked, twice minimum} 250 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1260 0 0 {name=Mclear_stretch_n
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 540 1230 0 1 {name=l95 sig_type=std_logic lab=clear_stack}
C {devices/lab_pin.sym} 500 1260 0 0 {name=l96 sig_type=std_logic lab=stretch3}
C {devices/lab_pin.sym} 540 1290 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1260 0 1 {name=l98 sig_type=std_logic lab=vss}
T {as Mclear_late_n} 570 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1260 0 0 {name=Mclear_late_p
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 860 1230 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1260 0 0 {name=l100 sig_type=std_logic lab=ref_late}
C {devices/lab_pin.sym} 860 1290 0 1 {name=l101 sig_type=std_logic lab=clear_b}
C {devices/lab_pin.sym} 860 1260 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1260 0 0 {name=Mclear_stretch_p
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1180 1230 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 1260 0 0 {name=l104 sig_type=std_logic lab=stretch3}
C {devices/lab_pin.sym} 1180 1290 0 1 {name=l105 sig_type=std_logic lab=clear_b}
C {devices/lab_pin.sym} 1180 1260 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {flag latch, set wins over clear} 160 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1520 0 0 {name=Mset_n
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 220 1490 0 1 {name=l107 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 180 1520 0 0 {name=l108 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 220 1550 0 1 {name=l109 sig_type=std_logic lab=set_stack}
C {devices/lab_pin.sym} 220 1520 0 1 {name=l110 sig_type=std_logic lab=vss}
T {stacked, twice minimum} 250 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1520 0 0 {name=Mset_hold_n
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 540 1490 0 1 {name=l111 sig_type=std_logic lab=set_stack}
C {devices/lab_pin.sym} 500 1520 0 0 {name=l112 sig_type=std_logic lab=flag_b}
C {devices/lab_pin.sym} 540 1550 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1520 0 1 {name=l114 sig_type=std_logic lab=vss}
T {as Mset_n} 570 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1520 0 0 {name=Mset_p
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 860 1490 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1520 0 0 {name=l116 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 860 1550 0 1 {name=l117 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 860 1520 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1520 0 0 {name=Mset_hold_p
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1180 1490 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 1520 0 0 {name=l120 sig_type=std_logic lab=flag_b}
C {devices/lab_pin.sym} 1180 1550 0 1 {name=l121 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 1180 1520 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1740 0 0 {name=Mreset_n
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 220 1710 0 1 {name=l123 sig_type=std_logic lab=flag_b}
C {devices/lab_pin.sym} 180 1740 0 0 {name=l124 sig_type=std_logic lab=clear_b}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l125 sig_type=std_logic lab=reset_stack}
C {devices/lab_pin.sym} 220 1740 0 1 {name=l126 sig_type=std_logic lab=vss}
T {as Mset_n} 250 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1740 0 0 {name=Mreset_hold_n
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 540 1710 0 1 {name=l127 sig_type=std_logic lab=reset_stack}
C {devices/lab_pin.sym} 500 1740 0 0 {name=l128 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 540 1770 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1740 0 1 {name=l130 sig_type=std_logic lab=vss}
T {as Mset_n} 570 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1740 0 0 {name=Mreset_p
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 860 1710 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1740 0 0 {name=l132 sig_type=std_logic lab=clear_b}
C {devices/lab_pin.sym} 860 1770 0 1 {name=l133 sig_type=std_logic lab=flag_b}
C {devices/lab_pin.sym} 860 1740 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1740 0 0 {name=Mreset_hold_p
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1180 1710 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 1740 0 0 {name=l136 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 1180 1770 0 1 {name=l137 sig_type=std_logic lab=flag_b}
C {devices/lab_pin.sym} 1180 1740 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1740 0 0 {name=Mwindow_n
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1500 1710 0 1 {name=l139 sig_type=std_logic lab=window}
C {devices/lab_pin.sym} 1460 1740 0 0 {name=l140 sig_type=std_logic lab=flag_b}
C {devices/lab_pin.sym} 1500 1770 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 1740 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1740 0 0 {name=Mwindow_p
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1820 1710 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 1740 0 0 {name=l144 sig_type=std_logic lab=flag_b}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l145 sig_type=std_logic lab=window}
C {devices/lab_pin.sym} 1820 1740 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {drives one logic input and its route} 1850 1780 0 0 0.2 0.2 {}
T {wire loads} 160 1890 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 1980 0 0 {name=Cw_pulse m=1 value=2f}
C {devices/lab_pin.sym} 200 1950 0 1 {name=l147 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 200 2010 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/capa.sym} 350 1980 0 0 {name=Cw_pulse_b m=1 value=1f}
C {devices/lab_pin.sym} 350 1950 0 1 {name=l149 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 350 2010 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 1980 0 0 {name=Cw_ramp m=1 value=1f}
C {devices/lab_pin.sym} 500 1950 0 1 {name=l151 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 500 2010 0 1 {name=l152 sig_type=std_logic lab=vss}
C {devices/capa.sym} 650 1980 0 0 {name=Cw_late_b m=1 value=1f}
C {devices/lab_pin.sym} 650 1950 0 1 {name=l153 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 650 2010 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 1980 0 0 {name=Cw_delay m=1 value=1f}
C {devices/lab_pin.sym} 800 1950 0 1 {name=l155 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 800 2010 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/capa.sym} 950 1980 0 0 {name=Cw_clear_b m=1 value=1f}
C {devices/lab_pin.sym} 950 1950 0 1 {name=l157 sig_type=std_logic lab=clear_b}
C {devices/lab_pin.sym} 950 2010 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1100 1980 0 0 {name=Cw_flag m=1 value=1f}
C {devices/lab_pin.sym} 1100 1950 0 1 {name=l159 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 1100 2010 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1250 1980 0 0 {name=Cw_flag_b m=1 value=1f}
C {devices/lab_pin.sym} 1250 1950 0 1 {name=l161 sig_type=std_logic lab=flag_b}
C {devices/lab_pin.sym} 1250 2010 0 1 {name=l162 sig_type=std_logic lab=vss}
