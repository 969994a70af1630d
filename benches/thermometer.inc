* ideal thermometer decoder of the front-end benches
* uK is high while the code on trim0 to trim3 (each bit high above vdd/2) is K or more. The receiver's
* benches decode through the routed logic instead, and the decoder bench checks that netlist at every code.
.subckt thermometer trim0 trim1 trim2 trim3 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd vss
bcode code vss v = u(v(trim0,vss) - v(vdd,vss)/2) + 2*u(v(trim1,vss) - v(vdd,vss)/2)
+ + 4*u(v(trim2,vss) - v(vdd,vss)/2) + 8*u(v(trim3,vss) - v(vdd,vss)/2)
bu1 u1 vss v = v(vdd,vss)*u(v(code,vss) - 0.5)
bu2 u2 vss v = v(vdd,vss)*u(v(code,vss) - 1.5)
bu3 u3 vss v = v(vdd,vss)*u(v(code,vss) - 2.5)
bu4 u4 vss v = v(vdd,vss)*u(v(code,vss) - 3.5)
bu5 u5 vss v = v(vdd,vss)*u(v(code,vss) - 4.5)
bu6 u6 vss v = v(vdd,vss)*u(v(code,vss) - 5.5)
bu7 u7 vss v = v(vdd,vss)*u(v(code,vss) - 6.5)
bu8 u8 vss v = v(vdd,vss)*u(v(code,vss) - 7.5)
bu9 u9 vss v = v(vdd,vss)*u(v(code,vss) - 8.5)
bu10 u10 vss v = v(vdd,vss)*u(v(code,vss) - 9.5)
bu11 u11 vss v = v(vdd,vss)*u(v(code,vss) - 10.5)
bu12 u12 vss v = v(vdd,vss)*u(v(code,vss) - 11.5)
bu13 u13 vss v = v(vdd,vss)*u(v(code,vss) - 12.5)
bu14 u14 vss v = v(vdd,vss)*u(v(code,vss) - 13.5)
bu15 u15 vss v = v(vdd,vss)*u(v(code,vss) - 14.5)
.ends
