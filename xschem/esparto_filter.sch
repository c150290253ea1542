v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} 120 -370 0 0 {name=p2 lab=vctrl}
C {devices/ipin.sym} 60 -340 0 0 {name=p3 lab=hold}
C {devices/iopin.sym} 60 -310 0 0 {name=p4 lab=vmid}
C {devices/iopin.sym} 60 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 60 -250 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 300 0 0 {name=R1_0
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 270 0 1 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 200 330 0 1 {name=l2 sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 300 0 0 {name=R1_1
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 270 0 1 {name=l4 sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} 520 330 0 1 {name=l5 sig_type=std_logic lab=r1_2}
C {devices/lab_pin.sym} 500 300 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 300 0 0 {name=R1_2
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 270 0 1 {name=l7 sig_type=std_logic lab=r1_2}
C {devices/lab_pin.sym} 840 330 0 1 {name=l8 sig_type=std_logic lab=r1_3}
C {devices/lab_pin.sym} 820 300 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1160 300 0 0 {name=R1_3
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 270 0 1 {name=l10 sig_type=std_logic lab=r1_3}
C {devices/lab_pin.sym} 1160 330 0 1 {name=l11 sig_type=std_logic lab=r1_4}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1480 300 0 0 {name=R1_4
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 270 0 1 {name=l13 sig_type=std_logic lab=r1_4}
C {devices/lab_pin.sym} 1480 330 0 1 {name=l14 sig_type=std_logic lab=r1_5}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=68 spiceprefix=X}
C {devices/lab_pin.sym} 2440 270 0 1 {name=l16 sig_type=std_logic lab=c1_top}
C {devices/lab_pin.sym} 2440 330 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 300 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 270 0 1 {name=l18 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2760 330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 520 0 0 {name=R3
L=76.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 490 0 1 {name=l20 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 200 550 0 1 {name=l21 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 180 520 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 520 0 0 {name=C3 model=cap_mim_m3_1 W=13.2 L=13.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 490 0 1 {name=l23 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 520 550 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=Mholdbn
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
C {devices/lab_pin.sym} 220 710 0 1 {name=l25 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 180 740 0 0 {name=l26 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 220 770 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 740 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 740 0 0 {name=Mholdbp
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
C {devices/lab_pin.sym} 540 710 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 740 0 0 {name=l30 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 540 770 0 1 {name=l31 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 540 740 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 740 0 0 {name=Mshortn
L=0.15
W=20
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
C {devices/lab_pin.sym} 860 710 0 1 {name=l33 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 820 740 0 0 {name=l34 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 860 770 0 1 {name=l35 sig_type=std_logic lab=c1_top}
C {devices/lab_pin.sym} 860 740 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 740 0 0 {name=Mshortp
L=0.35
W=40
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
C {devices/lab_pin.sym} 1180 710 0 1 {name=l37 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1140 740 0 0 {name=l38 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1180 770 0 1 {name=l39 sig_type=std_logic lab=c1_top}
C {devices/lab_pin.sym} 1180 740 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 740 0 0 {name=Mtien
L=0.15
W=20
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
C {devices/lab_pin.sym} 1500 710 0 1 {name=l41 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1460 740 0 0 {name=l42 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l43 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1500 740 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 740 0 0 {name=Mtiep
L=0.35
W=40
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
C {devices/lab_pin.sym} 1820 710 0 1 {name=l45 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1780 740 0 0 {name=l46 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l47 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1820 740 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 300 0 0 {name=R1_5
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l49 sig_type=std_logic lab=r1_5}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l50 sig_type=std_logic lab=r1_6}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2120 300 0 0 {name=R1_6
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l52 sig_type=std_logic lab=r1_6}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l53 sig_type=std_logic lab=c1_top}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l54 sig_type=std_logic lab=vss}
T {zero} 160 210 0 0 0.2 0.2 {}
T {unit shared with Rref, 5 of 5 kohm} 230 340 0 0 0.2 0.2 {}
T {unit shared with Rref, 5 of 5 kohm} 550 340 0 0 0.2 0.2 {}
T {unit shared with Rref, 5 of 5 kohm} 870 340 0 0 0.2 0.2 {}
T {unit shared with Rref, 5 of 5 kohm} 1190 340 0 0 0.2 0.2 {}
T {unit shared with Rref, 5 of 5 kohm} 1510 340 0 0 0.2 0.2 {}
T {unit shared with Rref, 5 of 5 kohm} 1830 340 0 0 0.2 0.2 {}
T {unit shared with Rref, 5 of 5 kohm} 2150 340 0 0 0.2 0.2 {}
T {68 of 1.82 pF, 124 pF, keeps R1 C1 for the settling tail} 2470 340 0 0 0.2 0.2 {}
T {1 of 1.26 pF, 1.3 pF} 2790 340 0 0 0.2 0.2 {}
T {third pole} 160 430 0 0 0.2 0.2 {}
T {18 kohm, same width as R1} 230 560 0 0 0.2 0.2 {}
T {0.35 pF, varactors add the rest} 550 560 0 0 0.2 0.2 {}
T {hold switches} 160 650 0 0 0.2 0.2 {}
T {minimum, static} 250 780 0 0 0.2 0.2 {}
T {minimum, static} 570 780 0 0 0.2 0.2 {}
T {low vt, conducts at mid-rail when cold} 890 780 0 0 0.2 0.2 {}
T {low vt, conducts at mid-rail when cold} 1210 780 0 0 0.2 0.2 {}
T {low vt, conducts at mid-rail when cold} 1530 780 0 0 0.2 0.2 {}
T {low vt, conducts at mid-rail when cold} 1850 780 0 0 0.2 0.2 {}
