trim dac converter start from a supply ramp, full code
.include ../spice/afe.spice
.include ../spice/window_comparator.spice

.param t_ramp=1u t_check=4u t_late=24u

* supply ramp as in the prbs bench
vdd vdd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
iref vdd iref 10u

* trim code 15, injector off, dark photodiode
et0 t0 0 vdd 0 1
rt0 t0 trim 1k
ej0 j0 0 vdd 0 0
rj0 j0 inj 1k
ipd in 0 dc 0
cpd in 0 1p
xafe in out mon 0 iref inj inj inj
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim vdd 0 afe
cpad mon 0 2p
rmeter mon 0 10meg

* idle comparator load
vthm vm 0 0.97
vthh vh 0 0.935
rthm vm vthm 1k
rthh vh vthh 1k
rclk 0 clk 50
ren 0 en_hi 1k
xwc out vthm vthh clk en_hi data above vdd 0 window_comparator
cout out 0 30f

vtcheck tcheck 0 {t_check}
rtcheck tcheck 0 1meg
vtlate tlate 0 {t_late}
rtlate tlate 0 1meg

.control
op
let settled = v(out)
let vref_settled = v(xafe.vref)
set settled = $&settled
set vref_settled = $&vref_settled
let half = v(vdd)/2
set half = $&half
let check = v(tcheck)
set check = $&check
let late = v(tlate)
set late = $&late
* past t_late, so that a measure at t_late never falls on the last point
let stop = $late + 100n
set stop = $&stop
tran 10n $stop 0 10n
meas tran out_check find v(out) at=$check
meas tran rset_check find v(xafe.rset) at=$check
meas tran out_late find v(out) at=$late
* the filter bypass rises with the supply and falls once, at its release
meas tran release when v(xafe.xdac.byp)=$half fall=1
let start_error_mv = 1e3*(out_check - $settled)
let rset_error_mv = 1e3*(rset_check - $vref_settled)
let late_error_mv = 1e3*(out_late - $settled)
let release_us = 1e6*release
print start_error_mv rset_error_mv late_error_mv release_us
.endc
