.subckt rgc_input in sense n1 nbias pbias vdd vss
* booster
XM1 b sense vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 AD=4.64 AS=5.8 PD=34.32 PS=42.9
XM5 b pbias vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=8 AD=5.8 AS=7.25 PD=42.32 PS=52.9
XR1 b sense vss sky130_fd_pr__res_high_po W=0.69 L=14
* level shift
XM2 vss b x x sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=6 AD=3.48 AS=4.64 PD=25.74 PS=34.32
XM6 x pbias vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=8 AD=5.8 AS=7.25 PD=42.32 PS=52.9
* cascode
XM3 n1 x in in sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=10 AD=5.8 AS=6.96 PD=42.9 PS=51.48
XM4 in nbias vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 AD=2.32 AS=3.48 PD=17.16 PS=25.74
* wire loads
Cw_in in vss 10f
Cw_b b vss 3f
Cw_x x vss 3f
Cw_n1 n1 vss 5f
.ends
