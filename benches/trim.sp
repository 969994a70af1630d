output level before and after the trim search, one mismatch sample
.include ../spice/afe.spice
.include ../spice/window_comparator.spice
.include fixture_pins.inc

.param code_nominal=6
ipd in 0 dc 0
vnominal nominal 0 {code_nominal}
rnominal nominal 0 1meg

.control
set levels = ( )
let code = 0
while code < 16
  alter et0 gain=code - 2*floor(code/2)
  alter et1 gain=floor(code/2) - 2*floor(code/4)
  alter et2 gain=floor(code/4) - 2*floor(code/8)
  alter et3 gain=floor(code/8)
  op
  let level = v(out)
  set levels = ( $levels $&level )
  let code = code + 1
end
let nominal = v(nominal)
compose level values $levels
let offset = level - 0.9
let best = 0
let index = 1
while index < 16
  if abs(offset[index]) < abs(offset[best])
    let best = index
  end
  let index = index + 1
end
let level_error_mv = 1e3*offset[best]
let untrimmed_error_mv = 1e3*offset[nominal]
let trim_code = best
print level_error_mv untrimmed_error_mv trim_code
.endc
