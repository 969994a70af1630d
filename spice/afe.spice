.subckt afe in out mon mon_en iref inj0 inj1 inj2 trim0 trim1 trim2 trim3 vdd vss
xbias iref nbias pbias vdd vss bias_dist
xref vref pg pg nbias vdd vss reference
xrgc in in n1 nbias pbias vdd vss rgc_input
xmirror n1 n1 out nbias vdd vss mirror_stage
xdac trim0 trim1 trim2 trim3 out rset rset vref pbias vdd vss trim_dac
xinj inj0 inj1 inj2 in nbias vdd vss injector
xmon out mon mon_en vdd vss monitor
.ends
