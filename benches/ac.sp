transimpedance, bandwidth and peaking of the front end at the trimmed level
.include ../spice/afe.spice
.include ../spice/window_comparator.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* photodiode
ipd in 0 dc 0 ac 1
cpd in 0 1p

* trim pins and monitor pin
.include trim_pins.inc
* bench's ideal decoder
.include thermometer.inc
xdec trim0 trim1 trim2 trim3 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd 0 thermometer

* injector pins
vj0 j0 0 0
vj1 j1 0 0
vj2 j2 0 0
rj0 j0 inj0 1k
rj1 j1 inj1 1k
rj2 j2 inj2 1k
vthm vm 0 0.97
vthh vh 0 0.935
rthm vm vthm 1k
rthh vh vthh 1k
vclk ck 0 0
rclk ck clk 50
ven en 0 0
ren en en_hi 1k

xafe in out mon mon_en iref inj0 inj1 inj2
+ u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd 0 afe
xwc out vthm vthh clk en_hi data above vdd 0 window_comparator
cout out 0 30f

* operating-point replicas
* A drawn block is simulated as its extracted netlist, whose devices carry no schematic names. Each replica
* copies the terminal voltages of one signal-path device and reports its saturation voltage, and it draws
* its current from its own sources, not from the front end.
.subckt nfet_replica d g s b w=1 l=1 nf=1
egate rg 0 g s 1
edrain rd 0 d s 1
ebody rb 0 b s 1
xm rd rg 0 rb sky130_fd_pr__nfet_01v8 W={w} L={l} nf={nf}
.ends
.subckt pfet_replica d g s b w=1 l=1 nf=1
egate rg 0 g s 1
edrain rd 0 d s 1
ebody rb 0 b s 1
xm rd rg 0 rb sky130_fd_pr__pfet_01v8 W={w} L={l} nf={nf}
.ends
xrep1 xafe.xrgc.b in 0 0 nfet_replica w=36 l=0.25 nf=9
xrep2 xafe.xrgc.x xafe.xrgc.x xafe.xrgc.b xafe.xrgc.b nfet_replica w=90 l=0.15 nf=18
xrep3 xafe.n1 xafe.xrgc.x in in nfet_replica w=60 l=0.15 nf=15
xrep4 in xafe.nbias 0 0 nfet_replica w=16 l=1 nf=4
xrep6 xafe.xrgc.x xafe.pbias vdd vdd pfet_replica w=120 l=1 nf=24
xrep8 xafe.n1 xafe.xmirror.g vdd vdd pfet_replica w=16 l=0.5 nf=4
xrep9 out xafe.xmirror.g vdd vdd pfet_replica w=16 l=0.5 nf=4
xrep10 vdd xafe.n1 xafe.xmirror.g xafe.xmirror.g nfet_replica w=32 l=1 nf=8
xrep11 xafe.xmirror.g xafe.nbias 0 0 nfet_replica w=24 l=1 nf=6

.include trim_search.inc

.control
* accumulators in the constants plot, which outlasts the analyses
setplot const
set wr_singlescale
set wr_vecnames
let zt_worst = 1e3
let bw_worst = 1e12
let pk_worst = -1e3
let sat_min_mv = 1e3
let out_code7_v = 0
foreach current 0 40u
  alter ipd dc=$current
  ac dec 50 1e3 3e9
  let zt = vdb(out)
  if $current = 0
    wrdata zt_dark.txt zt
  else
    wrdata zt_light.txt zt
  end
  meas ac zt_lf find zt at=1e3
  meas ac zt_max max zt
  let floor3 = zt_lf - 3
  meas ac bw when zt=floor3 fall=1
  let pk = zt_max - zt_lf
  let zt_worst = min(zt_worst, zt_lf)
  let bw_worst = min(bw_worst, bw)
  let pk_worst = max(pk_worst, pk)
end
let zt_dbohm = zt_worst
let bw_mhz = bw_worst/1e6
let peaking_db = pk_worst
print zt_dbohm bw_mhz peaking_db

