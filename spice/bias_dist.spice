.subckt bias_dist iref nbias pbias vdd vss

* nmos reference
* 10 uA unit of every nbias sink (W/L = 4/1 per 10 uA)
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* pmos reference
XMN1 pdiode iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
* wide, so pbias sources keep a saturation voltage near 0.1 V
XMP0 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74

* bias line filters
* about 140 kOhm into 3.4 pF, a corner near 340 kHz that keeps the reference noise out of M4 and the DAC
XRN iref nbias vss sky130_fd_pr__res_high_po W=0.35 L=150
XCN vss nbias vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1 AD=5.8 AS=5.8 PD=40.58 PS=40.58
XRP pdiode pbias vss sky130_fd_pr__res_high_po W=0.35 L=150
XCP vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 nf=1 AD=5.8 AS=5.8 PD=40.58 PS=40.58

* wire loads, estimated
Cw_nbias nbias vss 10f
Cw_pbias pbias vss 10f
.ends
