transimpedance, bandwidth and peaking of the front end
.include ../spice/afe.spice
.include ../spice/window_comparator.spice

.param code=6 iph_on=40u

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* photodiode
ipd in 0 dc 0 ac 1
cpd in 0 1p

* static pins through their drivers
vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
vj0 j0 0 0
vj1 j1 0 0
vj2 j2 0 0
rj0 j0 inj0 1k
rj1 j1 inj1 1k
rj2 j2 inj2 1k
vthm vm 0 0.97
vthh vh 0 1.085
rthm vm vthm 1k
rthh vh vthh 1k
vclk ck 0 0
rclk ck clk 50
ven en 0 0
ren en en_hi 1k

xafe in out iref inj0 inj1 inj2 trim0 trim1 trim2 trim3 vdd 0 afe
xwc out vthm vthh clk en_hi data above vdd 0 window_comparator
cout out 0 30f

.control
let zt_worst = 1e3
let bw_worst = 1e12
let pk_worst = -1e3
foreach current 0 40u
  alter ipd dc=$current
  ac dec 50 1e3 3e9
  let zt = vdb(out)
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

* saturation margins at injector code 7
alter ipd dc=0
alter vj0 dc=$&v(vdd)
op
let vsup = v(vdd)
alter vj0 dc=vsup
alter vj1 dc=vsup
alter vj2 dc=vsup
op
let sat_m3_mv = 1e3*(v(xafe.n1)-v(in)-@m.xafe.xrgc.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let sat_m6_mv = 1e3*(v(vdd)-v(xafe.xrgc.x)-abs(@m.xafe.xrgc.xm6.msky130_fd_pr__pfet_01v8[vdsat]))
* mirror_stage is simulated as extracted, where m8 and m9 are fingers under other names, so only their
* source-drain voltages can be printed
let vsd_m8_mv = 1e3*(v(vdd)-v(xafe.n1))
let vsd_m9_mv = 1e3*(v(vdd)-v(out))
let out_code7_v = v(out)
print sat_m3_mv sat_m6_mv vsd_m8_mv vsd_m9_mv out_code7_v
.endc
