trim dac wake after the bias current is lost and comes back, full code
.include ../spice/afe.spice
.include ../spice/window_comparator.spice

.param t_off=2u t_on=10u t_check=4u t_late=24u

* supply on, iref lost from t_off to t_on, as in a standby
vdd vdd 0 {vdd}
iref vdd iref dc 10u pwl(0 10u {t_off} 10u {t_off + 10n} 0 {t_on} 0 {t_on + 10n} 10u)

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

vtimes times 0 {t_on}
rtimes times 0 1meg
vtcheck tcheck 0 {t_on + t_check}
rtcheck tcheck 0 1meg
vtlate tlate 0 {t_on + t_late}
rtlate tlate 0 1meg

.control
op
let settled = v(out)
set settled = $&settled
let half = v(vdd)/2
set half = $&half
let on = v(times)
set on = $&on
let check = v(tcheck)
set check = $&check
let late = v(tlate)
set late = $&late
* past t_late, so that a measure at t_late never falls on the last point
let stop = $late + 100n
set stop = $&stop
tran 10n $stop 0 10n
meas tran out_check find v(out) at=$check
meas tran out_late find v(out) at=$late
meas tran byp_off find v(xafe.xdac.byp) at=$on
* the bypass must be back on while the bias is absent, and fall once after it returns
meas tran release when v(xafe.xdac.byp)=$half fall=1 from=$on
let wake_error_mv = 1e3*(out_check - $settled)
let late_error_mv = 1e3*(out_late - $settled)
let rearmed = byp_off gt $half
let release_us = 1e6*(release - $on)
print wake_error_mv late_error_mv rearmed release_us
.endc
