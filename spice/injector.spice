.subckt injector inj0 inj1 inj2 in nbias vdd vss
* each unit is the 4/1 sink of bias_dist, 10 uA, behind a minimum-length switch on in
* off, only the switch drains load in

* bit 0
XU0_1 d0 nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XS0_1 in inj0 d0 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* bit 1
XU1_1 d1 nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XS1_1 in inj1 d1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU1_2 d1 nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XS1_2 in inj1 d1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* bit 2
XU2_1 d2 nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XS2_1 in inj2 d2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU2_2 d2 nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XS2_2 in inj2 d2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU2_3 d2 nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XS2_3 in inj2 d2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU2_4 d2 nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XS2_4 in inj2 d2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* wire loads, estimated
Cw_in in vss 5f
.ends
