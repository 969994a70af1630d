* selftest_seq as sky130_fd_sc_hd cells
* Generated from rtl/selftest_seq.sv by `make -f Makefile.seq seq` (Yosys, then
* scripts/seq_netlist.py). Do not edit, rebuild it instead.
* 66 cells, 740 transistors. Include sky130_fd_sc_hd.spice from the PDK beside it.

.subckt selftest_seq clk rst_n st data above inj0 inj1 inj2 en_hi st_done st_pass vdd vss
x0 regs_13 st_sync_1 vss vss vdd vdd n15 sky130_fd_sc_hd__nand2_1
x1 regs_13 st_sync_1 regs_8 vss vss vdd vdd n17 sky130_fd_sc_hd__nand3_1
x2 regs_13 st_sync_1 en_hi vss vss vdd vdd n18 sky130_fd_sc_hd__and3b_1
x3 regs_13 st_sync_1 en_hi vss vss vdd vdd n19 sky130_fd_sc_hd__nand3b_1
x4 regs_8 regs_7 vss vss vdd vdd n21 sky130_fd_sc_hd__xnor2_1
x5 n19 n21 n17 vss vss vdd vdd n22 sky130_fd_sc_hd__o21ai_0
x6 regs_9 regs_11 regs_7 regs_8 vss vss vdd vdd n25 sky130_fd_sc_hd__nand4b_1
x7 regs_10 n25 n18 vss vss vdd vdd n27 sky130_fd_sc_hd__o21ai_0
x8 n15 n27 vss vss vdd vdd n28 sky130_fd_sc_hd__nand2_1
x9 inj0 n19 vss vss vdd vdd n29 sky130_fd_sc_hd__nor2_1
x10 inj2 n15 n27 n29 vss vss vdd vdd n30 sky130_fd_sc_hd__nand4_1
x11 inj0 n28 n30 vss vss vdd vdd n31 sky130_fd_sc_hd__a21bo_1
x12 regs_7 n18 vss vss vdd vdd n32 sky130_fd_sc_hd__nor2_1
x13 regs_7 n15 n32 vss vss vdd vdd n33 sky130_fd_sc_hd__a21oi_1
x14 regs_13 inj0 en_hi vss vss vdd vdd n34 sky130_fd_sc_hd__nand3b_1
x15 regs_10 n25 n34 vss vss vdd vdd n35 sky130_fd_sc_hd__nor3_1
x16 inj0 data vss vss vdd vdd n36 sky130_fd_sc_hd__nand2_1
x17 inj2 data vss vss vdd vdd n37 sky130_fd_sc_hd__xnor2_1
x18 above n36 vss vss vdd vdd n38 sky130_fd_sc_hd__xor2_1
x19 regs_6 n37 n38 vss vss vdd vdd n40 sky130_fd_sc_hd__nand3_1
x20 n35 st_pass st_sync_1 vss vss vdd vdd n41 sky130_fd_sc_hd__nand3b_1
x21 st_sync_1 n35 vss vss vdd vdd n42 sky130_fd_sc_hd__nand2_1
x22 n40 n42 n41 vss vss vdd vdd n43 sky130_fd_sc_hd__o21ai_0
x23 inj0 n19 n27 n15 vss vss vdd vdd n44 sky130_fd_sc_hd__o211ai_1
x24 en_hi regs_13 st_sync_1 vss vss vdd vdd n45 sky130_fd_sc_hd__nor3b_1
x25 en_hi n44 n45 vss vss vdd vdd n46 sky130_fd_sc_hd__a21o_1
x26 regs_8 regs_7 regs_9 vss vss vdd vdd n47 sky130_fd_sc_hd__and3_1
x27 regs_10 n47 vss vss vdd vdd n48 sky130_fd_sc_hd__nor2_1
x28 regs_10 n47 vss vss vdd vdd n49 sky130_fd_sc_hd__nand2_1
x29 regs_13 st_sync_1 regs_10 n18 n49 vss vss vdd vdd n50 sky130_fd_sc_hd__a32oi_1
x30 n48 n50 vss vss vdd vdd n51 sky130_fd_sc_hd__nor2_1
x31 st_sync_1 st_done vss vss vdd vdd n52 sky130_fd_sc_hd__nand2_1
x32 n42 n52 vss vss vdd vdd n53 sky130_fd_sc_hd__nand2_1
x33 regs_8 regs_7 regs_9 vss vss vdd vdd n54 sky130_fd_sc_hd__a21oi_1
x34 regs_13 st_sync_1 regs_9 vss vss vdd vdd n55 sky130_fd_sc_hd__nand3_1
x35 n27 n47 n54 n55 vss vss vdd vdd n56 sky130_fd_sc_hd__o31ai_1
x36 n29 inj2 n28 vss vss vdd vdd n57 sky130_fd_sc_hd__mux2_1
x37 regs_11 n15 vss vss vdd vdd n58 sky130_fd_sc_hd__nand2_1
x38 n37 n38 n58 vss vss vdd vdd n59 sky130_fd_sc_hd__a21o_1
x39 st_sync_1 regs_6 n59 n45 vss vss vdd vdd n60 sky130_fd_sc_hd__a31o_1
x40 n19 n49 vss vss vdd vdd n61 sky130_fd_sc_hd__nor2_1
x41 regs_11 regs_10 n15 n47 vss vss vdd vdd n62 sky130_fd_sc_hd__nand4_1
x42 regs_11 n61 n62 n28 vss vss vdd vdd n63 sky130_fd_sc_hd__o211a_1
x43 n15 n42 vss vss vdd vdd n64 sky130_fd_sc_hd__nand2_1
x44 clk n43 rst_n vss vss vdd vdd st_pass sky130_fd_sc_hd__dfrtp_1
x45 clk n53 rst_n vss vss vdd vdd st_done sky130_fd_sc_hd__dfrtp_1
x46 clk n31 rst_n vss vss vdd vdd inj0 sky130_fd_sc_hd__dfrtp_1
x47 clk n57 rst_n vss vss vdd vdd inj2 sky130_fd_sc_hd__dfrtp_1
x48 clk n60 rst_n vss vss vdd vdd regs_6 sky130_fd_sc_hd__dfrtp_1
x49 clk n33 rst_n vss vss vdd vdd regs_7 sky130_fd_sc_hd__dfrtp_1
x50 clk n22 rst_n vss vss vdd vdd regs_8 sky130_fd_sc_hd__dfrtp_1
x51 clk n56 rst_n vss vss vdd vdd regs_9 sky130_fd_sc_hd__dfrtp_1
x52 clk n51 rst_n vss vss vdd vdd regs_10 sky130_fd_sc_hd__dfrtp_1
x53 clk n63 rst_n vss vss vdd vdd regs_11 sky130_fd_sc_hd__dfrtp_1
x54 clk n46 rst_n vss vss vdd vdd en_hi sky130_fd_sc_hd__dfrtp_1
x55 clk n64 rst_n vss vss vdd vdd regs_13 sky130_fd_sc_hd__dfrtp_1
x56 clk st rst_n vss vss vdd vdd st_sync_0 sky130_fd_sc_hd__dfrtp_1
x57 clk st_sync_0 rst_n vss vss vdd vdd st_sync_1 sky130_fd_sc_hd__dfrtp_1
x58 st_pass vss vss vdd vdd regs_0 sky130_fd_sc_hd__buf_2
x59 st_done vss vss vdd vdd regs_1 sky130_fd_sc_hd__buf_2
x60 en_hi vss vss vdd vdd regs_2 sky130_fd_sc_hd__buf_2
x61 inj0 vss vss vdd vdd regs_3 sky130_fd_sc_hd__buf_2
x62 inj0 vss vss vdd vdd regs_4 sky130_fd_sc_hd__buf_2
x63 inj2 vss vss vdd vdd regs_5 sky130_fd_sc_hd__buf_2
x64 en_hi vss vss vdd vdd regs_12 sky130_fd_sc_hd__buf_2
x65 inj0 vss vss vdd vdd inj1 sky130_fd_sc_hd__buf_2
.ends selftest_seq
