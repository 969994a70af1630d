* interim rx_logic: the routed sequencer and the former kit-cell decoder, until the flow builds both
.subckt rx_logic clk rst_n st mon_en data above trim0 trim1 trim2 trim3 inj0 inj1 inj2 en_hi st_done st_pass
+ u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd vss
xsequencer clk rst_n st mon_en data above inj0 inj1 inj2 en_hi st_done st_pass vdd vss selftest_seq
xl1 trim0 trim1 vss vss vdd vdd l1 sky130_fd_sc_hd__or2_1
xl3 trim0 trim1 vss vss vdd vdd l3 sky130_fd_sc_hd__and2_1
xh1 trim2 trim3 vss vss vdd vdd h1 sky130_fd_sc_hd__or2_1
xh3 trim2 trim3 vss vss vdd vdd h3 sky130_fd_sc_hd__and2_1
xt1 h1 l1 vss vss vdd vdd on1 sky130_fd_sc_hd__nor2_1
xt2 h1 trim1 vss vss vdd vdd on2 sky130_fd_sc_hd__nor2_1
xt3 h1 l3 vss vss vdd vdd on3 sky130_fd_sc_hd__nor2_1
xt4 trim2 trim3 vss vss vdd vdd on4 sky130_fd_sc_hd__nor2_1
xt5 h1 l1 trim3 vss vss vdd vdd on5 sky130_fd_sc_hd__a21oi_1
xt6 h1 trim1 trim3 vss vss vdd vdd on6 sky130_fd_sc_hd__a21oi_1
xt7 h1 l3 trim3 vss vss vdd vdd on7 sky130_fd_sc_hd__a21oi_1
xt8 trim3 vss vss vdd vdd on8 sky130_fd_sc_hd__inv_1
xt9 trim3 l1 h3 vss vss vdd vdd on9 sky130_fd_sc_hd__a21oi_1
xt10 trim3 trim1 h3 vss vss vdd vdd on10 sky130_fd_sc_hd__a21oi_1
xt11 trim3 l3 h3 vss vss vdd vdd on11 sky130_fd_sc_hd__a21oi_1
xt12 trim2 trim3 vss vss vdd vdd on12 sky130_fd_sc_hd__nand2_1
xt13 h3 l1 vss vss vdd vdd on13 sky130_fd_sc_hd__nand2_1
xt14 h3 trim1 vss vss vdd vdd on14 sky130_fd_sc_hd__nand2_1
xt15 h3 l3 vss vss vdd vdd on15 sky130_fd_sc_hd__nand2_1
xu1 on1 vss vss vdd vdd u1 sky130_fd_sc_hd__inv_1
xu2 on2 vss vss vdd vdd u2 sky130_fd_sc_hd__inv_1
xu3 on3 vss vss vdd vdd u3 sky130_fd_sc_hd__inv_1
xu4 on4 vss vss vdd vdd u4 sky130_fd_sc_hd__inv_1
xu5 on5 vss vss vdd vdd u5 sky130_fd_sc_hd__inv_1
xu6 on6 vss vss vdd vdd u6 sky130_fd_sc_hd__inv_1
xu7 on7 vss vss vdd vdd u7 sky130_fd_sc_hd__inv_1
xu8 on8 vss vss vdd vdd u8 sky130_fd_sc_hd__inv_1
xu9 on9 vss vss vdd vdd u9 sky130_fd_sc_hd__inv_1
xu10 on10 vss vss vdd vdd u10 sky130_fd_sc_hd__inv_1
xu11 on11 vss vss vdd vdd u11 sky130_fd_sc_hd__inv_1
xu12 on12 vss vss vdd vdd u12 sky130_fd_sc_hd__inv_1
xu13 on13 vss vss vdd vdd u13 sky130_fd_sc_hd__inv_1
xu14 on14 vss vss vdd vdd u14 sky130_fd_sc_hd__inv_1
xu15 on15 vss vss vdd vdd u15 sky130_fd_sc_hd__inv_1
.ends rx_logic
