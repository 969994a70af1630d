.subckt monitor out mon mon_en vdd vss

* test switch to the monitor pin
* One NMOS in its own p-well with the body on mon. Without body effect it still conducts with 0.7 V of gate
* drive at 1.62 V and -40 C, where a transmission gate with its bodies on the rails is off around 0.9 V.
* The p-well sits on the pad side, so out carries only the drain. The pad must not be driven above out.
XN out mon_en mon mon sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 AD=2.32 AS=3.48 PD=17.16 PS=25.74

* wire loads, estimated
Cw_out out vss 2f
Cw_mon mon vss 5f
.ends
