module rx_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        st,
  input  logic        mon_en,
  input  logic        data,
  input  logic        above,
  input  logic [3:0]  trim,
  output logic [2:0]  inj,
  output logic        en_hi,
  output logic        st_done,
  output logic        st_pass,
  output logic [15:1] u
);

  selftest_seq sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .st      (st),
    .mon_en  (mon_en),
    .data    (data),
    .above   (above),
    .inj     (inj),
    .en_hi   (en_hi),
    .st_done (st_done),
    .st_pass (st_pass)
  );

  trim_decoder decoder (
    .trim (trim),
    .u    (u)
  );

endmodule
