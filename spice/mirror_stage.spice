.subckt mirror_stage n1 sense out nbias vdd vss

* mirror, drawn common-centroid
* long enough that |VTP| stays near 1 V, which sets the level shift, and that ro9 costs under 2% of Zt
XM8 n1 g vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 AD=2.32 AS=3.48 PD=17.16 PS=25.74
XM9 out g vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 AD=2.32 AS=3.48 PD=17.16 PS=25.74

* level-shifted diode
* n1 sits V_SG8 - V_GS10 below vdd. M10 is in an isolated p-well with its body on g, so its V_GS stays
* well below V_SG8 at the fast corner, where |VTP| falls most
XM10 vdd sense g g sky130_fd_pr__nfet_01v8 W=32 L=1 nf=8 AD=4.64 AS=5.8 PD=34.32 PS=42.9
* 60 uA puts the pole at g near 1 GHz
XM11 g nbias vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 nf=6 AD=3.48 AS=4.64 PD=25.74 PS=34.32
* compensation of the mirror loop, about 200 fF of gate in inversion
XCC vss n1 vss vss sky130_fd_pr__nfet_01v8 W=12 L=2 nf=1 AD=3.48 AS=3.48 PD=24.58 PS=24.58

* dark-current sink
* the size of M4 on the same nbias, so it takes back the 40 uA that M9 copies in the dark and the level
* keeps no share of the reference current
XM12 out nbias vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 AD=2.32 AS=3.48 PD=17.16 PS=25.74

* load
* RA || RB is about 4.25 kOhm at tt, and the divider puts 0.30 of the supply on out. The rest of the
* dark level comes from the trim DAC, whose currents follow vref and not the supply.
XRA out vss vss sky130_fd_pr__res_high_po W=1.41 L=25.15
XRB vdd out vss sky130_fd_pr__res_high_po W=1.41 L=60.32

.ends
