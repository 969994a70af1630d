* tester's trim search through the monitor pin
* The tester holds the part dark and in reset, closes the monitor switch and reads mon with a dc meter at
* every code, keeps the code nearest 0.9 V and opens the switch again. The deck names the trim pin drivers
* et0 to et3 and the monitor enable driver emon, all voltage-controlled from vdd.
.control
alter emon gain=1
let best = 0
let best_error = 1e3
let code = 0
while code < 16
  alter et0 gain=code - 2*floor(code/2)
  alter et1 gain=floor(code/2) - 2*floor(code/4)
  alter et2 gain=floor(code/4) - 2*floor(code/8)
  alter et3 gain=floor(code/8)
  op
  let level_error = abs(v(mon) - 0.9)
  if level_error < best_error
    let best_error = level_error
    let best = code
  end
  let code = code + 1
end
let trim_code = best
let trim_residual_mv = 1e3*best_error
print trim_code trim_residual_mv
alter et0 gain=best - 2*floor(best/2)
alter et1 gain=floor(best/2) - 2*floor(best/4)
alter et2 gain=floor(best/4) - 2*floor(best/8)
alter et3 gain=floor(best/8)
alter emon gain=0

* operating point at the code found, with the switch open
op
.endc
