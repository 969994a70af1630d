regulated-cascode loop margin at the trimmed level, tian probe between sense and in
.include ../spice/window_comparator.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* photodiode, with a dc photocurrent for the operating point
ipd in 0 dc 0
cpd in 0 1p

* front end wired as in afe, with the rgc loop opened at the booster gate
xbias iref nbias pbias vdd 0 bias_dist
xrgc in sense n1 nbias pbias vdd 0 rgc_input
xmirror n1 n1 out nbias vdd 0 mirror_stage
xref vref pg pg nbias vdd 0 reference
xdac u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ out rset rset vref pbias vdd 0 trim_dac
xmon out mon mon_en vdd 0 monitor
xinj 0 0 0 in nbias vdd 0 injector
vi sense in dc 0 ac 0
ii 0 in dc 0 ac 0

* trim pins and monitor pin
.include trim_pins.inc
* bench's ideal decoder
.include thermometer.inc
xdec trim0 trim1 trim2 trim3 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd 0 thermometer

* idle comparator load
vthm vm 0 0.97
vthh vh 0 0.935
rthm vm vthm 1k
rthh vh vthh 1k
rclk 0 clk 50
ren 0 en_hi 1k
xwc out vthm vthh clk en_hi data above vdd 0 window_comparator
cout out 0 30f

.include trim_search.inc

.control
* accumulators in the constants plot, which outlasts the analyses
setplot const
let pm_worst = 180
let gain_worst = 1e3
alter ipd dc=0
alter vi acmag=1
ac dec 40 1e5 20e9
set voltage_plot = $curplot
alter vi acmag=0
alter ii acmag=1
ac dec 40 1e5 20e9
alter ii acmag=0
let tv = -{$voltage_plot}.v(in)/{$voltage_plot}.v(sense)
let iw = -i(vi)
let ti = (1-iw)/iw
let loop_gain = (tv*ti-1)/(tv+ti+2)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac dc_gain_db_rgc0 find gain_db at=1e5
let gain_worst = min(gain_worst, dc_gain_db_rgc0)
meas ac peak_db_rgc0 max gain_db
if peak_db_rgc0 > 0
  meas ac crossover_rgc0 when gain_db=0 fall=1
  meas ac phase_rgc0 find phase_deg when gain_db=0 fall=1
  let margin_rgc0 = 180 + phase_rgc0
else
  let margin_rgc0 = 180
end
let pm_worst = min(pm_worst, margin_rgc0)
alter ipd dc=40u
alter vi acmag=1
ac dec 40 1e5 20e9
set voltage_plot = $curplot
alter vi acmag=0
alter ii acmag=1
ac dec 40 1e5 20e9
alter ii acmag=0
let tv = -{$voltage_plot}.v(in)/{$voltage_plot}.v(sense)
let iw = -i(vi)
let ti = (1-iw)/iw
let loop_gain = (tv*ti-1)/(tv+ti+2)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac dc_gain_db_rgc40 find gain_db at=1e5
let gain_worst = min(gain_worst, dc_gain_db_rgc40)
meas ac peak_db_rgc40 max gain_db
if peak_db_rgc40 > 0
  meas ac crossover_rgc40 when gain_db=0 fall=1
  meas ac phase_rgc40 find phase_deg when gain_db=0 fall=1
  let margin_rgc40 = 180 + phase_rgc40
else
  let margin_rgc40 = 180
end
let pm_worst = min(pm_worst, margin_rgc40)
let pm_deg = pm_worst
let dc_gain_db = gain_worst
print pm_deg dc_gain_db
.endc
