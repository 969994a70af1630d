* supply, reference and static pins of the front-end benches
vdd vdd 0 {vdd}
vsup sup 0 {vdd}
rsup sup 0 1meg
iref vdd iref 10u
et0 t0 0 vdd 0 0
et1 t1 0 vdd 0 0
et2 t2 0 vdd 0 0
et3 t3 0 vdd 0 0
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
ej0 j0 0 vdd 0 0
ej1 j1 0 vdd 0 0
ej2 j2 0 vdd 0 0
rj0 j0 inj0 1k
rj1 j1 inj1 1k
rj2 j2 inj2 1k

* monitor pin: tester's pad and dc meter, switch open
emon men 0 vdd 0 0
rmon men mon_en 1k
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

* photodiode
cpd in 0 1p
xafe in out mon mon_en iref inj0 inj1 inj2 trim0 trim1 trim2 trim3 vdd 0 afe
