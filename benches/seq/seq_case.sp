Sequencer self-test in Icarus through d_cosim, on the front-end and window models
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

n1 in out mon mon_en iref pin_inj0 pin_inj1 pin_inj2 trim0 trim1 trim2 trim3 vdd 0 afe
rmeter mon 0 10meg
n2 out vthm vthh en_hi data above vdd 0 window

* clock and tester pins
* rst_n, st and mon_en change half a cycle away from a rising clock edge.
vclk clk 0 pulse(0 {vdd} {t_period/2} {t_edge} {t_edge} {t_period/2 - t_edge} {t_period})
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release + t_edge} {vdd} {t_reset} {vdd} {t_reset + t_edge} 0
+ {t_reset_end} 0 {t_reset_end + t_edge} {vdd})
vst st 0 pwl(0 0 {t_start} 0 {t_start + t_edge} {vdd} {t_drop} {vdd} {t_drop + t_edge} 0)
vmon mon_en 0 pwl(0 0 {t_monitor} 0 {t_monitor + t_edge} {vdd})

* sequencer
* d_cosim lists each vector from its top bit down.
abridge [clk rst_n st mon_en data above] [clk_d rst_n_d st_d mon_en_d data_d above_d] adc
aseq [clk_d rst_n_d st_d mon_en_d data_d above_d] [inj2_d inj1_d inj0_d en_hi_d st_done_d st_pass_d] sequencer
adac [inj2_d inj1_d inj0_d en_hi_d st_done_d st_pass_d] [inj2 inj1 inj0 en_hi st_done st_pass] dac
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2}
.model sequencer d_cosim simulation="ivlng" sim_args=["../seq_cosim.vvp"]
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
