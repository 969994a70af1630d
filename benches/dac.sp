trim dac span and steps at the output
.include ../spice/afe.spice
.include ../spice/window_comparator.spice
.include fixture_pins.inc

ipd in 0 dc 0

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
compose level values $levels
echo $levels > levels.txt
let steps = level[1,15] - level[0,14]
let span_mv = 1e3*(level[15] - level[0])
let step_max_mv = 1e3*maximum(steps)
let step_min_mv = 1e3*minimum(steps)
print span_mv step_max_mv step_min_mv
.endc
