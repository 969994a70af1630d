* strongarm latch with nand sr latch and threshold rc copy

.subckt strongarm clk inp inn q qb vdd vss

* threshold rc copy
* The threshold reaches the input pair through a copy of the source impedance of out, R_eq of res_high_po
* into a gate capacitor equal to the rest of the out load plus one latch input. A kick then moves both
* gates alike, so kickback is common mode and the resistor tracks the load resistors over corners.
xrcopy inn ref vss sky130_fd_pr__res_high_po W=1 L=10.5
xccopy vss ref vss vss sky130_fd_pr__nfet_01v8 W=4 L=1.94 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* input pair
* 1.44 um2 of gate each for an offset sigma near 4 mV
xinp dp inp tail vss sky130_fd_pr__nfet_01v8 W=2.8 L=0.8 nf=1 AD=0.812 AS=0.812 PD=6.18 PS=6.18
xinn dn ref tail vss sky130_fd_pr__nfet_01v8 W=2.8 L=0.8 nf=1 AD=0.812 AS=0.812 PD=6.18 PS=6.18

* tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 AD=0.87 AS=0.87 PD=6.58 PS=6.58

* cross-coupled pairs
xnp op on dp vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xnn on op dn vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xpp op on vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xpn on op vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* precharge
xrop op clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=1.29 AS=0.29 PD=4.58 PS=2.58
xron on clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=1.29 AS=0.29 PD=4.58 PS=2.58
xrdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=1.29 AS=0.29 PD=4.58 PS=2.58
xrdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=1.29 AS=0.29 PD=4.58 PS=2.58

* output buffers
xbufap opb op vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
xbufan opb op vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
xbufbp ops opb vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
xbufbn ops opb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
xbufcp onb on vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
xbufcn onb on vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
xbufdp ons onb vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
xbufdn ons onb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* nand sr latch
xqpa q ops vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xqpb q qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xqna q qb sq vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xqnb sq ops vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xbpa qb ons vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xbpb qb q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xbna qb q sqb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xbnb sqb ons vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

.ends strongarm
