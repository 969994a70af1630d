.subckt rgc_input in sense n1 nbias pbias vdd vss

* booster
* L = 0.25 um so that ro1 (about 50 kOhm) stays well above R1 and R1 sets the gain. Kept small, because
* its drain junction and Cgd load b, which sets the second pole of the loop
XM1 b sense vss vss sky130_fd_pr__nfet_01v8 W=36 L=0.25 nf=9 AD=5.8 AS=5.8 PD=42.9 PS=42.9
* local feedback, about 8.5 kOhm
XR1 b sense vss sky130_fd_pr__res_high_po W=0.69 L=16

* level shift
* NMOS diode from x down to b at the current density of M3 in the dark, in its own isolated p-well with
* its body on b as M3 has its body on in. Then V_GS2 = V_GS3, b sits at the level of in, and R1 carries
* no DC current in the dark. All of the 60 uA of M6 flows through M2 into M1, which fixes the booster
* current at every corner.
XM2 x x b b sky130_fd_pr__nfet_01v8 W=90 L=0.15 nf=18 AD=13.05 AS=14.5 PD=95.22 PS=105.8
* 60 uA, six pbias units at the length of the reference diode so that the copy holds over corners
XM6 x pbias vdd vdd sky130_fd_pr__pfet_01v8 W=120 L=1 nf=24 AD=17.4 AS=18.85 PD=127 PS=137.5

* common gate and common source
* M3 sits in an isolated p-well (deep n-well) with its body on in: without body effect x stays low
* enough for M6 at 1.62 V and -40 C. Wide for a low V_GS3 at 110 uA (injector code 7)
XM3 n1 x in in sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=15 AD=9.28 AS=9.28 PD=68.64 PS=68.64
* 40 uA input bias, long for output resistance and low flicker noise
XM4 in nbias vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 AD=2.32 AS=3.48 PD=17.16 PS=25.74

.ends
