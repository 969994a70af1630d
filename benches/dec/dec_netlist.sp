Thermometer decoder of the routed receiver logic at every trim code
.include kit.inc

vdd vdd 0 {vdd}

* sequencer in reset, clock low
vclk clk 0 0
vrst rst_n 0 0
vst st 0 0
vmon mon_en 0 0
vdata data 0 0
vabove above 0 0

* trim pins, stepped in .control
et0 trim0 0 vdd 0 0
et1 trim1 0 vdd 0 0
et2 trim2 0 vdd 0 0
et3 trim3 0 vdd 0 0

xlogic clk rst_n st mon_en data above trim0 trim1 trim2 trim3 inj0 inj1 inj2 en_hi st_done st_pass
+ u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd 0 rx_logic

.control
let code = 0
while code < 16
  alter et0 gain=code - 2*floor(code/2)
  alter et1 gain=floor(code/2) - 2*floor(code/4)
  alter et2 gain=floor(code/4) - 2*floor(code/8)
  alter et3 gain=floor(code/8)
  op
  echo decoder $&code $&u1 $&u2 $&u3 $&u4 $&u5 $&u6 $&u7 $&u8 $&u9 $&u10 $&u11 $&u12 $&u13 $&u14 $&u15
  let code = code + 1
end
.endc
.end
