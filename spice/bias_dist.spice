.subckt bias_dist iref nbias pbias vdd vss
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMN1 pdiode iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMP0 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74
XRN iref nbias vss sky130_fd_pr__res_high_po W=0.35 L=150
XCN vss nbias vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1
XRP pdiode pbias vss sky130_fd_pr__res_high_po W=0.35 L=150
XCP vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1
.ends
