dc transimpedance through the injector at code 4 against 40 uA of photocurrent, at the trimmed level
.include ../spice/afe.spice
.include ../spice/window_comparator.spice
.include fixture_pins.inc

ipd in 0 dc 0

.include trim_search.inc

.control
op
let dark = v(out)
set dark = $&dark
alter ipd dc=40u
op
let lit = v(out)
set lit = $&lit
alter ipd dc=0
alter ej2 gain=1
op
let zt_pd_ohm = ($lit - $dark)/40e-6
let zt_inj_ohm = (v(out) - $dark)/40e-6
let zt_error_pct = 100*(zt_inj_ohm/zt_pd_ohm - 1)
print zt_pd_ohm zt_inj_ohm zt_error_pct
.endc
