Self-test of the receiver logic in Icarus through d_cosim, on the front-end and window models
.include part.inc
.include case.inc

vdd vdd 0 {vdd}
iref vdd iref 10u
cpd in 0 1p
vthm vthm 0 {vthm}
vthh vthh 0 {vthh}

* trim code from the search
vt0 trim0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vt1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vt2 trim2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vt3 trim3 0 {vdd*floor(trim_code/8)}

* injector pins of the model, a dead bit tied low
einj0 pin_inj0 0 inj0 0 {inj0_wired}
einj1 pin_inj1 0 inj1 0 {inj1_wired}
einj2 pin_inj2 0 inj2 0 {inj2_wired}

n1 in out mon mon_en iref pin_inj0 pin_inj1 pin_inj2
+ u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd 0 afe
rmeter mon 0 10meg
n2 out vthm vthh en_hi data above vdd 0 window

* clock and tester pins
* rst_n, st and mon_en change half a cycle away from a rising clock edge.
vclk clk 0 pulse(0 {vdd} {t_period/2} {t_edge} {t_edge} {t_period/2 - t_edge} {t_period})
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release + t_edge} {vdd} {t_reset} {vdd} {t_reset + t_edge} 0
+ {t_reset_end} 0 {t_reset_end + t_edge} {vdd})
vst st 0 pwl(0 0 {t_start} 0 {t_start + t_edge} {vdd} {t_drop} {vdd} {t_drop + t_edge} 0)
vmon mon_en 0 pwl(0 0 {t_monitor} 0 {t_monitor + t_edge} {vdd})

* sequencer and trim decoder
* d_cosim lists each vector from its top bit down.
abridge [clk rst_n st mon_en data above trim3 trim2 trim1 trim0]
+ [clk_d rst_n_d st_d mon_en_d data_d above_d trim3_d trim2_d trim1_d trim0_d] adc
alogic [clk_d rst_n_d st_d mon_en_d data_d above_d trim3_d trim2_d trim1_d trim0_d]
+ [inj2_d inj1_d inj0_d en_hi_d st_done_d st_pass_d
+ u15_d u14_d u13_d u12_d u11_d u10_d u9_d u8_d u7_d u6_d u5_d u4_d u3_d u2_d u1_d] logic
adac [inj2_d inj1_d inj0_d en_hi_d st_done_d st_pass_d
+ u15_d u14_d u13_d u12_d u11_d u10_d u9_d u8_d u7_d u6_d u5_d u4_d u3_d u2_d u1_d]
+ [inj2 inj1 inj0 en_hi st_done st_pass u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1] dac
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic d_cosim simulation="ivlng" sim_args=["../seq_cosim.vvp"]
.model dac dac_bridge out_low=0 out_high={vdd} t_rise={t_edge} t_fall={t_edge}

.tran 100p {t_stop} 0 100p

.control
set num_threads=1
pre_osdi ../afe_model.osdi
pre_osdi ../window_model.osdi
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(rst_n) v(st) v(mon_en) v(inj0) v(inj1) v(inj2) v(en_hi) v(data) v(above) v(st_done) v(st_pass) v(out)
.endc
.end
