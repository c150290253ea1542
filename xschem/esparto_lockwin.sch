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
T {Cramp is a gate capacitor, not a MIM capacitor. The kit's resistor and MIM corners both rise at ss and fall at ff, while the gate oxide thickens at ss, so the delay spreads less.} 2600 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 560 0 0 {name=Rramp
L=43
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 530 0 1 {name=l25 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 200 590 0 1 {name=l26 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 180 560 0 0 {name=l27 sig_type=std_logic lab=vss}
T {43 k, threshold about 4 ns at tt} 250 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 560 0 0 {name=Cramp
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
C {devices/lab_pin.sym} 540 530 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 560 0 0 {name=l29 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 540 590 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 560 0 1 {name=l31 sig_type=std_logic lab=vss}
T {about 130 fF of gate oxide, inverted while ramp falls} 570 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 560 0 0 {name=Mramp_preset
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
C {devices/lab_pin.sym} 860 530 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 560 0 0 {name=l33 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 860 590 0 1 {name=l34 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 860 560 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {refills Cramp within 0.3 ns of the pulse's end} 890 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 560 0 0 {name=Mlate_n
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1180 530 0 1 {name=l36 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1140 560 0 0 {name=l37 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1180 590 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 560 0 1 {name=l39 sig_type=std_logic lab=vss}
T {minimum} 1210 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 560 0 0 {name=Mlate_p
L=0.35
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
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 560 0 0 {name=l41 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1500 590 0 1 {name=l42 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1500 560 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {shortest low-Vt pfet, threshold a little above vdd/2} 1530 600 0 0 0.2 0.2 {}
T {Mlate_n and Mlate_p are low-Vt devices. The ramp crosses the threshold slowly, and with standard devices at ss and -40 C the inverter switched 1 ns after the ramp passed vdd/2, against 0.3 ns at tt.} 2600 520 0 0 0.2 0.2 {}
T {clear after each falling edge of ref_clk} 160 730 0 0 0.3 0.3 {}
T {The flag is captured on each falling edge of ref_clk and cleared just after it, so window changes half a cycle away from the rising edge on which the logic samples it. An up pulse starts at a rising edge and a dn pulse ends at one, so either sets the flag before the next falling edge. A pulse still open at the clear keeps the flag for one more cycle, because set wins over clear.} 2600 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 0 {name=Mref_n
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
C {devices/lab_pin.sym} 220 790 0 1 {name=l44 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 180 820 0 0 {name=l45 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 220 850 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 820 0 1 {name=l47 sig_type=std_logic lab=vss}
T {one gate on the clock root} 250 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 820 0 0 {name=Mref_p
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
C {devices/lab_pin.sym} 540 790 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 820 0 0 {name=l49 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} 540 850 0 1 {name=l50 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 540 820 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {sharp clock for the capture flop} 570 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 820 0 0 {name=Mstretch1_n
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
C {devices/lab_pin.sym} 860 790 0 1 {name=l52 sig_type=std_logic lab=stretch1}
C {devices/lab_pin.sym} 820 820 0 0 {name=l53 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 860 850 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 820 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 820 0 0 {name=Mstretch1_p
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
C {devices/lab_pin.sym} 1180 790 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 820 0 0 {name=l57 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 1180 850 0 1 {name=l58 sig_type=std_logic lab=stretch1}
C {devices/lab_pin.sym} 1180 820 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {long channel, three stages set the clear width} 1210 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 820 0 0 {name=Mstretch2_n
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
C {devices/lab_pin.sym} 1500 790 0 1 {name=l60 sig_type=std_logic lab=stretch2}
C {devices/lab_pin.sym} 1460 820 0 0 {name=l61 sig_type=std_logic lab=stretch1}
C {devices/lab_pin.sym} 1500 850 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 820 0 1 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 820 0 0 {name=Mstretch2_p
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
C {devices/lab_pin.sym} 1820 790 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 820 0 0 {name=l65 sig_type=std_logic lab=stretch1}
C {devices/lab_pin.sym} 1820 850 0 1 {name=l66 sig_type=std_logic lab=stretch2}
C {devices/lab_pin.sym} 1820 820 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {as Mstretch1} 1850 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 820 0 0 {name=Mstretch3_n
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
C {devices/lab_pin.sym} 2140 790 0 1 {name=l68 sig_type=std_logic lab=stretch3}
C {devices/lab_pin.sym} 2100 820 0 0 {name=l69 sig_type=std_logic lab=stretch2}
C {devices/lab_pin.sym} 2140 850 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 820 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2440 820 0 0 {name=Mstretch3_p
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
C {devices/lab_pin.sym} 2460 790 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 820 0 0 {name=l73 sig_type=std_logic lab=stretch2}
C {devices/lab_pin.sym} 2460 850 0 1 {name=l74 sig_type=std_logic lab=stretch3}
C {devices/lab_pin.sym} 2460 820 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {as Mstretch1} 2490 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2760 820 0 0 {name=Mstretch4_n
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
C {devices/lab_pin.sym} 2780 790 0 1 {name=l76 sig_type=std_logic lab=stretch4}
C {devices/lab_pin.sym} 2740 820 0 0 {name=l77 sig_type=std_logic lab=stretch3}
C {devices/lab_pin.sym} 2780 850 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 820 0 1 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3080 820 0 0 {name=Mstretch4_p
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
C {devices/lab_pin.sym} 3100 790 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3060 820 0 0 {name=l81 sig_type=std_logic lab=stretch3}
C {devices/lab_pin.sym} 3100 850 0 1 {name=l82 sig_type=std_logic lab=stretch4}
C {devices/lab_pin.sym} 3100 820 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {as Mstretch1} 3130 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=Mclear_early_n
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
C {devices/lab_pin.sym} 220 1010 0 1 {name=l84 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l85 sig_type=std_logic lab=stretch1}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l87 sig_type=std_logic lab=vss}
T {minimum} 250 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=Mclear_late_n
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
C {devices/lab_pin.sym} 540 1010 0 1 {name=l88 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l89 sig_type=std_logic lab=stretch4}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l91 sig_type=std_logic lab=vss}
T {as Mclear_early_n} 570 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1040 0 0 {name=Mclear_early_p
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
C {devices/lab_pin.sym} 860 1010 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l93 sig_type=std_logic lab=stretch1}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l94 sig_type=std_logic lab=clear_stack}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {stacked, three times the nfet} 890 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1040 0 0 {name=Mclear_late_p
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
C {devices/lab_pin.sym} 1180 1010 0 1 {name=l96 sig_type=std_logic lab=clear_stack}
C {devices/lab_pin.sym} 1140 1040 0 0 {name=l97 sig_type=std_logic lab=stretch4}
C {devices/lab_pin.sym} 1180 1070 0 1 {name=l98 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1180 1040 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {as Mclear_early_p} 1210 1080 0 0 0.2 0.2 {}
T {flag latch, set wins over clear} 160 1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=Mset_n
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
C {devices/lab_pin.sym} 220 1270 0 1 {name=l100 sig_type=std_logic lab=flag_b}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l101 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l103 sig_type=std_logic lab=vss}
T {minimum} 250 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1300 0 0 {name=Mset_hold_n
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
C {devices/lab_pin.sym} 540 1270 0 1 {name=l104 sig_type=std_logic lab=flag_b}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l105 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l107 sig_type=std_logic lab=vss}
T {as Mset_n} 570 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1300 0 0 {name=Mset_p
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
C {devices/lab_pin.sym} 860 1270 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l109 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l110 sig_type=std_logic lab=set_stack}
C {devices/lab_pin.sym} 860 1300 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {stacked, three times the nfet} 890 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1300 0 0 {name=Mset_hold_p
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
C {devices/lab_pin.sym} 1180 1270 0 1 {name=l112 sig_type=std_logic lab=set_stack}
C {devices/lab_pin.sym} 1140 1300 0 0 {name=l113 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 1180 1330 0 1 {name=l114 sig_type=std_logic lab=flag_b}
C {devices/lab_pin.sym} 1180 1300 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {as Mset_p} 1210 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1520 0 0 {name=Mreset_n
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
C {devices/lab_pin.sym} 220 1490 0 1 {name=l116 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 180 1520 0 0 {name=l117 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 220 1550 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1520 0 1 {name=l119 sig_type=std_logic lab=vss}
T {as Mset_n} 250 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1520 0 0 {name=Mreset_hold_n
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
C {devices/lab_pin.sym} 540 1490 0 1 {name=l120 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 500 1520 0 0 {name=l121 sig_type=std_logic lab=flag_b}
C {devices/lab_pin.sym} 540 1550 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1520 0 1 {name=l123 sig_type=std_logic lab=vss}
T {as Mset_n} 570 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1520 0 0 {name=Mreset_p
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
C {devices/lab_pin.sym} 860 1490 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1520 0 0 {name=l125 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 860 1550 0 1 {name=l126 sig_type=std_logic lab=reset_stack}
C {devices/lab_pin.sym} 860 1520 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {as Mset_p} 890 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1520 0 0 {name=Mreset_hold_p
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
C {devices/lab_pin.sym} 1180 1490 0 1 {name=l128 sig_type=std_logic lab=reset_stack}
C {devices/lab_pin.sym} 1140 1520 0 0 {name=l129 sig_type=std_logic lab=flag_b}
C {devices/lab_pin.sym} 1180 1550 0 1 {name=l130 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 1180 1520 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {as Mset_p} 1210 1560 0 0 0.2 0.2 {}
T {capture on the falling edge of ref_clk} 160 1690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1780 0 0 {name=Mcapture1_data_p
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
C {devices/lab_pin.sym} 220 1750 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1780 0 0 {name=l133 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 220 1810 0 1 {name=l134 sig_type=std_logic lab=capture1_stack}
C {devices/lab_pin.sym} 220 1780 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {stacked, 1.5 times the nfet} 250 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1780 0 0 {name=Mcapture1_clock_p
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
C {devices/lab_pin.sym} 540 1750 0 1 {name=l136 sig_type=std_logic lab=capture1_stack}
C {devices/lab_pin.sym} 500 1780 0 0 {name=l137 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 540 1810 0 1 {name=l138 sig_type=std_logic lab=capture1}
C {devices/lab_pin.sym} 540 1780 0 1 {name=l139 sig_type=std_logic lab=vdd}
T {as Mcapture1_data_p} 570 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1780 0 0 {name=Mcapture1_data_n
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
C {devices/lab_pin.sym} 860 1750 0 1 {name=l140 sig_type=std_logic lab=capture1}
C {devices/lab_pin.sym} 820 1780 0 0 {name=l141 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 860 1810 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1780 0 1 {name=l143 sig_type=std_logic lab=vss}
T {twice minimum} 890 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1780 0 0 {name=Mcapture2_clock_p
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
C {devices/lab_pin.sym} 1180 1750 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 1780 0 0 {name=l145 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 1180 1810 0 1 {name=l146 sig_type=std_logic lab=capture2}
C {devices/lab_pin.sym} 1180 1780 0 1 {name=l147 sig_type=std_logic lab=vdd}
T {as Mcapture1_data_p} 1210 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1780 0 0 {name=Mcapture2_data_n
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
C {devices/lab_pin.sym} 1500 1750 0 1 {name=l148 sig_type=std_logic lab=capture2}
C {devices/lab_pin.sym} 1460 1780 0 0 {name=l149 sig_type=std_logic lab=capture1}
C {devices/lab_pin.sym} 1500 1810 0 1 {name=l150 sig_type=std_logic lab=capture2_stack}
C {devices/lab_pin.sym} 1500 1780 0 1 {name=l151 sig_type=std_logic lab=vss}
T {stacked, twice minimum} 1530 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1780 0 0 {name=Mcapture2_clock_n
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
C {devices/lab_pin.sym} 1820 1750 0 1 {name=l152 sig_type=std_logic lab=capture2_stack}
C {devices/lab_pin.sym} 1780 1780 0 0 {name=l153 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 1820 1810 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1780 0 1 {name=l155 sig_type=std_logic lab=vss}
T {as Mcapture2_data_n} 1850 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=Mcapture3_data_p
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
C {devices/lab_pin.sym} 220 1970 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l157 sig_type=std_logic lab=capture2}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l158 sig_type=std_logic lab=window_b}
C {devices/lab_pin.sym} 220 2000 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {as Mcapture1_data_p} 250 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2000 0 0 {name=Mcapture3_clock_n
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
C {devices/lab_pin.sym} 540 1970 0 1 {name=l160 sig_type=std_logic lab=window_b}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l161 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 540 2030 0 1 {name=l162 sig_type=std_logic lab=capture3_stack}
C {devices/lab_pin.sym} 540 2000 0 1 {name=l163 sig_type=std_logic lab=vss}
T {as Mcapture2_data_n} 570 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2000 0 0 {name=Mcapture3_data_n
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
C {devices/lab_pin.sym} 860 1970 0 1 {name=l164 sig_type=std_logic lab=capture3_stack}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l165 sig_type=std_logic lab=capture2}
C {devices/lab_pin.sym} 860 2030 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2000 0 1 {name=l167 sig_type=std_logic lab=vss}
T {as Mcapture2_data_n} 890 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2000 0 0 {name=Mwindow_n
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
C {devices/lab_pin.sym} 1180 1970 0 1 {name=l168 sig_type=std_logic lab=window}
C {devices/lab_pin.sym} 1140 2000 0 0 {name=l169 sig_type=std_logic lab=window_b}
C {devices/lab_pin.sym} 1180 2030 0 1 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 2000 0 1 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2000 0 0 {name=Mwindow_p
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
C {devices/lab_pin.sym} 1500 1970 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 2000 0 0 {name=l173 sig_type=std_logic lab=window_b}
C {devices/lab_pin.sym} 1500 2030 0 1 {name=l174 sig_type=std_logic lab=window}
C {devices/lab_pin.sym} 1500 2000 0 1 {name=l175 sig_type=std_logic lab=vdd}
T {static output, drives one logic input and its route} 1530 2040 0 0 0.2 0.2 {}
T {wire loads} 160 2170 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 2260 0 0 {name=Cw_pulse m=1 value=1f}
C {devices/lab_pin.sym} 200 2230 0 1 {name=l176 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 200 2290 0 1 {name=l177 sig_type=std_logic lab=vss}
C {devices/capa.sym} 350 2260 0 0 {name=Cw_pulse_b m=1 value=2f}
C {devices/lab_pin.sym} 350 2230 0 1 {name=l178 sig_type=std_logic lab=pulse_b}
C {devices/lab_pin.sym} 350 2290 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 2260 0 0 {name=Cw_ramp m=1 value=1f}
C {devices/lab_pin.sym} 500 2230 0 1 {name=l180 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 500 2290 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/capa.sym} 650 2260 0 0 {name=Cw_late m=1 value=1f}
C {devices/lab_pin.sym} 650 2230 0 1 {name=l182 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 650 2290 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 2260 0 0 {name=Cw_ref_b m=1 value=2f}
C {devices/lab_pin.sym} 800 2230 0 1 {name=l184 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 800 2290 0 1 {name=l185 sig_type=std_logic lab=vss}
C {devices/capa.sym} 950 2260 0 0 {name=Cw_clear m=1 value=1f}
C {devices/lab_pin.sym} 950 2230 0 1 {name=l186 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 950 2290 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1100 2260 0 0 {name=Cw_flag m=1 value=1f}
C {devices/lab_pin.sym} 1100 2230 0 1 {name=l188 sig_type=std_logic lab=flag}
C {devices/lab_pin.sym} 1100 2290 0 1 {name=l189 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1250 2260 0 0 {name=Cw_flag_b m=1 value=1f}
C {devices/lab_pin.sym} 1250 2230 0 1 {name=l190 sig_type=std_logic lab=flag_b}
C {devices/lab_pin.sym} 1250 2290 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 2260 0 0 {name=Cw_capture1 m=1 value=1f}
C {devices/lab_pin.sym} 1400 2230 0 1 {name=l192 sig_type=std_logic lab=capture1}
C {devices/lab_pin.sym} 1400 2290 0 1 {name=l193 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1550 2260 0 0 {name=Cw_capture2 m=1 value=1f}
C {devices/lab_pin.sym} 1550 2230 0 1 {name=l194 sig_type=std_logic lab=capture2}
C {devices/lab_pin.sym} 1550 2290 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 2260 0 0 {name=Cw_window_b m=1 value=1f}
C {devices/lab_pin.sym} 1700 2230 0 1 {name=l196 sig_type=std_logic lab=window_b}
C {devices/lab_pin.sym} 1700 2290 0 1 {name=l197 sig_type=std_logic lab=vss}
