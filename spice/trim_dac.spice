.subckt trim_dac u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 out rset sense vref pbias vdd vss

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
* 0.35 MOhm on the load's poly with the unit gates and XCU (about 7 pF): a corner near 60 kHz, so that the
* noise of the reference and the converter reaches out only below it. res_high_po and not the 2 kOhm/sq poly,
* whose body the kit models as a voltage-dependent source that ngspice counts as noiseless. The bypass settles
* the filter at start-up.
XRF pdiode ugate vss sky130_fd_pr__res_high_po W=0.35 L=350
XB1 pdiode byp ugate vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 AD=0.12 AS=0.12 PD=1.42 PS=1.42
* its kT/C reaches out through the units' gm, so the gate node carries a MOS cap
XCU vdd ugate vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=20 nf=2 AD=5.8 AS=11.6 PD=40.58 PS=81.16

* offset leg
* A second follower at the current density of the first puts vref on a second set resistor, and four
* copies of its diode give the fixed part of the level, about 65 uA at tt. Each copy is 14/1, small enough
* to keep its drain off out, and the leg runs at a quarter of the output current.
XMF2 odiode ctl rset2 vss sky130_fd_pr__nfet_01v8 W=25 L=0.5 nf=5 AD=4.35 AS=4.35 PD=28.5 PS=28.5
XRC2 rset2 vss vss sky130_fd_pr__res_high_po W=1.41 L=53.86
XMD2 odiode odiode vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=1 nf=2 AD=2.03 AS=4.06 PD=14.58 PS=29.16
* about 10 pF with the copies' gates and a corner near 40 kHz. Its kT/C and the converter's noise reach out
* through the four copies' gm, the largest in the DAC, so this node carries two MOS caps.
XRF2 odiode ogate vss sky130_fd_pr__res_high_po W=0.35 L=390
XB2 odiode byp ogate vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 nf=1 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XCO vdd ogate vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=20 nf=2 AD=5.8 AS=11.6 PD=40.58 PS=81.16
XCO2 vdd ogate vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=20 nf=2 AD=5.8 AS=11.6 PD=40.58 PS=81.16
XO1 out ogate vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=1 nf=2 AD=2.03 AS=4.06 PD=14.58 PS=29.16
XO2 out ogate vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=1 nf=2 AD=2.03 AS=4.06 PD=14.58 PS=29.16
XO3 out ogate vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=1 nf=2 AD=2.03 AS=4.06 PD=14.58 PS=29.16
XO4 out ogate vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=1 nf=2 AD=2.03 AS=4.06 PD=14.58 PS=29.16

