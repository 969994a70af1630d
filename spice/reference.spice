.subckt reference vref pg drive nbias vdd vss

* core mirror
* wide and long, so V_SG stays under 1.25 V at ss and -40 C, where the amplifier output has 0.2 V left
* above its tail, and the copy into vref sees little channel-length modulation at 0.18 V
XP1 a pg vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=4 nf=12 AD=13.92 AS=15.08 PD=102.96 PS=111.54
XP2 b pg vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=4 nf=12 AD=13.92 AS=15.08 PD=102.96 PS=111.54
XP3 vref pg vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=4 nf=12 AD=13.92 AS=15.08 PD=102.96 PS=111.54

* bipolars, one against 24
* The bases sit on bb, about 0.1 V up, with the ctat legs returned to it. That lifts a and b above the
* point where the nmos pair turns off at -40 C, and bb moves a and b together, so its noise stays common mode.
XQ1 vss bb a sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_9 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_17 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_18 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_19 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_20 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_21 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_22 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_23 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_24 vss bb e sky130_fd_pr__pnp_05v5_W3p40L3p40
XRB bb vss vss sky130_fd_pr__res_high_po W=0.35 L=21.36

* ptat leg, ctat legs and output
* Every resistor is a string of equal 0.35/21.36 segments, so the ratios hold at every corner. R0 is two
* segments, each ctat leg 14 (about 7 R0 for zero temperature drift with ln 24), and the output two, which
* puts vref near 0.18 V.
XR01 b r0_1 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XR02 r0_1 e vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRA1 a ra_1 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRA2 ra_1 ra_2 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRA3 ra_2 ra_3 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRA4 ra_3 ra_4 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRA5 ra_4 ra_5 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRA6 ra_5 ra_6 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRA7 ra_6 ra_7 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRA8 ra_7 ra_8 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRA9 ra_8 ra_9 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRA10 ra_9 ra_10 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRA11 ra_10 ra_11 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRA12 ra_11 ra_12 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRA13 ra_12 ra_13 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRA14 ra_13 bb vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRB1 b rb_1 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRB2 rb_1 rb_2 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRB3 rb_2 rb_3 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRB4 rb_3 rb_4 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRB5 rb_4 rb_5 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRB6 rb_5 rb_6 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRB7 rb_6 rb_7 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRB8 rb_7 rb_8 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRB9 rb_8 rb_9 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRB10 rb_9 rb_10 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRB11 rb_10 rb_11 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRB12 rb_11 rb_12 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRB13 rb_12 rb_13 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRB14 rb_13 bb vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRO1 vref ro_1 vss sky130_fd_pr__res_high_po W=0.35 L=21.36
XRO2 ro_1 vss vss sky130_fd_pr__res_high_po W=0.35 L=21.36

* amplifier
* pg and drive are joined in afe, and the ref_loop bench opens the loop between them. About 5 uA from
* nbias. The pair is large for low offset and flicker noise, because its input noise
* reaches vref amplified by 1.5 and the level carries vref.
XNT tail nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XNA da b tail vss sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 AD=2.32 AS=4.64 PD=17.16 PS=34.32
XNB drive a tail vss sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 AD=2.32 AS=4.64 PD=17.16 PS=34.32
XLA da da vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XLB drive da vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58
* about 6 pF of gate on pg, the dominant pole of the loop
XCP vdd pg vdd vdd sky130_fd_pr__pfet_01v8 W=70 L=10 nf=7 AD=10.15 AS=11.6 PD=73.9 PS=84.2

* start-up
* A half-size copy of the amplifier's load current against a 0.6 uA sink from nbias tells whether the pair conducts.
* While it does not, the core may rest at any low current with a and b equal, so the inverter turns on
* the pull-down on drive until the amplifier takes over.
XLS k da vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XNS k nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XIP kn k vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XIN kn k vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XNU drive kn vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* wire loads, estimated
Cw_a a vss 5f
Cw_b b vss 5f
Cw_bb bb vss 10f
Cw_pg pg vss 5f
Cw_drive drive vss 2f
Cw_vref vref vss 5f
.ends