* bandwidth at the ends of the trim range, dark and at 40 uA, beside the figure at the code found
setplot const
let bw_ends = vector(2)
let bw_code = 1e12
foreach code 0 15
  alter et0 gain=$code - 2*floor($code/2)
  alter et1 gain=floor($code/2) - 2*floor($code/4)
  alter et2 gain=floor($code/4) - 2*floor($code/8)
  alter et3 gain=floor($code/8)
  let bw_code = 1e12
  foreach current 0 40u
    alter ipd dc=$current
    ac dec 50 1e3 3e9
    let zt = vdb(out)
    meas ac zt_lf find zt at=1e3
    let floor3 = zt_lf - 3
    meas ac bw when zt=floor3 fall=1
    let bw_code = min(bw_code, bw)
  end
  if $code = 0
    let bw_ends[0] = bw_code/1e6
  else
    let bw_ends[1] = bw_code/1e6
  end
end
let bw_code0_mhz = bw_ends[0]
let bw_code15_mhz = bw_ends[1]
let bw_code_change_pct = 100*(bw_code15_mhz/bw_code0_mhz - 1)
print bw_code0_mhz bw_code15_mhz bw_code_change_pct
alter et0 gain=best - 2*floor(best/2)
alter et1 gain=floor(best/2) - 2*floor(best/4)
alter et2 gain=floor(best/4) - 2*floor(best/8)
alter et3 gain=floor(best/8)

* saturation margins at injector code 7 and at 40 uA of light
alter ipd dc=0
op
let vsup = v(vdd)
foreach injecting 1 0
  if $injecting = 1
    alter ipd dc=0
    alter vj0 dc=vsup
    alter vj1 dc=vsup
    alter vj2 dc=vsup
  else
    alter ipd dc=40u
    alter vj0 dc=0
    alter vj1 dc=0
    alter vj2 dc=0
  end
  op
  let margin_m1 = v(xafe.xrgc.b)-@m.xrep1.xm.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_m2 = v(xafe.xrgc.x)-v(xafe.xrgc.b)-@m.xrep2.xm.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_m3 = v(xafe.n1)-v(in)-@m.xrep3.xm.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_m4 = v(in)-@m.xrep4.xm.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_m6 = v(vdd)-v(xafe.xrgc.x)-abs(@m.xrep6.xm.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_m8 = v(vdd)-v(xafe.n1)-abs(@m.xrep8.xm.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_m9 = v(vdd)-v(out)-abs(@m.xrep9.xm.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_m10 = v(vdd)-v(xafe.xmirror.g)-@m.xrep10.xm.msky130_fd_pr__nfet_01v8[vdsat]
  let margin_m11 = v(xafe.xmirror.g)-@m.xrep11.xm.msky130_fd_pr__nfet_01v8[vdsat]
  let sat_m1_mv = 1e3*margin_m1
  let sat_m2_mv = 1e3*margin_m2
  let sat_m3_mv = 1e3*margin_m3
  let sat_m4_mv = 1e3*margin_m4
  let sat_m6_mv = 1e3*margin_m6
  let sat_m8_mv = 1e3*margin_m8
  let sat_m9_mv = 1e3*margin_m9
  let sat_m10_mv = 1e3*margin_m10
  let sat_m11_mv = 1e3*margin_m11
  print sat_m1_mv sat_m2_mv sat_m3_mv sat_m4_mv sat_m6_mv sat_m8_mv sat_m9_mv sat_m10_mv sat_m11_mv
  let margins = vector(9)
  let margins[0] = sat_m1_mv
  let margins[1] = sat_m2_mv
  let margins[2] = sat_m3_mv
  let margins[3] = sat_m4_mv
  let margins[4] = sat_m6_mv
  let margins[5] = sat_m8_mv
  let margins[6] = sat_m9_mv
  let margins[7] = sat_m10_mv
  let margins[8] = sat_m11_mv
  let sat_min_mv = min(sat_min_mv, minimum(margins))
  if $injecting = 1
    let out_code7_v = v(out)
  end
end
print sat_min_mv out_code7_v
.endc
