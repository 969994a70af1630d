input-referred noise of the front end, estimate from .noise
.include ../spice/afe.spice
.include ../spice/window_comparator.spice
.include fixture_pins.inc
.options sparse

ipd in 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
alter ipd dc=0
noise v(out) ipd dec 20 1k 60meg
setplot noise1
wrdata density_dark.txt inoise_spectrum
alter ipd dc=40u
noise v(out) ipd dec 20 1k 60meg
setplot noise3
wrdata density_light.txt inoise_spectrum
let irn_dark_na = noise2.inoise_total*1e9
let irn_light_na = noise4.inoise_total*1e9
let irn_na = max(irn_dark_na, irn_light_na)
print irn_dark_na irn_light_na irn_na
.endc
