.subckt afe in out mon mon_en iref inj0 inj1 inj2
+ u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd vss
xbias iref nbias pbias vdd vss bias_dist
xref vref pg pg nbias vdd vss reference
xrgc in in n1 nbias pbias vdd vss rgc_input
xmirror n1 n1 out nbias vdd vss mirror_stage
xdac u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15
+ out rset rset vref pbias vdd vss trim_dac
xinj inj0 inj1 inj2 in nbias vdd vss injector
xmon out mon mon_en vdd vss monitor
.ends
