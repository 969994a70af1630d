.subckt trim_dac trim0 trim1 trim2 trim3 out rset sense vref pbias vdd vss

* error amplifier
* PMOS input, because vref sits 0.18 V above vss. rset and sense are joined in afe, and the dac_loop
* bench opens the loop between them. sense drives the output side, so a high rset pulls ctl down.
* about 4 uA from pbias
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58
* 32 um2 each, in weak inversion, for an offset near 1.5 mV
XMA mir vref tail vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 AD=4.64 AS=6.96 PD=33.16 PS=49.74
XMB ctl sense tail vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 AD=4.64 AS=6.96 PD=33.16 PS=49.74
* long and narrow, so their current noise referred to the input stays under that of the pair
XNA mir mir vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNB ctl mir vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
* about 0.85 pF, the dominant pole: crossover near 5 MHz, well below the pole at rset
XCC vss ctl vss vss sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58

* unit leg
* The follower holds rset at vref, so Rset carries vref/Rset out of the diode. Rset is the load's poly in
* its width, so the step vref R_eq/(8 Rset) holds at every resistor corner and supply.
XMF pdiode ctl rset vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8 AD=5.8 AS=7.25 PD=42.32 PS=52.9
XRC rset vss vss sky130_fd_pr__res_high_po W=1.41 L=27.7
* eight units wide at the units' length, so its own mismatch against them is small
XMD pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 W=147.04 L=2 nf=16 AD=21.32 AS=23.99 PD=151.68 PS=170.64
* the unit gates (about 4.7 pF) are its capacitor, a corner near 500 kHz
XRF pdiode ugate vss sky130_fd_pr__res_high_po W=0.35 L=70

* offset leg
* A second follower at the current density of the first puts vref on a second set resistor, and four
* copies of its diode give the fixed part of the level, about 65 uA at tt. Each copy is 14/1, small enough
* to keep its drain off out, and the leg runs at a quarter of the output current.
XMF2 odiode ctl rset2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.5 nf=5 AD=4.35 AS=4.35 PD=28.5 PS=28.5
XRC2 rset2 vss vss sky130_fd_pr__res_high_po W=1.41 L=53.86
XMD2 odiode odiode vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=1 nf=2 AD=2.03 AS=4.06 PD=14.58 PS=29.16
* about 7 pF with the copies' gates. Its kT/C noise reaches out through the copies' gm, so the capacitor is
* large and the resistor short enough to settle within the 3 us that the start-up allows.
XRF2 odiode ogate vss sky130_fd_pr__res_high_po W=0.35 L=50
XCO vdd ogate vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=20 nf=2 AD=5.8 AS=11.6 PD=40.58 PS=81.16
XO1 out ogate vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=1 nf=2 AD=2.03 AS=4.06 PD=14.58 PS=29.16
XO2 out ogate vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=1 nf=2 AD=2.03 AS=4.06 PD=14.58 PS=29.16
XO3 out ogate vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=1 nf=2 AD=2.03 AS=4.06 PD=14.58 PS=29.16
XO4 out ogate vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=1 nf=2 AD=2.03 AS=4.06 PD=14.58 PS=29.16

* thermometer decoder
* onK is low, switching unit K on, while the code is K or more. With H = trim3 trim2 and L = trim1 trim0,
* code >= 4i + j is (H > i) or (H >= i and L >= j).
xl1 trim0 trim1 vss vss vdd vdd l1 sky130_fd_sc_hd__or2_1
xl3 trim0 trim1 vss vss vdd vdd l3 sky130_fd_sc_hd__and2_1
xh1 trim2 trim3 vss vss vdd vdd h1 sky130_fd_sc_hd__or2_1
xh3 trim2 trim3 vss vss vdd vdd h3 sky130_fd_sc_hd__and2_1
xt1 h1 l1 vss vss vdd vdd on1 sky130_fd_sc_hd__nor2_1
xt2 h1 trim1 vss vss vdd vdd on2 sky130_fd_sc_hd__nor2_1
xt3 h1 l3 vss vss vdd vdd on3 sky130_fd_sc_hd__nor2_1
xt4 trim2 trim3 vss vss vdd vdd on4 sky130_fd_sc_hd__nor2_1
xt5 h1 l1 trim3 vss vss vdd vdd on5 sky130_fd_sc_hd__a21oi_1
xt6 h1 trim1 trim3 vss vss vdd vdd on6 sky130_fd_sc_hd__a21oi_1
xt7 h1 l3 trim3 vss vss vdd vdd on7 sky130_fd_sc_hd__a21oi_1
xt8 trim3 vss vss vdd vdd on8 sky130_fd_sc_hd__inv_1
xt9 trim3 l1 h3 vss vss vdd vdd on9 sky130_fd_sc_hd__a21oi_1
xt10 trim3 trim1 h3 vss vss vdd vdd on10 sky130_fd_sc_hd__a21oi_1
xt11 trim3 l3 h3 vss vss vdd vdd on11 sky130_fd_sc_hd__a21oi_1
xt12 trim2 trim3 vss vss vdd vdd on12 sky130_fd_sc_hd__nand2_1
xt13 h3 l1 vss vss vdd vdd on13 sky130_fd_sc_hd__nand2_1
xt14 h3 trim1 vss vss vdd vdd on14 sky130_fd_sc_hd__nand2_1
xt15 h3 l3 vss vss vdd vdd on15 sky130_fd_sc_hd__nand2_1

* unary units
* 18.38/2 carries one eighth of the diode, about 3.7 uA (13.6 mV on out) at tt. Each step carries the
* mismatch of one unit. Switches are minimum length, since they sit in series with a current source.
XU1 s1 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS1 out on1 s1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU2 s2 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS2 out on2 s2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3 s3 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS3 out on3 s3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU4 s4 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS4 out on4 s4 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU5 s5 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS5 out on5 s5 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU6 s6 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS6 out on6 s6 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU7 s7 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS7 out on7 s7 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU8 s8 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS8 out on8 s8 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU9 s9 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS9 out on9 s9 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU10 s10 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS10 out on10 s10 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU11 s11 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS11 out on11 s11 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU12 s12 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS12 out on12 s12 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU13 s13 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS13 out on13 s13 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU14 s14 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS14 out on14 s14 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU15 s15 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XS15 out on15 s15 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* wire loads, estimated
Cw_ctl ctl vss 3f
Cw_rset rset vss 5f
Cw_rset2 rset2 vss 5f
Cw_pdiode pdiode vss 3f
Cw_odiode odiode vss 3f
Cw_ugate ugate vss 10f
Cw_ogate ogate vss 5f
Cw_out out vss 8f
.ends
