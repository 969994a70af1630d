.subckt strongarm clk inp inn q qb vdd vss

* threshold rc copy
* inn reaches its gate through a copy of the source impedance of out, so a kick from the input pair
* sees the same impedance on both gates and stays common mode. The resistor is R_eq (about 4.25 kOhm) in the
* width of the load resistors, so that it tracks their corners. The gate capacitor (about 145 fF) stands
* for the rest of the out load plus the input of the other latch. Its width was set in simulation of the
* whole front end, which leaves at most 4.6 mV of differential error at the decision instant.
xrcopy inn ref vss sky130_fd_pr__res_high_po W=1.41 L=17.25
xccopy vss ref vss vss sky130_fd_pr__nfet_01v8 W=9.5 L=2 nf=1 AD=2.755 AS=2.755 PD=19.58 PS=19.58

* input pair
* 2.24 um2 each. The kit scales threshold mismatch up by 1.15 at this size, so the 1.4 um2 of a plain
* Pelgrom estimate would give 5 mV alone. This pair gives 3.7 mV and the whole latch about 4 mV.
xinp dp inp tail vss sky130_fd_pr__nfet_01v8 W=2.8 L=0.8 nf=1 AD=0.812 AS=0.812 PD=6.18 PS=6.18
xinn dn ref tail vss sky130_fd_pr__nfet_01v8 W=2.8 L=0.8 nf=1 AD=0.812 AS=0.812 PD=6.18 PS=6.18

* tail, minimum length for a fast start of integration
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 AD=0.87 AS=0.87 PD=6.58 PS=6.58

* cross-coupled pairs
* the nmos pair is 0.3 um long to hold its offset share near 1 mV, the pmos pair is minimum length
* for speed and adds 0.5 mV
xnp op on dp vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xnn on op dn vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xpp op on vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
xpn on op vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* precharge
* minimum size is enough to restore every node within a half period. The drain areas are enlarged by
* 1 um2 to carry the estimated wiring of op, on, dp and dn (about 1 fF each).
xrop op clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=1.29 AS=0.29 PD=4.58 PS=2.58
xron on clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=1.29 AS=0.29 PD=4.58 PS=2.58
xrdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=1.29 AS=0.29 PD=4.58 PS=2.58
xrdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=1.29 AS=0.29 PD=4.58 PS=2.58

* output buffers
* Two small inverters sit between op/on and the nand latch. Driven directly, the nand inputs load op
* and on by an amount that depends on the held state, which gave 2.4 mV of hysteresis.
xbufap opb op vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
xbufan opb op vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
xbufbp ops opb vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
xbufbn ops opb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
xbufcp onb on vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
xbufcn onb on vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
xbufdp ons onb vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
xbufdn ons onb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58

* nand sr latch, W=1 to drive about 10 fF of logic and wiring
xqpa q ops vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xqpb q qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xqna q qb sq vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xqnb sq ops vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xbpa qb ons vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xbpb qb q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xbna qb q sqb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
xbnb sqb ons vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* wire loads, estimated
Cw_tail tail vss 0.5f
Cw_ref ref vss 1f
Cw_q q vss 1f
Cw_qb qb vss 1f

.ends strongarm
