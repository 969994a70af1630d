.subckt receiver pd out mon mon_en iref vthm vthh clk trim0 trim1 trim2 trim3 st rst_n data st_done st_pass vdd vss
xafe pd out mon mon_en iref inj0 inj1 inj2 trim0 trim1 trim2 trim3 vdd vss afe
xcomparator out vthm vthh clk en_hi data above vdd vss window_comparator
xsequencer clk rst_n st mon_en data above inj0 inj1 inj2 en_hi st_done st_pass vdd vss selftest_seq
.ends
