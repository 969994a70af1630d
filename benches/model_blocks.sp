* block runs for the front-end model
.include thermometer.inc

.param ipd_dc=0 ibias_guess=40u

* supply and references
vdd vdd 0 {vdd}
irefr vdd irefr 10u
irefm vdd irefm 10u

* input stage, n1 held at the mirror's own level
xbiasr irefr nbiasr pbiasr vdd 0 bias_dist
ipd in 0 dc {ipd_dc} ac 0
cpd in 0 1p
xrgc in in n1r nbiasr pbiasr vdd 0 rgc_input
vj0 j0 0 0
vj1 j1 0 0
vj2 j2 0 0
rj0 j0 inj0 1k
rj1 j1 inj1 1k
rj2 j2 inj2 1k
xinj inj0 inj1 inj2 in nbiasr vdd 0 injector
vn1 n1r 0 dc {vdd-0.8} ac 0

* mirror stage and load, fed by the current of M3 and loaded by the output capacitance of the input stage
xbiasm irefm nbiasm pbiasm vdd 0 bias_dist
in1 n1m 0 dc {ibias_guess + ipd_dc} ac 0
cn1 n1m 0 1f
xmirror n1m n1m out nbiasm vdd 0 mirror_stage
vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
xrefm vrefm pgm pgm nbiasm vdd 0 reference
xdecoder trim0 trim1 trim2 trim3 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd 0 thermometer
xdac u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ out rset rset vrefm pbiasm vdd 0 trim_dac
xmon out mon 0 vdd 0 monitor
rmeter mon 0 10meg
iout 0 out dc 0 ac 0
vthm vm 0 0.97
vthh vh 0 0.935
rthm vm vthm 1k
rthh vh vthh 1k
rclk 0 clk 50
ren 0 en_hi 1k
xwc out vthm vthh clk en_hi data above vdd 0 window_comparator
cout out 0 30f

* comparator input alone, for its capacitance
vwc wcin 0 dc 0.9 ac 0
xwcl wcin vthml vthhl 0 0 datal abovel vdd 0 window_comparator
vthml vthml 0 0.97
vthhl vthhl 0 0.935

.control
set wr_singlescale
set wr_vecnames

* scalars live in the const plot, so that they outlast each analysis
let vsup = 0
let vhigh = 0
let i3 = 0
let vn = 0
let v_in = 0
let i_bias = 0
let i3_code4 = 0
let level_code0 = 0
let level_code15 = 0
let level_code0_high = 0
let c_n1 = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let b_n1_at = 0
op
let vsup = v(vdd)
let vhigh = 1.05*vsup

* operating points
* n1 of the input stage is held where the mirror puts it, and the mirror carries the current of M3
foreach current 0 40u
  alter ipd dc=$current
  if $current = 0
    set admittance = admittance_dark.txt
    set output = output_dark.txt
    set gain = gain_dark.txt
  else
    set admittance = admittance_light.txt
    set output = output_light.txt
    set gain = gain_light.txt
  end
  foreach step 1 2 3
    op
    let i3 = -i(vn1)
    alter in1 dc=i3
    op
    let vn = v(n1m)
    alter vn1 dc=vn
  end
  op
  if $current = 0
    let v_in = v(in)
    let i_bias = -i(vn1)

    * injector unit and levels against code and supply
    alter vj2 dc=vsup
    op
    let i3_code4 = -i(vn1)
    alter vj2 dc=0
    let bit0 = v(t0)
    let bit1 = v(t1)
    let bit2 = v(t2)
    let bit3 = v(t3)
    alter vt0 dc=0
    alter vt1 dc=0
    alter vt2 dc=0
    alter vt3 dc=0
    op
    let level_code0 = v(out)
    alter vt0 dc=vsup
    alter vt1 dc=vsup
    alter vt2 dc=vsup
    alter vt3 dc=vsup
    op
    let level_code15 = v(out)
    alter vt0 dc=0
    alter vt1 dc=0
    alter vt2 dc=0
    alter vt3 dc=0
    alter vdd dc=vhigh
    op
    let level_code0_high = v(out)
    alter vdd dc=vsup
    alter vt0 dc=bit0
    alter vt1 dc=bit1
    alter vt2 dc=bit2
    alter vt3 dc=bit3
    wrdata levels.txt vsup vhigh v_in i_bias i3_code4 level_code0 level_code15 level_code0_high
  end

  * output admittance of the input stage, load of the comparator, output impedance of the mirror stage
  alter vn1 acmag=1
  alter vwc acmag=1
  ac dec 40 1e3 3e9
  alter vn1 acmag=0
  alter vwc acmag=0
  let y_n1 = -i(vn1)
  let y_wc = -i(vwc)
  wrdata $admittance y_n1 y_wc
  let b_n1 = imag(y_n1)
  meas ac b_n1_at find b_n1 at=100e6
  let c_n1 = b_n1_at/(2*pi*100e6)
  alter cn1 c=c_n1
  alter iout acmag=1
  ac dec 40 1e3 3e9
  alter iout acmag=0
  let z_out = v(out)
  wrdata $output z_out

  * current gain and input impedance of the input stage, transimpedance of the mirror stage
  alter ipd acmag=1
  alter in1 acmag=1
  ac dec 40 1e3 3e9
  alter ipd acmag=0
  alter in1 acmag=0
  let z_in = v(in)
  let h_in = -i(vn1)
  let z_m = v(out)
  let z_n1 = v(n1m)
  wrdata $gain z_in h_in z_m z_n1
end
.endc
