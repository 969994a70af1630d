* every enable on a resistor to vss but u8, which nothing drives
.subckt rx_logic clk rst_n st mon_en data above trim0 trim1 trim2 trim3 inj0 inj1 inj2 en_hi st_done st_pass
+ u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 vdd vss
r1 u1 vss 1k
r2 u2 vss 1k
r3 u3 vss 1k
r4 u4 vss 1k
r5 u5 vss 1k
r6 u6 vss 1k
r7 u7 vss 1k
r9 u9 vss 1k
r10 u10 vss 1k
r11 u11 vss 1k
r12 u12 vss 1k
r13 u13 vss 1k
r14 u14 vss 1k
r15 u15 vss 1k
.ends rx_logic
