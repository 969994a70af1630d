dc transimpedance through the injector at code 4 against 40 uA of photocurrent, read at mon, at the trimmed level
.include ../spice/afe.spice
.include ../spice/window_comparator.spice
.include fixture_pins.inc

ipd in 0 dc 0

.include trim_search.inc

.control
* the tester's step: mon_en high, dc meter on mon at injector codes 0 and 4
* The meter must be 1 GOhm or more here. Above about 1 V the switch runs in weak inversion at 1.62 V and
* -40 C, and a 10 MOhm meter reads the step of code 4 16% low at slow_cold.
alter emon gain=1
alter rmeter 1e9
op
let dark = v(mon)
set dark = $&dark
alter ipd dc=40u
op
let lit = v(mon)
set lit = $&lit
alter ipd dc=0
alter ej2 gain=1
op
let zt_pd_ohm = ($lit - $dark)/40e-6
let zt_inj_ohm = (v(mon) - $dark)/40e-6
let zt_error_pct = 100*(zt_inj_ohm/zt_pd_ohm - 1)
print zt_pd_ohm zt_inj_ohm zt_error_pct
.endc
