.subckt rgc_input in sense n1 nbias pbias vdd vss

* booster
* short and wide so that in sits one low threshold above vss and its gate adds little to the 1 pF input
XM1 b sense vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 AD=4.64 AS=5.8 PD=34.32 PS=42.9
* 20 uA source, four pbias units
XM5 b pbias vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=8 AD=5.8 AS=7.25 PD=42.32 PS=52.9
* local feedback, about 7.5 kOhm, sets the booster gain near 3 at tt
XR1 b sense vss sky130_fd_pr__res_high_po W=0.69 L=14

* level shift
* source follower with its well on x, short channel so that its source-gate drop is near the gate drop of M3
XM2 vss b x x sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=6 AD=3.48 AS=4.64 PD=25.74 PS=34.32
* about 40 uA for gm2 and a high pole at x, low saturation voltage for headroom at the slow corner
XM6 x pbias vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=8 AD=5.8 AS=7.25 PD=42.32 PS=52.9

* common gate and common source
* M3 sits in an isolated p-well (deep n-well) with its body on in: without body effect x stays low
* enough for M6 at 1.62 V and -40 C
XM3 n1 x in in sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=10 AD=5.8 AS=6.96 PD=43.16 PS=51.74
* 40 uA input bias, long for output resistance and low flicker noise
XM4 in nbias vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 AD=2.32 AS=3.48 PD=17.16 PS=25.74

* wire loads, estimated
* in carries the photodiode bond and the injector route, and the p-well of M3
Cw_in in vss 15f
Cw_b b vss 3f
Cw_x x vss 3f
Cw_n1 n1 vss 5f
.ends
