* selftest_seq as sky130_fd_sc_hd cells
* Generated from rtl/selftest_seq.sv by `make -f Makefile.seq seq` (Yosys, then
* scripts/seq_netlist.py). Do not edit, rebuild it instead.
* 60 cells, 718 transistors. Include sky130_fd_sc_hd.spice from the PDK beside it.

.subckt selftest_seq clk rst_n st data above inj0 inj1 inj2 en_hi st_done st_pass vdd vss
x0 st_sync_1 vss vss vdd vdd n14 sky130_fd_sc_hd__clkinv_1
x1 state_2 vss vss vdd vdd n16 sky130_fd_sc_hd__clkinv_1
x2 inj0 vss vss vdd vdd n17 sky130_fd_sc_hd__clkinv_1
x3 match vss vss vdd vdd n19 sky130_fd_sc_hd__clkinv_1
x4 st_sync_1 state_2 vss vss vdd vdd n20 sky130_fd_sc_hd__nand2_1
x5 inj0 n20 vss vss vdd vdd n21 sky130_fd_sc_hd__nor2_1
x6 count_1 count_0 vss vss vdd vdd n24 sky130_fd_sc_hd__nand2_1
x7 count_2 count_3 count_4 vss vss vdd vdd n28 sky130_fd_sc_hd__nor3b_1
x8 count_1 count_0 n28 n20 vss vss vdd vdd n29 sky130_fd_sc_hd__a31oi_1
x9 st_sync_1 state_0 n21 n29 vss vss vdd vdd n31 sky130_fd_sc_hd__a211o_1
x10 state_2 st_sync_1 vss vss vdd vdd n32 sky130_fd_sc_hd__nand2b_1
x11 state_0 n32 vss vss vdd vdd n33 sky130_fd_sc_hd__nor2_1
x12 n29 n33 vss vss vdd vdd n34 sky130_fd_sc_hd__nor2_1
x13 n21 n29 n33 en_hi vss vss vdd vdd n35 sky130_fd_sc_hd__o31ai_1
x14 n32 n33 vss vss vdd vdd n36 sky130_fd_sc_hd__nor2_1
x15 n32 n33 n35 vss vss vdd vdd n37 sky130_fd_sc_hd__o21ai_0
x16 inj2 n21 n34 vss vss vdd vdd n38 sky130_fd_sc_hd__mux2_1
x17 count_1 count_0 vss vss vdd vdd n39 sky130_fd_sc_hd__nor2_1
x18 st_sync_1 state_2 n24 n33 count_1 vss vss vdd vdd n40 sky130_fd_sc_hd__a32oi_1
x19 n39 n40 vss vss vdd vdd n41 sky130_fd_sc_hd__nor2_1
x20 count_0 n33 vss vss vdd vdd n42 sky130_fd_sc_hd__nand2_1
x21 count_0 n20 n42 vss vss vdd vdd n43 sky130_fd_sc_hd__o21ai_0
x22 inj2 n21 vss vss vdd vdd n44 sky130_fd_sc_hd__nand2_1
x23 n17 n44 n34 vss vss vdd vdd n45 sky130_fd_sc_hd__mux2i_1
x24 inj0 data vss vss vdd vdd n46 sky130_fd_sc_hd__nand2_1
x25 inj2 data vss vss vdd vdd n47 sky130_fd_sc_hd__xor2_1
x26 above n46 vss vss vdd vdd n48 sky130_fd_sc_hd__xnor2_1
x27 state_0 n32 n47 n48 count_4 vss vss vdd vdd n49 sky130_fd_sc_hd__o221ai_1
x28 st_sync_1 match n49 n36 vss vss vdd vdd n50 sky130_fd_sc_hd__a31o_1
x29 count_1 count_0 count_2 count_3 vss vss vdd vdd n51 sky130_fd_sc_hd__a31oi_1
x30 count_3 n33 vss vss vdd vdd n52 sky130_fd_sc_hd__nand2_1
x31 count_1 count_0 count_2 count_3 vss vss vdd vdd n53 sky130_fd_sc_hd__and4_1
x32 n20 n51 n53 n52 vss vss vdd vdd n54 sky130_fd_sc_hd__o31ai_1
x33 count_2 n24 vss vss vdd vdd n55 sky130_fd_sc_hd__xnor2_1
x34 count_2 n33 n55 n29 vss vss vdd vdd n56 sky130_fd_sc_hd__a22o_1
x35 st_sync_1 state_2 n53 count_4 vss vss vdd vdd n57 sky130_fd_sc_hd__a31oi_1
x36 count_4 n53 vss vss vdd vdd n58 sky130_fd_sc_hd__nand2_1
x37 n29 n58 n33 vss vss vdd vdd n59 sky130_fd_sc_hd__a21oi_1
x38 n57 n59 vss vss vdd vdd n60 sky130_fd_sc_hd__nor2_1
x39 n16 n17 n24 n28 vss vss vdd vdd n61 sky130_fd_sc_hd__nor4b_1
x40 n19 n47 n48 n61 vss vss vdd vdd n62 sky130_fd_sc_hd__o31ai_1
x41 st_pass n61 n62 st_sync_1 vss vss vdd vdd n63 sky130_fd_sc_hd__o211a_1
x42 st_done n61 vss vss vdd vdd n64 sky130_fd_sc_hd__nor2_1
x43 n14 n64 vss vss vdd vdd n65 sky130_fd_sc_hd__nor2_1
x44 clk n50 rst_n vss vss vdd vdd match sky130_fd_sc_hd__dfrtp_1
x45 clk n43 rst_n vss vss vdd vdd count_0 sky130_fd_sc_hd__dfrtp_1
x46 clk n41 rst_n vss vss vdd vdd count_1 sky130_fd_sc_hd__dfrtp_1
x47 clk n56 rst_n vss vss vdd vdd count_2 sky130_fd_sc_hd__dfrtp_1
x48 clk n54 rst_n vss vss vdd vdd count_3 sky130_fd_sc_hd__dfrtp_1
x49 clk n60 rst_n vss vss vdd vdd count_4 sky130_fd_sc_hd__dfrtp_1
x50 clk n63 rst_n vss vss vdd vdd st_pass sky130_fd_sc_hd__dfrtp_1
x51 clk n65 rst_n vss vss vdd vdd st_done sky130_fd_sc_hd__dfrtp_1
x52 clk n37 rst_n vss vss vdd vdd en_hi sky130_fd_sc_hd__dfrtp_1
x53 clk n45 rst_n vss vss vdd vdd inj0 sky130_fd_sc_hd__dfrtp_1
x54 clk n38 rst_n vss vss vdd vdd inj2 sky130_fd_sc_hd__dfrtp_1
x55 clk n14 rst_n vss vss vdd vdd state_0 sky130_fd_sc_hd__dfstp_1
x56 clk n31 rst_n vss vss vdd vdd state_2 sky130_fd_sc_hd__dfrtp_1
x57 clk st rst_n vss vss vdd vdd st_sync_0 sky130_fd_sc_hd__dfrtp_1
x58 clk st_sync_0 rst_n vss vss vdd vdd st_sync_1 sky130_fd_sc_hd__dfrtp_1
x59 inj0 vss vss vdd vdd inj1 sky130_fd_sc_hd__buf_2
.ends selftest_seq
