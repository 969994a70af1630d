prbs7 at 100 Mb/s through the whole receiver, from the trimmed operating point
.include ../spice/afe.spice
.include ../spice/window_comparator.spice
.include ../spice/rx_logic.spice
.include ../spice/receiver.spice
.include prbs7.inc

.param vtrim={vdd}
.param t_release={t_start - 5*t_bit + t_phase + t_bit/2}

* supply, at the trim supply for the search and at {vdd} for the run
vdd vdd 0 {vtrim}
iref vdd iref 10u

* photodiode: 1 pF, and the prbs7 current source ipd of prbs7.inc
cpd pd 0 1p

* clock, 100 ps edges through 50 Ohm, first edges ten bits before the pattern
vclk ck 0 dc 0 pulse(0 {vdd} {t_start - 10*t_bit + t_phase} 100p 100p {t_bit/2 - 100p} {t_bit})
rclk ck clk 50

* thresholds follow 0.30 of any supply change after trim
vthm vm 0 {0.97 + 0.30*(vdd - vtrim)}
vthh vh 0 {0.935 + 0.30*(vdd - vtrim)}
rthm vm vthm 1k
rthh vh vthh 1k

* tester pins: reset held through the trim search and the first six rising clock edges, then idle
* Reset is released half a cycle away from a rising clock edge.
vst stp 0 0
rst stp st 1k
vrst rstp 0 dc 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd})
rrst rstp rst_n 1k

* trim pins and monitor pin
.include trim_pins.inc

* timing and supply for .control
vsup sup 0 {vdd}
vtstart tstart 0 {t_start}
vtend tend 0 {t_end}
rsup sup 0 1meg

* latch states in the dark
* Both NAND latches hold their state while their StrongARM precharges, so the operating point can leave
* them at a midpoint. The guess puts them where the dark receiver leaves them. Latch b never fires here.
.nodeset v(data)=0 v(xdut.above)=0

xdut pd out mon mon_en iref vthm vthh clk trim0 trim1 trim2 trim3 st rst_n data st_done st_pass vdd 0 receiver
cout out 0 30f

.include trim_search.inc

.control
let vcorner = v(sup)
let t_first = v(tstart)
let t_last = v(tend)
set vcorner = $&vcorner
set t_first = $&t_first
set t_last = $&t_last
alter vdd dc=vcorner

* the run, from the operating point at {vdd}
* The largest step stays at 100 ps. At 200 ps the trapezoidal steps ring across a latch decision.
save v(out) v(clk) v(data) v(xdut.xcomparator.xlatcha.ref) v(xdut.xcomparator.xlatcha.op) v(xdut.xcomparator.xlatcha.on) i(vdd) i(vclk) v(ck)
tran 50p $t_last 0 100p
meas tran supply_a avg i(vdd) from=$t_first to=$t_last
let clock_power = -v(ck)*i(vclk)
meas tran clock_w avg clock_power from=$t_first to=$t_last
let power_mw = (-supply_a*$vcorner + clock_w)*1e3
print power_mw
set wr_singlescale
set wr_vecnames
wrdata prbs.txt v(out) v(clk) v(data) v(xdut.xcomparator.xlatcha.ref) v(xdut.xcomparator.xlatcha.op) v(xdut.xcomparator.xlatcha.on)
.endc
