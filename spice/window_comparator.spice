.subckt window_comparator out vthm vthh clk en_hi data above vdd vss

xlatcha clk out vthm data data_b vdd vss strongarm

* latch b clock
* Latch b fires 1.2 ns to 2.8 ns (fast to slow corner) after the falling edge instead of on it. The
* reset of latch a kicks out by up to 75 mV at the falling edge, and that kick must decay before latch b
* samples. Latch a has also decided before latch b resets and kicks out in turn. With en_hi low the
* gate holds clk_hi low, so latch b stays in reset and the delay chain is static.
xgate clk en_hi vss vss vdd vdd gated sky130_fd_sc_hd__nor2b_1
xdelay1 gated vss vss vdd vdd delayed1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay2 delayed1 vss vss vdd vdd delayed2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay3 delayed2 vss vss vdd vdd delayed3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay4 delayed3 vss vss vdd vdd clk_hi sky130_fd_sc_hd__clkdlybuf4s50_1

xlatchb clk_hi out vthh above above_b vdd vss strongarm

.ends window_comparator
