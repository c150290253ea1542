v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -400 0 0 {name=p1 lab=en}
C {devices/opin.sym} 120 -370 0 0 {name=p2 lab=iref}
C {devices/opin.sym} 120 -340 0 0 {name=p3 lab=vmid}
C {devices/opin.sym} 120 -310 0 0 {name=p4 lab=ibias_vco}
C {devices/opin.sym} 120 -280 0 0 {name=p5 lab=ibias_psc}
C {devices/iopin.sym} 60 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 60 -220 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Menbn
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
C {devices/lab_pin.sym} 220 270 0 1 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 180 300 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 330 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=Menbp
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
C {devices/lab_pin.sym} 540 270 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 300 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 540 330 0 1 {name=l7 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 540 300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=Mvbp_off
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 300 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 330 0 1 {name=l11 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 300 0 0 {name=Mvbn_off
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
C {devices/lab_pin.sym} 1180 270 0 1 {name=l13 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l14 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 300 0 0 {name=Mstart_off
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
C {devices/lab_pin.sym} 1500 270 0 1 {name=l17 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l18 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=Mgate_off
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l23 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=Mcore1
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
C {devices/lab_pin.sym} 220 490 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 180 520 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 550 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 520 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=Mcore2
L=4
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 1 {name=l29 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 500 520 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 540 550 0 1 {name=l31 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 540 520 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 520 0 0 {name=Rs
L=52
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 490 0 1 {name=l33 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 840 550 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 520 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 520 0 0 {name=Mcore3
L=2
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
C {devices/lab_pin.sym} 1180 490 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 550 0 1 {name=l38 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1180 520 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1480 520 0 0 {name=Mcore4
L=2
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
C {devices/lab_pin.sym} 1500 490 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 520 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1500 520 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 740 0 0 {name=Mstart_pull
L=8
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 710 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 740 0 0 {name=l45 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 220 770 0 1 {name=l46 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 220 740 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 740 0 0 {name=Mstart_sense
L=0.5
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
C {devices/lab_pin.sym} 540 710 0 1 {name=l48 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 500 740 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 540 770 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 740 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 740 0 0 {name=Mstart_kick
L=0.5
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
C {devices/lab_pin.sym} 860 710 0 1 {name=l52 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 740 0 0 {name=l53 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 860 770 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 740 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=Mvco
L=2
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 960 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 990 0 1 {name=l58 sig_type=std_logic lab=ibias_vco}
C {devices/lab_pin.sym} 220 960 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 960 0 0 {name=Mpsc
L=2
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 960 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 990 0 1 {name=l62 sig_type=std_logic lab=ibias_psc}
C {devices/lab_pin.sym} 540 960 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1180 0 0 {name=Rhalf_top
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1150 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 1210 0 1 {name=l65 sig_type=std_logic lab=vhalf}
C {devices/lab_pin.sym} 180 1180 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1180 0 0 {name=Rhalf_bottom
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 1150 0 1 {name=l67 sig_type=std_logic lab=vhalf}
C {devices/lab_pin.sym} 520 1210 0 1 {name=l68 sig_type=std_logic lab=half_foot}
C {devices/lab_pin.sym} 500 1180 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1180 0 0 {name=Mhalf_off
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 1150 0 1 {name=l70 sig_type=std_logic lab=half_foot}
C {devices/lab_pin.sym} 820 1180 0 0 {name=l71 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 1210 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1180 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=Mref_tail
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
C {devices/lab_pin.sym} 220 1370 0 1 {name=l74 sig_type=std_logic lab=ref_tail}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l75 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1400 0 0 {name=Mref_plus
L=1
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l78 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l79 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l80 sig_type=std_logic lab=ref_tail}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1400 0 0 {name=Mref_minus
L=1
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l82 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l83 sig_type=std_logic lab=vhalf}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l84 sig_type=std_logic lab=ref_tail}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 1400 0 0 {name=Mref_load_a
L=1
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
C {devices/lab_pin.sym} 1180 1370 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 1400 0 0 {name=l87 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} 1180 1430 0 1 {name=l88 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} 1180 1400 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 1400 0 0 {name=Mref_load_b
L=1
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
C {devices/lab_pin.sym} 1500 1370 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l91 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} 1500 1430 0 1 {name=l92 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1500 1400 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1400 0 0 {name=Mref_pass
L=2
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l95 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l96 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 1400 0 0 {name=Mref_out
L=2
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2140 1370 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 1400 0 0 {name=l99 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 2140 1430 0 1 {name=l100 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2140 1400 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1400 0 0 {name=Cref_comp model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1370 0 1 {name=l102 sig_type=std_logic lab=vgate}
C {devices/lab_pin.sym} 2440 1430 0 1 {name=l103 sig_type=std_logic lab=vref}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1620 0 0 {name=Rref0
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1590 0 1 {name=l104 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 200 1650 0 1 {name=l105 sig_type=std_logic lab=rref1}
C {devices/lab_pin.sym} 180 1620 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 1620 0 0 {name=Rref1
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 1590 0 1 {name=l107 sig_type=std_logic lab=rref1}
C {devices/lab_pin.sym} 520 1650 0 1 {name=l108 sig_type=std_logic lab=rref2}
C {devices/lab_pin.sym} 500 1620 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 840 1620 0 0 {name=Rref2
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 1590 0 1 {name=l110 sig_type=std_logic lab=rref2}
C {devices/lab_pin.sym} 840 1650 0 1 {name=l111 sig_type=std_logic lab=rref3}
C {devices/lab_pin.sym} 820 1620 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1160 1620 0 0 {name=Rref3
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 1590 0 1 {name=l113 sig_type=std_logic lab=rref3}
C {devices/lab_pin.sym} 1160 1650 0 1 {name=l114 sig_type=std_logic lab=rref4}
C {devices/lab_pin.sym} 1140 1620 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1480 1620 0 0 {name=Rref4
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1480 1590 0 1 {name=l116 sig_type=std_logic lab=rref4}
C {devices/lab_pin.sym} 1480 1650 0 1 {name=l117 sig_type=std_logic lab=rref5}
C {devices/lab_pin.sym} 1460 1620 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 1620 0 0 {name=Rref5
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 1590 0 1 {name=l119 sig_type=std_logic lab=rref5}
C {devices/lab_pin.sym} 1800 1650 0 1 {name=l120 sig_type=std_logic lab=rref6}
C {devices/lab_pin.sym} 1780 1620 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2120 1620 0 0 {name=Rref6
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2120 1590 0 1 {name=l122 sig_type=std_logic lab=rref6}
C {devices/lab_pin.sym} 2120 1650 0 1 {name=l123 sig_type=std_logic lab=rref7}
C {devices/lab_pin.sym} 2100 1620 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2440 1620 0 0 {name=Rref7
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2440 1590 0 1 {name=l125 sig_type=std_logic lab=rref7}
C {devices/lab_pin.sym} 2440 1650 0 1 {name=l126 sig_type=std_logic lab=rref8}
C {devices/lab_pin.sym} 2420 1620 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1840 0 0 {name=Rref8
L=20.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1810 0 1 {name=l128 sig_type=std_logic lab=rref8}
C {devices/lab_pin.sym} 200 1870 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 1840 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2060 0 0 {name=Mmid_tail
L=4
W=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l131 sig_type=std_logic lab=mid_tail}
C {devices/lab_pin.sym} 180 2060 0 0 {name=l132 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 2090 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2060 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2060 0 0 {name=Mmid_plus
L=0.5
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 2030 0 1 {name=l135 sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 500 2060 0 0 {name=l136 sig_type=std_logic lab=vhalf}
C {devices/lab_pin.sym} 540 2090 0 1 {name=l137 sig_type=std_logic lab=mid_tail}
C {devices/lab_pin.sym} 540 2060 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2060 0 0 {name=Mmid_minus
L=0.5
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 860 2030 0 1 {name=l139 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 820 2060 0 0 {name=l140 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 860 2090 0 1 {name=l141 sig_type=std_logic lab=mid_tail}
C {devices/lab_pin.sym} 860 2060 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 2060 0 0 {name=Mmid_load_a
L=0.5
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
C {devices/lab_pin.sym} 1180 2030 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 2060 0 0 {name=l144 sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 1180 2090 0 1 {name=l145 sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 1180 2060 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 2060 0 0 {name=Mmid_load_b
L=0.5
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
C {devices/lab_pin.sym} 1500 2030 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 2060 0 0 {name=l148 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 1500 2090 0 1 {name=l149 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 1500 2060 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2060 0 0 {name=Mmid_source
L=0.5
W=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 2060 0 0 {name=l152 sig_type=std_logic lab=mid_a}
C {devices/lab_pin.sym} 1820 2090 0 1 {name=l153 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1820 2060 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 2060 0 0 {name=Mmid_cross
L=0.5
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
C {devices/lab_pin.sym} 2140 2030 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 2060 0 0 {name=l156 sig_type=std_logic lab=mid_b}
C {devices/lab_pin.sym} 2140 2090 0 1 {name=l157 sig_type=std_logic lab=mid_c}
C {devices/lab_pin.sym} 2140 2060 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2440 2060 0 0 {name=Mmid_mirror
L=0.5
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
C {devices/lab_pin.sym} 2460 2030 0 1 {name=l159 sig_type=std_logic lab=mid_c}
C {devices/lab_pin.sym} 2420 2060 0 0 {name=l160 sig_type=std_logic lab=mid_c}
C {devices/lab_pin.sym} 2460 2090 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 2060 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2280 0 0 {name=Mmid_sink
L=0.5
W=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 2250 0 1 {name=l163 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 180 2280 0 0 {name=l164 sig_type=std_logic lab=mid_c}
C {devices/lab_pin.sym} 220 2310 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2280 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2280 0 0 {name=Cmid model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 520 2250 0 1 {name=l167 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 520 2310 0 1 {name=l168 sig_type=std_logic lab=vss}
T {enable} 160 210 0 0 0.2 0.2 {}
T {minimum, static} 250 340 0 0 0.2 0.2 {}
T {minimum, static} 570 340 0 0 0.2 0.2 {}
T {minimum, static pull-up} 890 340 0 0 0.2 0.2 {}
T {minimum, static pull-down} 1210 340 0 0 0.2 0.2 {}
T {minimum, holds start-up off} 1530 340 0 0 0.2 0.2 {}
T {minimum, parks the pump reference} 1850 340 0 0 0.2 0.2 {}
T {beta multiplier} 160 430 0 0 0.2 0.2 {}
T {diode, 10 uA with Rs, at W/L 1 for twice the overdrive against flicker noise in the oscillator's tail} 250 560 0 0 0.2 0.2 {}
T {4x Mcore1 for the log ratio} 570 560 0 0 0.2 0.2 {}
T {sets 10 uA in the core} 870 560 0 0 0.2 0.2 {}
T {mirror, long for output resistance} 1210 560 0 0 0.2 0.2 {}
T {diode side of the mirror} 1530 560 0 0 0.2 0.2 {}
T {start-up} 160 650 0 0 0.2 0.2 {}
T {weak, longest binned length} 250 780 0 0 0.2 0.2 {}
T {overpowers the pull-up once running} 570 780 0 0 0.2 0.2 {}
T {pulls vbp down until vbn rises} 890 780 0 0 0.2 0.2 {}
T {tail outputs} 160 870 0 0 0.2 0.2 {}
T {2x core for 20 uA} 250 1000 0 0 0.2 0.2 {}
T {2x core for 20 uA} 570 1000 0 0 0.2 0.2 {}
T {half supply} 160 1090 0 0 0.2 0.2 {}
T {matched pair, 10 uA} 230 1220 0 0 0.2 0.2 {}
T {matched pair, 10 uA} 550 1220 0 0 0.2 0.2 {}
T {wide, negligible drop} 890 1220 0 0 0.2 0.2 {}
T {pump reference} 160 1310 0 0 0.2 0.2 {}
T {Mcore1's W/L, 10 uA} 250 1440 0 0 0.2 0.2 {}
T {long for low offset} 570 1440 0 0 0.2 0.2 {}
T {long for low offset} 890 1440 0 0 0.2 0.2 {}
T {mirror load} 1210 1440 0 0 0.2 0.2 {}
T {mirror load} 1530 1440 0 0 0.2 0.2 {}
T {20 uA into Rref} 1850 1440 0 0 0.2 0.2 {}
T {matches Mref_pass} 2170 1440 0 0 0.2 0.2 {}
T {splits the loop poles} 2470 1440 0 0 0.2 0.2 {}
T {R1's unit, 9 of 5 kohm} 230 1660 0 0 0.2 0.2 {}
T {R1's unit, 9 of 5 kohm} 550 1660 0 0 0.2 0.2 {}
T {R1's unit, 9 of 5 kohm} 870 1660 0 0 0.2 0.2 {}
T {R1's unit, 9 of 5 kohm} 1190 1660 0 0 0.2 0.2 {}
T {R1's unit, 9 of 5 kohm} 1510 1660 0 0 0.2 0.2 {}
T {R1's unit, 9 of 5 kohm} 1830 1660 0 0 0.2 0.2 {}
T {R1's unit, 9 of 5 kohm} 2150 1660 0 0 0.2 0.2 {}
T {R1's unit, 9 of 5 kohm} 2470 1660 0 0 0.2 0.2 {}
T {R1's unit, 9 of 5 kohm} 230 1880 0 0 0.2 0.2 {}
T {mid-rail buffer} 160 1970 0 0 0.2 0.2 {}
T {twice Mcore1's W/L, 20 uA} 250 2100 0 0 0.2 0.2 {}
T {gm for under 1 kohm} 570 2100 0 0 0.2 0.2 {}
T {gm for under 1 kohm} 890 2100 0 0 0.2 0.2 {}
T {diode, 1/16 of the output} 1210 2100 0 0 0.2 0.2 {}
T {diode, 1/16 of the output} 1530 2100 0 0 0.2 0.2 {}
T {16x, 320 uA of slew} 1850 2100 0 0 0.2 0.2 {}
T {copies the minus side} 2170 2100 0 0 0.2 0.2 {}
T {diode, 1/16 of the sink} 2490 2100 0 0 0.2 0.2 {}
T {16x, 320 uA of slew} 250 2320 0 0 0.2 0.2 {}
T {dominant pole, 9 pF} 550 2320 0 0 0.2 0.2 {}
