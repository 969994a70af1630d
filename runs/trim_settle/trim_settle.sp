dark level after a trim code step from 0 to 15 and back
.include ../../spice/afe.spice
.include ../../spice/window_comparator.spice

.param t_up=0.5u t_down=20.5u t_stop=40.5u

vdd vdd 0 {vdd}
iref vdd iref 10u

* every unit enable steps together through a 1k driver with 1 ns edges, code 0 to 15 and back
vt t 0 dc 0 pwl(0 0 {t_up} 0 {t_up + 1n} {vdd} {t_down} {vdd} {t_down + 1n} 0)
rt t trim 1k
ej0 j0 0 vdd 0 0
rj0 j0 inj 1k
ipd in 0 dc 0
cpd in 0 1p
xafe in out mon 0 iref inj inj inj
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim vdd 0 afe
cpad mon 0 2p
rmeter mon 0 10meg

* idle comparator load
vthm vm 0 0.97
vthh vh 0 1.085
rthm vm vthm 1k
rthh vh vthh 1k
rclk 0 clk 50
ren 0 en_hi 1k
xwc out vthm vthh clk en_hi data above vdd 0 window_comparator
cout out 0 30f


.control
save v(out)
tran 2n 40.5u
meas tran level_low find v(out) at=0.49u
meas tran level_high find v(out) at=20.49u
meas tran level_end find v(out) at=40.49u
let band = 1e-3
let high_lo = level_high - band
let high_hi = level_high + band
let low_lo = level_end - band
let low_hi = level_end + band
* last time out lies outside 1 mV of its final level after each step
meas tran rise_last when v(out)=high_lo cross=last from=0.5u to=20.5u
meas tran fall_last when v(out)=low_hi cross=last from=20.5u to=40.5u
let settle_up_ns = 1e9*(rise_last - 0.5u)
let settle_down_ns = 1e9*(fall_last - 20.5u)
let step_mv = 1e3*(level_high - level_low)
print step_mv settle_up_ns settle_down_ns
.endc
