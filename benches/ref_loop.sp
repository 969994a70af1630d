reference loop margin, tian probe between the amplifier output and the mirror gates
.include ../spice/window_comparator.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* dark photodiode
ipd in 0 dc 0
cpd in 0 1p

* front end wired as in afe, with the reference loop opened between drive and pg
xbias iref nbias pbias vdd 0 bias_dist
xref vref pg drive nbias vdd 0 reference
xrgc in in n1 nbias pbias vdd 0 rgc_input
xmirror n1 n1 out nbias vdd 0 mirror_stage
xdac t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0
+ out rset rset vref pbias vdd 0 trim_dac
xinj 0 0 0 in nbias vdd 0 injector
xmon out mon 0 vdd 0 monitor
vi pg drive dc 0 ac 0
ii 0 drive dc 0 ac 0

* trim code 0 and idle comparator load
vt0 t0 0 0
vthm vm 0 0.97
vthh vh 0 0.935
rthm vm vthm 1k
rthh vh vthh 1k
rclk 0 clk 50
ren 0 en_hi 1k
xwc out vthm vthh clk en_hi data above vdd 0 window_comparator
cout out 0 30f
cpad mon 0 2p
rmeter mon 0 10meg

.control
alter vi acmag=1
ac dec 40 10 10e9
let tv = -v(drive)/v(pg)
set voltage_plot = $curplot
alter vi acmag=0
alter ii acmag=1
ac dec 40 10 10e9
alter ii acmag=0
let iw = -i(vi)
let ti = (1-iw)/iw
let loop_gain = ({$voltage_plot}.tv*ti-1)/({$voltage_plot}.tv+ti+2)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac dc_gain_db find gain_db at=10
meas ac crossover when gain_db=0 fall=1
meas ac phase find phase_deg when gain_db=0 fall=1
let pm_deg = 180 + phase
let crossover_mhz = crossover/1e6
print dc_gain_db crossover_mhz pm_deg
.endc
