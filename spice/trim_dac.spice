.subckt trim_dac trim0 trim1 trim2 trim3 out pbias vdd vss
* each bit: an inverter and a switch for every unit source
* units of 9.19/1 give about 4 uA, one step of just under 16 mV on out at the slow corner
* switches are minimum length, since they sit in series with a current source

* bit 0
XI0P trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XI0N trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XU0_1 s0 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=9.19 L=1 nf=1 AD=2.665 AS=2.665 PD=18.96 PS=18.96
XS0_1 out trimb0 s0 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* bit 1
XI1P trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XI1N trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XU1_1 s1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=9.19 L=1 nf=1 AD=2.665 AS=2.665 PD=18.96 PS=18.96
XS1_1 out trimb1 s1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU1_2 s1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=9.19 L=1 nf=1 AD=2.665 AS=2.665 PD=18.96 PS=18.96
XS1_2 out trimb1 s1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* bit 2
XI2P trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XI2N trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XU2_1 s2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=9.19 L=1 nf=1 AD=2.665 AS=2.665 PD=18.96 PS=18.96
XS2_1 out trimb2 s2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU2_2 s2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=9.19 L=1 nf=1 AD=2.665 AS=2.665 PD=18.96 PS=18.96
XS2_2 out trimb2 s2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU2_3 s2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=9.19 L=1 nf=1 AD=2.665 AS=2.665 PD=18.96 PS=18.96
XS2_3 out trimb2 s2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU2_4 s2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=9.19 L=1 nf=1 AD=2.665 AS=2.665 PD=18.96 PS=18.96
XS2_4 out trimb2 s2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* bit 3
XI3P trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XI3N trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XU3_1 s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=9.19 L=1 nf=1 AD=2.665 AS=2.665 PD=18.96 PS=18.96
XS3_1 out trimb3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3_2 s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=9.19 L=1 nf=1 AD=2.665 AS=2.665 PD=18.96 PS=18.96
XS3_2 out trimb3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3_3 s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=9.19 L=1 nf=1 AD=2.665 AS=2.665 PD=18.96 PS=18.96
XS3_3 out trimb3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3_4 s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=9.19 L=1 nf=1 AD=2.665 AS=2.665 PD=18.96 PS=18.96
XS3_4 out trimb3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3_5 s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=9.19 L=1 nf=1 AD=2.665 AS=2.665 PD=18.96 PS=18.96
XS3_5 out trimb3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3_6 s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=9.19 L=1 nf=1 AD=2.665 AS=2.665 PD=18.96 PS=18.96
XS3_6 out trimb3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3_7 s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=9.19 L=1 nf=1 AD=2.665 AS=2.665 PD=18.96 PS=18.96
XS3_7 out trimb3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3_8 s3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=9.19 L=1 nf=1 AD=2.665 AS=2.665 PD=18.96 PS=18.96
XS3_8 out trimb3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* wire loads, estimated
Cw_out out vss 5f
.ends
