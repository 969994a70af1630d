.subckt receiver pd out mon mon_en iref vthm vthh clk trim0 trim1 trim2 trim3 st rst_n data st_done st_pass vdd vss
xafe pd out mon mon_en iref inj0 inj1 inj2
+ u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd vss afe
xcomparator out vthm vthh clk en_hi data above vdd vss window_comparator
xlogic clk rst_n st mon_en data above trim0 trim1 trim2 trim3 inj0 inj1 inj2 en_hi st_done st_pass
+ u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd vss rx_logic
.ends
