v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -400 0 0 {name=p1 lab=up}
C {devices/ipin.sym} 60 -370 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} 60 -340 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} 60 -310 0 0 {name=p4 lab=dnb}
C {devices/iopin.sym} 60 -280 0 0 {name=p5 lab=out}
C {devices/ipin.sym} 60 -250 0 0 {name=p6 lab=hold}
C {devices/ipin.sym} 60 -220 0 0 {name=p7 lab=vmid}
C {devices/iopin.sym} 60 -190 0 0 {name=p8 lab=iref}
C {devices/ipin.sym} 60 -160 0 0 {name=p9 lab=icp3}
C {devices/ipin.sym} 60 -130 0 0 {name=p10 lab=icp2}
C {devices/ipin.sym} 60 -100 0 0 {name=p11 lab=icp1}
C {devices/ipin.sym} 60 -70 0 0 {name=p12 lab=icp0}
C {devices/iopin.sym} 60 -40 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} 60 -10 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Mholdbn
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
C {devices/lab_pin.sym} 220 270 0 1 {name=l1 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 180 300 0 0 {name=l2 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 220 330 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=Mholdbp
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
C {devices/lab_pin.sym} 500 300 0 0 {name=l6 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 540 330 0 1 {name=l7 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 540 300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=Micp0bn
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
C {devices/lab_pin.sym} 860 270 0 1 {name=l9 sig_type=std_logic lab=icp0b}
C {devices/lab_pin.sym} 820 300 0 0 {name=l10 sig_type=std_logic lab=icp0}
C {devices/lab_pin.sym} 860 330 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 300 0 0 {name=Micp0bp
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
C {devices/lab_pin.sym} 1180 270 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l14 sig_type=std_logic lab=icp0}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l15 sig_type=std_logic lab=icp0b}
C {devices/lab_pin.sym} 1180 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 300 0 0 {name=Micp1bn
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
C {devices/lab_pin.sym} 1500 270 0 1 {name=l17 sig_type=std_logic lab=icp1b}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l18 sig_type=std_logic lab=icp1}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=Micp1bp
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
C {devices/lab_pin.sym} 1820 270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l22 sig_type=std_logic lab=icp1}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l23 sig_type=std_logic lab=icp1b}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 300 0 0 {name=Micp2bn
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
C {devices/lab_pin.sym} 2140 270 0 1 {name=l25 sig_type=std_logic lab=icp2b}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l26 sig_type=std_logic lab=icp2}
C {devices/lab_pin.sym} 2140 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2440 300 0 0 {name=Micp2bp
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
C {devices/lab_pin.sym} 2460 270 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l30 sig_type=std_logic lab=icp2}
C {devices/lab_pin.sym} 2460 330 0 1 {name=l31 sig_type=std_logic lab=icp2b}
C {devices/lab_pin.sym} 2460 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=Micp3bn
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
C {devices/lab_pin.sym} 220 490 0 1 {name=l33 sig_type=std_logic lab=icp3b}
C {devices/lab_pin.sym} 180 520 0 0 {name=l34 sig_type=std_logic lab=icp3}
C {devices/lab_pin.sym} 220 550 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 520 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=Micp3bp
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
C {devices/lab_pin.sym} 540 490 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 520 0 0 {name=l38 sig_type=std_logic lab=icp3}
C {devices/lab_pin.sym} 540 550 0 1 {name=l39 sig_type=std_logic lab=icp3b}
C {devices/lab_pin.sym} 540 520 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=Mref
L=4
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 710 0 1 {name=l41 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 180 740 0 0 {name=l42 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 770 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 740 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 740 0 0 {name=Mref_p
L=4
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 710 0 1 {name=l45 sig_type=std_logic lab=vpr}
C {devices/lab_pin.sym} 500 740 0 0 {name=l46 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 540 770 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 740 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 740 0 0 {name=Mref_pd
L=2
W=6
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 860 710 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 740 0 0 {name=l50 sig_type=std_logic lab=vpr}
C {devices/lab_pin.sym} 860 770 0 1 {name=l51 sig_type=std_logic lab=vpr}
C {devices/lab_pin.sym} 860 740 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 740 0 0 {name=Mgate_nn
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
C {devices/lab_pin.sym} 1180 710 0 1 {name=l53 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1140 740 0 0 {name=l54 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1180 770 0 1 {name=l55 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1180 740 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 740 0 0 {name=Mgate_np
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
C {devices/lab_pin.sym} 1500 710 0 1 {name=l57 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1460 740 0 0 {name=l58 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l59 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1500 740 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 740 0 0 {name=Mgate_n_off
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
C {devices/lab_pin.sym} 1820 710 0 1 {name=l61 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1780 740 0 0 {name=l62 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 740 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 740 0 0 {name=Mgate_pn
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
C {devices/lab_pin.sym} 2140 710 0 1 {name=l65 sig_type=std_logic lab=vpr}
C {devices/lab_pin.sym} 2100 740 0 0 {name=l66 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 2140 770 0 1 {name=l67 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2140 740 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2440 740 0 0 {name=Mgate_pp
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
C {devices/lab_pin.sym} 2460 710 0 1 {name=l69 sig_type=std_logic lab=vpr}
C {devices/lab_pin.sym} 2420 740 0 0 {name=l70 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2460 770 0 1 {name=l71 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2460 740 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=Mgate_p_off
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
C {devices/lab_pin.sym} 220 930 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 960 0 0 {name=l74 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 220 990 0 1 {name=l75 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 220 960 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 960 0 0 {name=Cvn model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 930 0 1 {name=l77 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 520 990 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 960 0 0 {name=Cvp model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 930 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 990 0 1 {name=l80 sig_type=std_logic lab=vp}
C {sky130_fd_pr/nfet_01v8.sym} 200 1180 0 0 {name=Mdn0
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
C {devices/lab_pin.sym} 220 1150 0 1 {name=l81 sig_type=std_logic lab=dn0}
C {devices/lab_pin.sym} 180 1180 0 0 {name=l82 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 220 1210 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1180 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1180 0 0 {name=Mdn0_en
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
C {devices/lab_pin.sym} 540 1150 0 1 {name=l85 sig_type=std_logic lab=ndn}
C {devices/lab_pin.sym} 500 1180 0 0 {name=l86 sig_type=std_logic lab=icp0}
C {devices/lab_pin.sym} 540 1210 0 1 {name=l87 sig_type=std_logic lab=dn0}
C {devices/lab_pin.sym} 540 1180 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1180 0 0 {name=Mdn1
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
C {devices/lab_pin.sym} 860 1150 0 1 {name=l89 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 820 1180 0 0 {name=l90 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 860 1210 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1180 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1180 0 0 {name=Mdn1_en
L=0.15
W=1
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
C {devices/lab_pin.sym} 1180 1150 0 1 {name=l93 sig_type=std_logic lab=ndn}
C {devices/lab_pin.sym} 1140 1180 0 0 {name=l94 sig_type=std_logic lab=icp1}
C {devices/lab_pin.sym} 1180 1210 0 1 {name=l95 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 1180 1180 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1180 0 0 {name=Mdn2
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
C {devices/lab_pin.sym} 1500 1150 0 1 {name=l97 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 1460 1180 0 0 {name=l98 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1500 1210 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 1180 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1180 0 0 {name=Mdn2_en
L=0.15
W=1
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
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l101 sig_type=std_logic lab=ndn}
C {devices/lab_pin.sym} 1780 1180 0 0 {name=l102 sig_type=std_logic lab=icp2}
C {devices/lab_pin.sym} 1820 1210 0 1 {name=l103 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 1820 1180 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1180 0 0 {name=Mdn3
L=4
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2140 1150 0 1 {name=l105 sig_type=std_logic lab=dn3}
C {devices/lab_pin.sym} 2100 1180 0 0 {name=l106 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2140 1210 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 1180 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1180 0 0 {name=Mdn3_en
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2460 1150 0 1 {name=l109 sig_type=std_logic lab=ndn}
C {devices/lab_pin.sym} 2420 1180 0 0 {name=l110 sig_type=std_logic lab=icp3}
C {devices/lab_pin.sym} 2460 1210 0 1 {name=l111 sig_type=std_logic lab=dn3}
C {devices/lab_pin.sym} 2460 1180 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=Mup0
L=2
W=6.08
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
C {devices/lab_pin.sym} 220 1370 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l114 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l115 sig_type=std_logic lab=up0}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=Mup0_en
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
C {devices/lab_pin.sym} 540 1370 0 1 {name=l117 sig_type=std_logic lab=up0}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l118 sig_type=std_logic lab=icp0b}
C {devices/lab_pin.sym} 540 1430 0 1 {name=l119 sig_type=std_logic lab=pup}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 1400 0 0 {name=Mup1
L=2
W=6.08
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
C {devices/lab_pin.sym} 860 1370 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l122 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l123 sig_type=std_logic lab=up1}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1400 0 0 {name=Mup1_en
L=0.15
W=2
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
C {devices/lab_pin.sym} 1180 1370 0 1 {name=l125 sig_type=std_logic lab=up1}
C {devices/lab_pin.sym} 1140 1400 0 0 {name=l126 sig_type=std_logic lab=icp1b}
C {devices/lab_pin.sym} 1180 1430 0 1 {name=l127 sig_type=std_logic lab=pup}
C {devices/lab_pin.sym} 1180 1400 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1400 0 0 {name=Mup2
L=2
W=6.08
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1500 1370 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l130 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1500 1430 0 1 {name=l131 sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 1500 1400 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=Mup2_en
L=0.15
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l133 sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l134 sig_type=std_logic lab=icp2b}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l135 sig_type=std_logic lab=pup}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1400 0 0 {name=Mup3
L=2
W=6.08
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2140 1370 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 1400 0 0 {name=l138 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2140 1430 0 1 {name=l139 sig_type=std_logic lab=up3}
C {devices/lab_pin.sym} 2140 1400 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1400 0 0 {name=Mup3_en
L=0.15
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2460 1370 0 1 {name=l141 sig_type=std_logic lab=up3}
C {devices/lab_pin.sym} 2420 1400 0 0 {name=l142 sig_type=std_logic lab=icp3b}
C {devices/lab_pin.sym} 2460 1430 0 1 {name=l143 sig_type=std_logic lab=pup}
C {devices/lab_pin.sym} 2460 1400 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1620 0 0 {name=Moff0
L=4.2
W=0.47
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
C {devices/lab_pin.sym} 220 1590 0 1 {name=l145 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 180 1620 0 0 {name=l146 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 220 1650 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1620 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1620 0 0 {name=Moff0_en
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
C {devices/lab_pin.sym} 540 1590 0 1 {name=l149 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 1620 0 0 {name=l150 sig_type=std_logic lab=icp0}
C {devices/lab_pin.sym} 540 1650 0 1 {name=l151 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 540 1620 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1620 0 0 {name=Moff1
L=4.2
W=0.47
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
C {devices/lab_pin.sym} 860 1590 0 1 {name=l153 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 820 1620 0 0 {name=l154 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 860 1650 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1620 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1620 0 0 {name=Moff1_en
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
C {devices/lab_pin.sym} 1180 1590 0 1 {name=l157 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1140 1620 0 0 {name=l158 sig_type=std_logic lab=icp1}
C {devices/lab_pin.sym} 1180 1650 0 1 {name=l159 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 1180 1620 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1620 0 0 {name=Moff2
L=4.2
W=0.47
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
C {devices/lab_pin.sym} 1500 1590 0 1 {name=l161 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 1460 1620 0 0 {name=l162 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1500 1650 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 1620 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1620 0 0 {name=Moff2_en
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
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l165 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1780 1620 0 0 {name=l166 sig_type=std_logic lab=icp2}
C {devices/lab_pin.sym} 1820 1650 0 1 {name=l167 sig_type=std_logic lab=off2}
C {devices/lab_pin.sym} 1820 1620 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1620 0 0 {name=Moff3
L=4.2
W=0.47
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2140 1590 0 1 {name=l169 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 2100 1620 0 0 {name=l170 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 2140 1650 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 1620 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1620 0 0 {name=Moff3_en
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
C {devices/lab_pin.sym} 2460 1590 0 1 {name=l173 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2420 1620 0 0 {name=l174 sig_type=std_logic lab=icp3}
C {devices/lab_pin.sym} 2460 1650 0 1 {name=l175 sig_type=std_logic lab=off3}
C {devices/lab_pin.sym} 2460 1620 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1840 0 0 {name=Msteer_dn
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
C {devices/lab_pin.sym} 220 1810 0 1 {name=l177 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 1840 0 0 {name=l178 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 220 1870 0 1 {name=l179 sig_type=std_logic lab=ndn}
C {devices/lab_pin.sym} 220 1840 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1840 0 0 {name=Msteer_dn_dump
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
C {devices/lab_pin.sym} 540 1810 0 1 {name=l181 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 500 1840 0 0 {name=l182 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 540 1870 0 1 {name=l183 sig_type=std_logic lab=ndn}
C {devices/lab_pin.sym} 540 1840 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1840 0 0 {name=Msteer_up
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
C {devices/lab_pin.sym} 860 1810 0 1 {name=l185 sig_type=std_logic lab=pup}
C {devices/lab_pin.sym} 820 1840 0 0 {name=l186 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 860 1870 0 1 {name=l187 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 860 1840 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1840 0 0 {name=Msteer_up_dump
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
C {devices/lab_pin.sym} 1180 1810 0 1 {name=l189 sig_type=std_logic lab=pup}
C {devices/lab_pin.sym} 1140 1840 0 0 {name=l190 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1180 1870 0 1 {name=l191 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 1180 1840 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2060 0 0 {name=Mrin_outn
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
C {devices/lab_pin.sym} 220 2030 0 1 {name=l193 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 2060 0 0 {name=l194 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 220 2090 0 1 {name=l195 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 220 2060 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 2060 0 0 {name=Mrin_outp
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
C {devices/lab_pin.sym} 540 2030 0 1 {name=l197 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 2060 0 0 {name=l198 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 540 2090 0 1 {name=l199 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 540 2060 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 2060 0 0 {name=Mrin_midn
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
C {devices/lab_pin.sym} 860 2030 0 1 {name=l201 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 820 2060 0 0 {name=l202 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 860 2090 0 1 {name=l203 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 860 2060 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2060 0 0 {name=Mrin_midp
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
C {devices/lab_pin.sym} 1180 2030 0 1 {name=l205 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 1140 2060 0 0 {name=l206 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1180 2090 0 1 {name=l207 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 1180 2060 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2280 0 0 {name=Mrn_tail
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
C {devices/lab_pin.sym} 220 2250 0 1 {name=l209 sig_type=std_logic lab=rn_tail}
C {devices/lab_pin.sym} 180 2280 0 0 {name=l210 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 2310 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2280 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2280 0 0 {name=Mrn_plus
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
C {devices/lab_pin.sym} 540 2250 0 1 {name=l213 sig_type=std_logic lab=rn_a}
C {devices/lab_pin.sym} 500 2280 0 0 {name=l214 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 540 2310 0 1 {name=l215 sig_type=std_logic lab=rn_tail}
C {devices/lab_pin.sym} 540 2280 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2280 0 0 {name=Mrn_minus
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
C {devices/lab_pin.sym} 860 2250 0 1 {name=l217 sig_type=std_logic lab=rn_b}
C {devices/lab_pin.sym} 820 2280 0 0 {name=l218 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 860 2310 0 1 {name=l219 sig_type=std_logic lab=rn_tail}
C {devices/lab_pin.sym} 860 2280 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 2280 0 0 {name=Mrn_load_a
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
C {devices/lab_pin.sym} 1180 2250 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 2280 0 0 {name=l222 sig_type=std_logic lab=rn_a}
C {devices/lab_pin.sym} 1180 2310 0 1 {name=l223 sig_type=std_logic lab=rn_a}
C {devices/lab_pin.sym} 1180 2280 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 2280 0 0 {name=Mrn_load_b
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
C {devices/lab_pin.sym} 1500 2250 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 2280 0 0 {name=l226 sig_type=std_logic lab=rn_b}
C {devices/lab_pin.sym} 1500 2310 0 1 {name=l227 sig_type=std_logic lab=rn_b}
C {devices/lab_pin.sym} 1500 2280 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2280 0 0 {name=Mrn_source
L=0.5
W=2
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
C {devices/lab_pin.sym} 1820 2250 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 2280 0 0 {name=l230 sig_type=std_logic lab=rn_a}
C {devices/lab_pin.sym} 1820 2310 0 1 {name=l231 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 1820 2280 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 2280 0 0 {name=Mrn_cross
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
C {devices/lab_pin.sym} 2140 2250 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 2280 0 0 {name=l234 sig_type=std_logic lab=rn_b}
C {devices/lab_pin.sym} 2140 2310 0 1 {name=l235 sig_type=std_logic lab=rn_c}
C {devices/lab_pin.sym} 2140 2280 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 2280 0 0 {name=Mrn_mirror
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2460 2250 0 1 {name=l237 sig_type=std_logic lab=rn_c}
C {devices/lab_pin.sym} 2420 2280 0 0 {name=l238 sig_type=std_logic lab=rn_c}
C {devices/lab_pin.sym} 2460 2310 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 2280 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2500 0 0 {name=Mrn_sink
L=0.5
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 2470 0 1 {name=l241 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 180 2500 0 0 {name=l242 sig_type=std_logic lab=rn_c}
C {devices/lab_pin.sym} 220 2530 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2500 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2720 0 0 {name=Mrp_tail
L=2
W=6
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 2690 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 2720 0 0 {name=l246 sig_type=std_logic lab=vpr}
C {devices/lab_pin.sym} 220 2750 0 1 {name=l247 sig_type=std_logic lab=rp_tail}
C {devices/lab_pin.sym} 220 2720 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2720 0 0 {name=Mrp_plus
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
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 2690 0 1 {name=l249 sig_type=std_logic lab=rp_tail}
C {devices/lab_pin.sym} 500 2720 0 0 {name=l250 sig_type=std_logic lab=rin}
C {devices/lab_pin.sym} 540 2750 0 1 {name=l251 sig_type=std_logic lab=rp_a}
C {devices/lab_pin.sym} 540 2720 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 2720 0 0 {name=Mrp_minus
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
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 860 2690 0 1 {name=l253 sig_type=std_logic lab=rp_tail}
C {devices/lab_pin.sym} 820 2720 0 0 {name=l254 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 860 2750 0 1 {name=l255 sig_type=std_logic lab=rp_b}
C {devices/lab_pin.sym} 860 2720 0 1 {name=l256 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 2720 0 0 {name=Mrp_load_a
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1180 2690 0 1 {name=l257 sig_type=std_logic lab=rp_a}
C {devices/lab_pin.sym} 1140 2720 0 0 {name=l258 sig_type=std_logic lab=rp_a}
C {devices/lab_pin.sym} 1180 2750 0 1 {name=l259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 2720 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 2720 0 0 {name=Mrp_load_b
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1500 2690 0 1 {name=l261 sig_type=std_logic lab=rp_b}
C {devices/lab_pin.sym} 1460 2720 0 0 {name=l262 sig_type=std_logic lab=rp_b}
C {devices/lab_pin.sym} 1500 2750 0 1 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 2720 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2720 0 0 {name=Mrp_sink
L=0.5
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1820 2690 0 1 {name=l265 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 1780 2720 0 0 {name=l266 sig_type=std_logic lab=rp_a}
C {devices/lab_pin.sym} 1820 2750 0 1 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 2720 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 2720 0 0 {name=Mrp_cross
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
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2140 2690 0 1 {name=l269 sig_type=std_logic lab=rp_c}
C {devices/lab_pin.sym} 2100 2720 0 0 {name=l270 sig_type=std_logic lab=rp_b}
C {devices/lab_pin.sym} 2140 2750 0 1 {name=l271 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 2720 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 2720 0 0 {name=Mrp_mirror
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
C {devices/lab_pin.sym} 2460 2690 0 1 {name=l273 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 2720 0 0 {name=l274 sig_type=std_logic lab=rp_c}
C {devices/lab_pin.sym} 2460 2750 0 1 {name=l275 sig_type=std_logic lab=rp_c}
C {devices/lab_pin.sym} 2460 2720 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2940 0 0 {name=Mrp_source
L=0.5
W=2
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
C {devices/lab_pin.sym} 220 2910 0 1 {name=l277 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 2940 0 0 {name=l278 sig_type=std_logic lab=rp_c}
C {devices/lab_pin.sym} 220 2970 0 1 {name=l279 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 220 2940 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2940 0 0 {name=Crep model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 520 2910 0 1 {name=l281 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 520 2970 0 1 {name=l282 sig_type=std_logic lab=vss}
T {control inverters} 160 210 0 0 0.2 0.2 {}
T {minimum, static} 250 340 0 0 0.2 0.2 {}
T {minimum, static} 570 340 0 0 0.2 0.2 {}
T {minimum, static} 890 340 0 0 0.2 0.2 {}
T {minimum, static} 1210 340 0 0 0.2 0.2 {}
T {minimum, static} 1530 340 0 0 0.2 0.2 {}
T {minimum, static} 1850 340 0 0 0.2 0.2 {}
T {minimum, static} 2170 340 0 0 0.2 0.2 {}
T {minimum, static} 2490 340 0 0 0.2 0.2 {}
T {minimum, static} 250 560 0 0 0.2 0.2 {}
T {minimum, static} 570 560 0 0 0.2 0.2 {}
T {reference mirrors} 160 650 0 0 0.2 0.2 {}
T {8 units take the 20 uA reference} 250 780 0 0 0.2 0.2 {}
T {8 units, 20 uA to the pfet diode} 570 780 0 0 0.2 0.2 {}
T {8 pfet units, diode} 890 780 0 0 0.2 0.2 {}
T {minimum, carries no dc} 1210 780 0 0 0.2 0.2 {}
T {minimum, carries no dc} 1530 780 0 0 0.2 0.2 {}
T {minimum, static pull-down} 1850 780 0 0 0.2 0.2 {}
T {minimum, carries no dc} 2170 780 0 0 0.2 0.2 {}
T {minimum, carries no dc} 2490 780 0 0 0.2 0.2 {}
T {minimum, static pull-up} 250 1000 0 0 0.2 0.2 {}
T {1 pF holds vn against switch kicks} 550 1000 0 0 0.2 0.2 {}
T {1 pF holds vp against switch kicks} 870 1000 0 0 0.2 0.2 {}
T {sink units} 160 1090 0 0 0.2 0.2 {}
T {1 units of 2.5 uA, long for ro} 250 1220 0 0 0.2 0.2 {}
T {scaled with the unit, 10 mV drop} 570 1220 0 0 0.2 0.2 {}
T {2 units of 2.5 uA, long for ro} 890 1220 0 0 0.2 0.2 {}
T {scaled with the unit, 10 mV drop} 1210 1220 0 0 0.2 0.2 {}
T {4 units of 2.5 uA, long for ro} 1530 1220 0 0 0.2 0.2 {}
T {scaled with the unit, 10 mV drop} 1850 1220 0 0 0.2 0.2 {}
T {8 units of 2.5 uA, long for ro} 2170 1220 0 0 0.2 0.2 {}
T {scaled with the unit, 10 mV drop} 2490 1220 0 0 0.2 0.2 {}
T {source units} 160 1310 0 0 0.2 0.2 {}
T {1 units of 2.5 uA, 1.3 % wide to match the sink side} 250 1440 0 0 0.2 0.2 {}
T {scaled with the unit, 10 mV drop} 570 1440 0 0 0.2 0.2 {}
T {2 units of 2.5 uA, 1.3 % wide to match the sink side} 890 1440 0 0 0.2 0.2 {}
T {scaled with the unit, 10 mV drop} 1210 1440 0 0 0.2 0.2 {}
T {4 units of 2.5 uA, 1.3 % wide to match the sink side} 1530 1440 0 0 0.2 0.2 {}
T {scaled with the unit, 10 mV drop} 1850 1440 0 0 0.2 0.2 {}
T {8 units of 2.5 uA, 1.3 % wide to match the sink side} 2170 1440 0 0 0.2 0.2 {}
T {scaled with the unit, 10 mV drop} 2490 1440 0 0 0.2 0.2 {}
T {offset sink} 160 1530 0 0 0.2 0.2 {}
T {a tenth of the unit, narrow-width corrected} 250 1660 0 0 0.2 0.2 {}
T {minimum, 1 uA at most} 570 1660 0 0 0.2 0.2 {}
T {a tenth of the unit, narrow-width corrected} 890 1660 0 0 0.2 0.2 {}
T {minimum, 1 uA at most} 1210 1660 0 0 0.2 0.2 {}
T {a tenth of the unit, narrow-width corrected} 1530 1660 0 0 0.2 0.2 {}
T {minimum, 1 uA at most} 1850 1660 0 0 0.2 0.2 {}
T {a tenth of the unit, narrow-width corrected} 2170 1660 0 0 0.2 0.2 {}
T {minimum, 1 uA at most} 2490 1660 0 0 0.2 0.2 {}
T {steering} 160 1750 0 0 0.2 0.2 {}
T {small for low injection} 250 1880 0 0 0.2 0.2 {}
T {matches Msteer_dn} 570 1880 0 0 0.2 0.2 {}
T {small for low injection} 890 1880 0 0 0.2 0.2 {}
T {matches Msteer_up} 1210 1880 0 0 0.2 0.2 {}
T {replica input select} 160 1970 0 0 0.2 0.2 {}
T {minimum, gate load only} 250 2100 0 0 0.2 0.2 {}
T {minimum, gate load only} 570 2100 0 0 0.2 0.2 {}
T {minimum, gate load only} 890 2100 0 0 0.2 0.2 {}
T {minimum, gate load only} 1210 2100 0 0 0.2 0.2 {}
T {replica buffer, n pair} 160 2190 0 0 0.2 0.2 {}
T {4 units, 10 uA} 250 2320 0 0 0.2 0.2 {}
T {moderate gm, short for speed} 570 2320 0 0 0.2 0.2 {}
T {moderate gm, short for speed} 890 2320 0 0 0.2 0.2 {}
T {diode, half of the output} 1210 2320 0 0 0.2 0.2 {}
T {diode, half of the output} 1530 2320 0 0 0.2 0.2 {}
T {2x, 10 uA of drive} 1850 2320 0 0 0.2 0.2 {}
T {copies the minus side} 2170 2320 0 0 0.2 0.2 {}
T {diode, half of the sink} 2490 2320 0 0 0.2 0.2 {}
T {2x, 10 uA of drive} 250 2540 0 0 0.2 0.2 {}
T {replica buffer, p pair} 160 2630 0 0 0.2 0.2 {}
T {4 units, 10 uA} 250 2760 0 0 0.2 0.2 {}
T {moderate gm, short for speed} 570 2760 0 0 0.2 0.2 {}
T {moderate gm, short for speed} 890 2760 0 0 0.2 0.2 {}
T {diode, half of the output} 1210 2760 0 0 0.2 0.2 {}
T {diode, half of the output} 1530 2760 0 0 0.2 0.2 {}
T {2x, 10 uA of drive} 1850 2760 0 0 0.2 0.2 {}
T {copies the minus side} 2170 2760 0 0 0.2 0.2 {}
T {diode, half of the source} 2490 2760 0 0 0.2 0.2 {}
T {2x, 10 uA of drive} 250 2980 0 0 0.2 0.2 {}
T {2 pF, dominant pole and pulse reservoir} 550 2980 0 0 0.2 0.2 {}
