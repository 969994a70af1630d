trim dac after a short loss of the bias current and after a supply dip, full code
.include ../spice/afe.spice
.include ../spice/window_comparator.spice

.param t_loss=2u t_back=4.5u t_dip=40u t_rise=43.1u t_check=4u

* iref lost for 2.5 us, too short for the bias copy to fall, then the supply down to 1.0 V for 3 us
vdd vdd 0 dc {vdd} pwl(0 {vdd} {t_dip} {vdd} {t_dip + 100n} 1.0 {t_rise - 100n} 1.0 {t_rise} {vdd})
iref vdd iref dc 10u pwl(0 10u {t_loss} 10u {t_loss + 10n} 0 {t_back} 0 {t_back + 10n} 10u)

* trim code 15, injector off, dark photodiode
et0 t0 0 vdd 0 1
rt0 t0 trim 1k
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
vthh vh 0 0.935
rthm vm vthm 1k
rthh vh vthh 1k
rclk 0 clk 50
ren 0 en_hi 1k
xwc out vthm vthh clk en_hi data above vdd 0 window_comparator
cout out 0 30f

vtloss tloss 0 {t_back + t_check}
rtloss tloss 0 1meg
vtdip tdip 0 {t_rise + t_check}
rtdip tdip 0 1meg

.control
op
let settled = v(out)
set settled = $&settled
let check_loss = v(tloss)
set check_loss = $&check_loss
let check_dip = v(tdip)
set check_dip = $&check_dip
let stop = $check_dip + 100n
set stop = $&stop
tran 10n $stop 0 10n
meas tran out_loss find v(out) at=$check_loss
meas tran out_dip find v(out) at=$check_dip
let loss_error_mv = 1e3*(out_loss - $settled)
let dip_error_mv = 1e3*(out_dip - $settled)
print loss_error_mv dip_error_mv
.endc
