start-up of the whole receiver from a supply ramp, against the trimmed operating point
.include ../spice/afe.spice
.include ../spice/window_comparator.spice
.include ../spice/rx_logic.spice
.include ../spice/receiver.spice

.param t_ramp=1u t_period=10n t_check=4u
.param t_clock={t_check - 20*t_period + t_period/2}
.param t_release={t_clock + 5*t_period + t_period/2}
.param t_stop={t_check + t_period}

* supply ramp, and the supply of the operating points of the search
vdd vdd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
iref vdd iref 10u

* dark photodiode
cpd pd 0 1p

* clock for the last 20 cycles before the check, 100 ps edges through 50 Ohm
vclk ck 0 dc 0 pulse(0 {vdd} {t_clock} 100p 100p {t_period/2 - 100p} {t_period})
rclk ck clk 50

* thresholds
vthm vm 0 0.97
vthh vh 0 0.935
rthm vm vthm 1k
rthh vh vthh 1k

* tester pins: reset held through the ramp and six rising clock edges, released mid-cycle
vrst rstp 0 dc 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd})
rrst rstp rst_n 1k
vst stp 0 0
rst stp st 1k

* trim pins and monitor pin
.include trim_pins.inc

* timing and supply for .control
vsup sup 0 {vdd}
vtclock tclock 0 {t_clock}
vtcheck tcheck 0 {t_check}
vtstop tstop 0 {t_stop}
rsup sup 0 1meg

xdut pd out mon mon_en iref vthm vthh clk trim0 trim1 trim2 trim3 st rst_n data st_done st_pass vdd 0 receiver
cout out 0 30f

.include trim_search.inc

.control
* operating point at the trim code
op
let out_op = v(out)
let nbias_op = v(xdut.xafe.nbias)
let pbias_op = v(xdut.xafe.pbias)
let half = v(sup)/2
let period = 10n
let t_level = v(tclock) + period*floor((v(tcheck) - v(tclock))/period) - 500p
let t_check = v(tcheck)
let t_dark = v(tclock) + period
let t_last = v(tstop)
set out_op = $&out_op
set nbias_op = $&nbias_op
set pbias_op = $&pbias_op
set half = $&half
set t_level = $&t_level
set t_check = $&t_check
set t_dark = $&t_dark
set t_last = $&t_last

* the run, from 0 V
* The clock starts late, so no latch decides through the ramp and most of the settling and the largest
* step can be 1 ns. Latch a decides right after the breakpoints of the clock edges, where the steps are
* short, and latch b stays idle.
save v(out) v(clk) v(data) v(xdut.xafe.nbias) v(xdut.xafe.pbias)
tran 100p $t_last 0 1n
meas tran out_check find v(out) at=$t_level
meas tran nbias_check find v(xdut.xafe.nbias) at=$t_check
meas tran pbias_check find v(xdut.xafe.pbias) at=$t_check
meas tran data_max max v(data) from=$t_dark to=$t_last
let level_error_mv = 1e3*(out_check - $out_op)
let nbias_error_mv = 1e3*(nbias_check - $nbias_op)
let pbias_error_mv = 1e3*(pbias_check - $pbias_op)
let settle_error_mv = max(abs(level_error_mv), max(abs(nbias_error_mv), abs(pbias_error_mv)))
let dark_low = data_max lt $half
print level_error_mv nbias_error_mv pbias_error_mv settle_error_mv dark_low
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out) v(clk) v(data) v(xdut.xafe.nbias) v(xdut.xafe.pbias)
.endc
