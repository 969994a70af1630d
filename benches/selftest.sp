self-test of the whole receiver from the st pin, from the trimmed operating point
.include ../spice/afe.spice
.include ../spice/window_comparator.spice
.include ../spice/rx_logic.spice
.include ../spice/receiver.spice

.param vtrim={vdd} t_period=10n
.param t_clock=5n
.param t_release={t_clock + 5*t_period + t_period/2}
.param t_start={t_release + 3*t_period}
.param t_stop={t_start + 70*t_period}

* supply, at the trim supply for the search and at {vdd} for the run
vdd vdd 0 {vtrim}
iref vdd iref 10u

* dark photodiode
cpd pd 0 1p

* clock, 100 ps edges through 50 Ohm
vclk ck 0 dc 0 pulse(0 {vdd} {t_clock} 100p 100p {t_period/2 - 100p} {t_period})
rclk ck clk 50

* thresholds follow 0.30 of any supply change after trim
vthm vm 0 {0.97 + 0.30*(vdd - vtrim)}
vthh vh 0 {0.935 + 0.30*(vdd - vtrim)}
rthm vm vthm 1k
rthh vh vthh 1k

* tester pins
* Reset is held through the trim search and the first six rising clock edges, and released half a cycle away
* from a rising clock edge. st also changes mid-cycle.
vrst rstp 0 dc 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd})
rrst rstp rst_n 1k
vst stp 0 dc 0 pwl(0 0 {t_start} 0 {t_start + 100p} {vdd})
rst stp st 1k

* trim pins and monitor pin
.include trim_pins.inc

* timing and supply for .control
vsup sup 0 {vdd}
vtstop tstop 0 {t_stop}
rsup sup 0 1meg

* latch states in the dark
* Both NAND latches hold their state while their StrongARM precharges, so the operating point can leave
* them at a midpoint. The guess puts them where the dark receiver leaves them.
.nodeset v(data)=0 v(xdut.above)=0

xdut pd out mon mon_en iref vthm vthh clk trim0 trim1 trim2 trim3 st rst_n data st_done st_pass vdd 0 receiver
cout out 0 30f

.include trim_search.inc

.control
let vcorner = v(sup)
let half = v(sup)/2
let t_last = v(tstop)
let t_end = t_last - 1n
set half = $&half
set t_last = $&t_last
set t_end = $&t_end
alter vdd dc=vcorner

* the run, from the operating point at {vdd}
* Keep the largest step at 100 ps. With 200 ps the trapezoidal steps ring across the decision of latch b,
* which then reads above high at slow_cold with out 27 mV under vthh.
save v(st_done) v(st_pass) v(clk) v(xdut.xcomparator.clk_hi) v(out) v(xdut.xcomparator.xlatcha.ref) v(xdut.xcomparator.xlatchb.ref) v(xdut.inj0) v(xdut.inj1) v(xdut.inj2)
tran 100p $t_last 0 100p
meas tran done_level find v(st_done) at=$t_end
meas tran pass_level find v(st_pass) at=$t_end
let done = done_level gt $half
let pass = done * (pass_level gt $half)
print done
print pass
if done > 0
  meas tran t_done when v(st_done)=$half rise=1
  let done_us = t_done*1e6
  print done_us
end
set wr_singlescale
set wr_vecnames
wrdata selftest.txt v(clk) v(xdut.xcomparator.clk_hi) v(out) v(xdut.xcomparator.xlatcha.ref) v(xdut.xcomparator.xlatchb.ref) v(xdut.inj0) v(xdut.inj1) v(xdut.inj2)
.endc