* filter bypass
* byp is high, and XB1 and XB2 short the filters, until a timer has run 8 to 12 us with the bias present and
* the converter's current within its window. pbias copies about 0.2 uA into the diode XNS. XNP pulls nob down
* with about 30 times that against the weak pull-up XPU1 to XPU4, so nob is high only while the bias is absent.
* XPC1 and XPC2 copy the converter's current (about 0.6 uA) against 0.3 and 1 uA from XNS, so lf is high
* while the converter runs under about half its current (a supply dip, a reference that has not started or has
* collapsed) and hf while it runs over about 1.6 times (a reference that overshoots as it restarts). Any of
* the three empties the timer's capacitor through XND, XNL2 or XNH2. While all three are low, XPT charges it
* with about 0.2 uA, and the Schmitt trigger drops byp as it passes its upper threshold.
XPS nd pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XNS nd nd vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XNP nob nd vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XPU1 nob vss pu1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XPU2 pu1 vss pu2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XPU3 pu2 vss pu3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XPU4 pu3 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 AD=0.12 AS=0.12 PD=1.42 PS=1.42
XND t nob vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* converter current window
XPC1 cl pdiode vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNL cl nd vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=4 nf=1 AD=0.44 AS=0.44 PD=3.58 PS=3.58
XLP lf cl vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XLN lf cl vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XNL2 t lf vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XPC2 ch pdiode vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNH ch nd vss vss sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 AD=1.45 AS=1.45 PD=10.58 PS=10.58
XHP chn ch vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XHN chn ch vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XHP2 hf chn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XHN2 hf chn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XNH2 t hf vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* timer
XPT t pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XCT t vss sky130_fd_pr__cap_mim_m3_1 W=26 L=26
* hysteresis, so that supply ripple can't make byp chatter as t crosses
XSP1 sp t vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XSP2 byp t sp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XSP3 vss byp sp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XSN1 sn t vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XSN2 byp t sn vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XSN3 vdd byp sn vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* cascode bias of the steering pairs
* A third follower sinks 2 vref/(8 Rset)-ish, about 7 uA, through RCAS and the diode DC, a twice-wide copy of a
* cascode. RCAS is above DC, so DC's source sits where the cascodes' sources must sit, about X = vref RCAS/RC3
* = 0.3 V under vdd, with the same body effect: the units keep X for their saturation, and a cascode stays
* saturated while out is below vdd - X less its small overdrive. Low threshold, so that vcas stays above the
* follower's source at ss, 1.62 V and -40 C.
XMF3 vcas ctl rset3 vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 AD=1.45 AS=2.9 PD=10.58 PS=21.16
XRC3 rset3 vss vss sky130_fd_pr__res_high_po W=0.35 L=27.5
XRCAS vdd pcas vss sky130_fd_pr__res_high_po W=0.35 L=45
XDC vcas vcas pcas vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* unary units
* 18.38/2 carries one eighth of the diode, about 3.7 uA (13.6 mV on out) at tt. Each step carries the mismatch
* of one unit. Each unit is steered between out and vss by a pair that stays saturated: the cascode K to out,
* on vcas, and the dump D to vss, whose gate is the unit's enable. An enable low turns D on and pulls the
* unit's drain far under vcas, which cuts K off; an enable high turns D off and the current leaves through K.
* Only K's drain sits on out, at every code, so the bandwidth does not follow the code, and the supply
* current is the same at every code.
XU1 d1 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XK1 out vcas d1 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD1 vss u1 d1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU2 d2 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XK2 out vcas d2 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD2 vss u2 d2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU3 d3 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XK3 out vcas d3 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD3 vss u3 d3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU4 d4 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XK4 out vcas d4 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD4 vss u4 d4 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU5 d5 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XK5 out vcas d5 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD5 vss u5 d5 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU6 d6 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XK6 out vcas d6 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD6 vss u6 d6 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU7 d7 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XK7 out vcas d7 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD7 vss u7 d7 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU8 d8 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XK8 out vcas d8 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD8 vss u8 d8 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU9 d9 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XK9 out vcas d9 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD9 vss u9 d9 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU10 d10 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XK10 out vcas d10 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD10 vss u10 d10 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU11 d11 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XK11 out vcas d11 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD11 vss u11 d11 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU12 d12 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XK12 out vcas d12 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD12 vss u12 d12 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU13 d13 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XK13 out vcas d13 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD13 vss u13 d13 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU14 d14 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XK14 out vcas d14 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD14 vss u14 d14 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XU15 d15 ugate vdd vdd sky130_fd_pr__pfet_01v8 W=18.38 L=2 nf=1 AD=5.33 AS=5.33 PD=37.34 PS=37.34
XK15 out vcas d15 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD15 vss u15 d15 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* wire loads, estimated
Cw_ctl ctl vss 3f
Cw_rset rset vss 5f
Cw_rset2 rset2 vss 5f
Cw_rset3 rset3 vss 2f
Cw_pdiode pdiode vss 3f
Cw_odiode odiode vss 3f
Cw_ugate ugate vss 15f
Cw_ogate ogate vss 5f
Cw_vcas vcas vss 10f
Cw_t t vss 2f
Cw_byp byp vss 3f
Cw_cl cl vss 2f
Cw_ch ch vss 2f
Cw_out out vss 8f
.ends
