.subckt trim_dac trim0 trim1 trim2 trim3 out rset sense pbias vdd vss

* supply tap, one eighth of vdd
* eight equal segments of about 98 kOhm, so the ratio holds at every resistor corner, 2.3 uA at 1.8 V
XRD1 tap vss vss sky130_fd_pr__res_high_po W=0.35 L=100
XRD2 d2 tap vss sky130_fd_pr__res_high_po W=0.35 L=100
XRD3 d3 d2 vss sky130_fd_pr__res_high_po W=0.35 L=100
XRD4 d4 d3 vss sky130_fd_pr__res_high_po W=0.35 L=100
XRD5 d5 d4 vss sky130_fd_pr__res_high_po W=0.35 L=100
XRD6 d6 d5 vss sky130_fd_pr__res_high_po W=0.35 L=100
XRD7 d7 d6 vss sky130_fd_pr__res_high_po W=0.35 L=100
XRD8 vdd d7 vss sky130_fd_pr__res_high_po W=0.35 L=100

* error amplifier
* PMOS input, because the tap sits 0.2 V above vss. rset and sense are joined in afe, and the dac_loop
* bench opens the loop between them. sense drives the output side, so a high rset pulls ctl down.
* about 4 uA from pbias
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58
* 32 um2 each, in weak inversion: an offset near 1.5 mV (under 1% of the tap) and 0.2 V for the tail at slow_cold
XMA mir tap tail vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 AD=4.64 AS=6.96 PD=33.16 PS=49.74
XMB ctl sense tail vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 AD=4.64 AS=6.96 PD=33.16 PS=49.74
* long, so the load adds little offset
XNA mir mir vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 AD=1.16 AS=2.32 PD=8.58 PS=17.16
XNB ctl mir vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 AD=1.16 AS=2.32 PD=8.58 PS=17.16
* about 0.85 pF, the dominant pole: crossover near 5 MHz, well below the pole at rset
XCC vss ctl vss vss sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58

* voltage to current
* The follower holds rset at the tap, so Rset carries vdd/(8 Rset) out of the diode. A follower rather
* than a PMOS pass device leaves ctl one V_GS above the tap at every corner, under the sources of the pair.
XMF pdiode ctl rset vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74
* about 7.2 kOhm, in the width of RA and RB, so that the step follows R_eq/Rset and not the resistor corner
XRC rset vss vss sky130_fd_pr__res_high_po W=1.41 L=30.18
* eight units wide at the units' length, so its own mismatch against them is small
XMD pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 W=147.04 L=2 nf=16 AD=21.32 AS=23.99 PD=151.68 PS=170.64

* unit gate filter
* the unit gates (about 4.7 pF) are its capacitor, a corner near 350 kHz as on the bias lines
XRF pdiode ugate vss sky130_fd_pr__res_high_po W=0.35 L=100

* unit sources
* 18.38/2 carries one eighth of the diode, about 3.6 uA (14 mV on out) at tt. Switches are minimum
* length, since they sit in series with a current source.

* bit 0
XI0P trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XI0N trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XU0_1 s0 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS0_1 out trimb0 s0 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* bit 1
XI1P trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XI1N trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XU1_1 s1 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS1_1 out trimb1 s1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU1_2 s1 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS1_2 out trimb1 s1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* bit 2
XI2P trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XI2N trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XU2_1 s2 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS2_1 out trimb2 s2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU2_2 s2 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS2_2 out trimb2 s2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU2_3 s2 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS2_3 out trimb2 s2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU2_4 s2 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS2_4 out trimb2 s2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* bit 3
XI3P trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XI3N trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 AD=0.145 AS=0.145 PD=1.58 PS=1.58
XU3_1 s3 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS3_1 out trimb3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3_2 s3 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS3_2 out trimb3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3_3 s3 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS3_3 out trimb3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3_4 s3 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS3_4 out trimb3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3_5 s3 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS3_5 out trimb3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3_6 s3 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS3_6 out trimb3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3_7 s3 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS3_7 out trimb3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3_8 s3 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS3_8 out trimb3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* wire loads, estimated
Cw_tap tap vss 2f
Cw_ctl ctl vss 3f
Cw_rset rset vss 5f
Cw_pdiode pdiode vss 3f
Cw_ugate ugate vss 10f
Cw_out out vss 5f
.ends
