* supply, reference and static pins of the front-end benches
vdd vdd 0 {vdd}
vsup sup 0 {vdd}
rsup sup 0 1meg
iref vdd iref 10u
.include trim_pins.inc
* bench's ideal decoder
.include thermometer.inc
xdec trim0 trim1 trim2 trim3 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd 0 thermometer

* injector pins
ej0 j0 0 vdd 0 0
ej1 j1 0 vdd 0 0
ej2 j2 0 vdd 0 0
rj0 j0 inj0 1k
rj1 j1 inj1 1k
rj2 j2 inj2 1k

* idle comparator load
vthm vm 0 0.97
vthh vh 0 0.935
rthm vm vthm 1k
rthh vh vthh 1k
rclk 0 clk 50
ren 0 en_hi 1k
xwc out vthm vthh clk en_hi data above vdd 0 window_comparator
cout out 0 30f

* photodiode
cpd in 0 1p
xafe in out mon mon_en iref inj0 inj1 inj2
+ u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd 0 afe
