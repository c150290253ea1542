* esparto_prescaler, extracted
.subckt esparto_prescaler inp inn step mux_out ibias vdd vss
X0 vss ibias ibias vss sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=0.5
X1 xa_t ibias vss vss sky130_fd_pr__nfet_01v8 ad=3.6 pd=25.6 as=3.6 ps=25.6 w=25 l=0.5
X2 vss ibias xa_t vss sky130_fd_pr__nfet_01v8 w=25 l=0.5
X3 xb_t ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5
X4 vss ibias xb_t vss sky130_fd_pr__nfet_01v8 w=25 l=0.5
X5 xc_t ibias vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5
X6 vss ibias xc_t vss sky130_fd_pr__nfet_01v8 w=15 l=0.5
X7 xd_t ibias vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5
X8 vss ibias xd_t vss sky130_fd_pr__nfet_01v8 w=15 l=0.5
X9 xa_a inp xa_t vss sky130_fd_pr__nfet_01v8 ad=1.14 pd=8.57 as=0.56 ps=4.28 w=4 l=0.15
X10 xa_t inp xa_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X11 xa_t inn xa_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X12 xa_b inn xa_t vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X13 aqb bq xa_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X14 xa_a bqb aq vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X15 aqb aq xa_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X16 xa_b aqb aq vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X17 vdd aq vss sky130_fd_pr__res_high_po_0p69 l=1.94
X18 vdd aqb vss sky130_fd_pr__res_high_po_0p69 l=2
X19 xb_a inn xb_t vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X20 xb_t inn xb_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X21 xb_b inp xb_t vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X22 xb_t inp xb_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X23 bqb aqb xb_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X24 bq aq xb_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X25 bqb bq xb_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X26 bq bqb xb_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X27 vdd bq vss sky130_fd_pr__res_high_po_0p69 l=2
X28 vdd bqb vss sky130_fd_pr__res_high_po_0p69 l=2
X29 xc_a aq xc_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X30 xc_t aq xc_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X31 xc_b aqb xc_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X32 xc_t aqb xc_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X33 cqb dqb xc_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X34 cq dq xc_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X35 cqb cq xc_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X36 xc_b cqb cq vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X37 vdd cq vss sky130_fd_pr__res_high_po_0p69 l=2.52
X38 vdd cqb vss sky130_fd_pr__res_high_po_0p69 l=2.6
X39 xd_a aqb xd_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X40 xd_t aqb xd_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X41 xd_b aq xd_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X42 xd_t aq xd_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X43 dqb cq xd_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X44 dq cqb xd_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X45 dqb dq xd_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X46 dq dqb xd_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X47 vdd dq vss sky130_fd_pr__res_high_po_0p69 l=2.6
X48 vdd dqb vss sky130_fd_pr__res_high_po_0p69 l=2.6
X49 k0_x cqb sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X50 net_3_0_7 k0_x vss sky130_fd_pr__res_xhigh_po_0p35 l=15
X51 net_3_0_7 k0_y vss sky130_fd_pr__res_xhigh_po_0p35 l=15
X52 k0_y k0_x vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=0.35
X53 vdd k0_x k0_y vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X54 k0_y k0_x vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X55 k0_z k0_y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X56 vss k0_y k0_z vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X57 ph0 k0_z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X58 ph0 k0_z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X59 k1_x dqb sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X60 net_9_1_14 k1_x vss sky130_fd_pr__res_xhigh_po_0p35 l=15
X61 net_9_1_14 k1_y vss sky130_fd_pr__res_xhigh_po_0p35 l=15
X62 k1_y k1_x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X63 vss k1_x k1_y vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X64 k1_z k1_y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X65 k1_z k1_y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X66 ph1 k1_z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X67 ph1 k1_z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X68 k2_x cq sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X69 net_11_2_26 k2_x vss sky130_fd_pr__res_xhigh_po_0p35 l=15
X70 net_11_2_26 k2_y vss sky130_fd_pr__res_xhigh_po_0p35 l=15
X71 k2_y k2_x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X72 k2_y k2_x vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X73 k2_z k2_y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X74 k2_z k2_y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X75 ph2 k2_z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X76 ph2 k2_z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X77 k3_x dq sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X78 net_19_3_7 k3_x vss sky130_fd_pr__res_xhigh_po_0p35 l=15
X79 net_19_3_7 k3_y vss sky130_fd_pr__res_xhigh_po_0p35 l=15
X80 k3_y k3_x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X81 k3_y k3_x vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X82 k3_z k3_y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X83 k3_z k3_y vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X84 ph3 k3_z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X85 ph3 k3_z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X86 mux_out ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X87 mux_out step vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 aq aqb 2.1e-16
Cw1 inp k0_z 3e-17
Cw2 cqb k0_x 1.2e-16
Cw3 k0_x net_3_0_7 4e-17
Cw4 net_3_0_7 vss 5e-17
Cw5 inn vss 6.5e-16
Cw6 mux_out ph0 1e-16
Cw7 vdd vss 2e-15
Cw8 ph1 aq 3.3e-17
.ends esparto_prescaler
