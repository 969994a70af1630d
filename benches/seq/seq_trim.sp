Dark level of the front-end model at every trim code, read at the monitor pin
.include part.inc
.include thermometer.inc

vdd vdd 0 {vdd}
iref vdd iref 10u
cpd in 0 1p
vinj inj 0 0

* trim pins, stepped in .control, and the bench's decoder
et0 trim0 0 vdd 0 0
et1 trim1 0 vdd 0 0
et2 trim2 0 vdd 0 0
et3 trim3 0 vdd 0 0
xdecoder trim0 trim1 trim2 trim3 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd 0 thermometer

* monitor switch closed, dc meter on mon
emon mon_en 0 vdd 0 1
rmeter mon 0 10meg

n1 in out mon mon_en iref inj inj inj u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd 0 afe

.control
set num_threads=1
pre_osdi ../afe_model.osdi
let code = 0
while code < 16
  alter et0 gain=code - 2*floor(code/2)
  alter et1 gain=floor(code/2) - 2*floor(code/4)
  alter et2 gain=floor(code/4) - 2*floor(code/8)
  alter et3 gain=floor(code/8)
  op
  let level = v(mon)
  echo trim_level $&code $&level
  let code = code + 1
end
.endc
.end
