.subckt mirror_stage n1 sense out nbias vdd vss
XM8 n1 g vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 AD=2.32 AS=3.48 PD=17.16 PS=25.74
XM9 out g vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 AD=2.32 AS=3.48 PD=17.16 PS=25.74
XM10 vdd sense g g sky130_fd_pr__nfet_01v8 W=32 L=1 nf=8 AD=4.64 AS=5.8 PD=34.32 PS=42.9
XM11 g nbias vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 nf=6 AD=3.48 AS=4.64 PD=25.74 PS=34.32
XCC vss n1 vss vss sky130_fd_pr__nfet_01v8 W=12 L=2 nf=1
XRA out vss vss sky130_fd_pr__res_high_po W=1.41 L=25
XRB vdd out vss sky130_fd_pr__res_high_po W=1.41 L=52
Cw_n1 n1 vss 5f
Cw_g g vss 5f
Cw_out out vss 10f
.ends
