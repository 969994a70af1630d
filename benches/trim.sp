output level before and after the trim search, one mismatch sample
.include ../spice/afe.spice
.include ../spice/window_comparator.spice
.include fixture_pins.inc

.param code_nominal=7
ipd in 0 dc 0
vnominal nominal 0 {code_nominal}
rnominal nominal 0 1meg

.include trim_search.inc

.control
let level_error_mv = 1e3*(v(out) - 0.9)
print level_error_mv
let nominal = v(nominal)
alter et0 gain=nominal - 2*floor(nominal/2)
alter et1 gain=floor(nominal/2) - 2*floor(nominal/4)
alter et2 gain=floor(nominal/4) - 2*floor(nominal/8)
alter et3 gain=floor(nominal/8)
op
let untrimmed_error_mv = 1e3*(v(out) - 0.9)
print untrimmed_error_mv
.endc
