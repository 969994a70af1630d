input-referred noise of the front end at the trimmed level, estimate from .noise
.include ../spice/afe.spice
.include ../spice/window_comparator.spice
.include fixture_pins.inc
.options sparse

ipd in 0 dc 0 ac 1

.include trim_search.inc

.control
set wr_singlescale
set wr_vecnames
* each noise run leaves its integrated plot current and its density plot before it
alter ipd dc=0
noise v(out) ipd dec 20 1k 60meg
set total_dark = $curplot
setplot previous
wrdata density_dark.txt inoise_spectrum
alter ipd dc=40u
noise v(out) ipd dec 20 1k 60meg
set total_light = $curplot
setplot previous
wrdata density_light.txt inoise_spectrum
let irn_dark_na = {$total_dark}.inoise_total*1e9
let irn_light_na = {$total_light}.inoise_total*1e9
let irn_na = max(irn_dark_na, irn_light_na)
print irn_dark_na irn_light_na irn_na
.endc
