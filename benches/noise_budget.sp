input-referred noise of the front end by device, at the trimmed level
* The noise bench's circuit and sweep, with one summary point, so that ngspice keeps each device's integrated
* contribution. bioisolink.noise_budget sums them by block.
.include ../spice/afe.spice
.include ../spice/window_comparator.spice
.include fixture_pins.inc
.options sparse

ipd in 0 dc 0 ac 1

.include trim_search.inc

.control
alter ipd dc=0
noise v(out) ipd dec 20 1k 60meg 1
set total_dark = $curplot
print all > budget_dark.txt
alter ipd dc=40u
noise v(out) ipd dec 20 1k 60meg 1
set total_light = $curplot
print all > budget_light.txt
setplot const
let irn_dark_na = {$total_dark}.inoise_total*1e9
let irn_light_na = {$total_light}.inoise_total*1e9
print irn_dark_na irn_light_na
.endc
