`timescale 1ns / 1ps

// one input and one output vector for d_cosim
module seq_cosim (
  input  logic [5:0] pins_in,
  output logic [5:0] pins_out
);

  selftest_seq sequencer (
    .clk     (pins_in[5]),
    .rst_n   (pins_in[4]),
    .st      (pins_in[3]),
    .mon_en  (pins_in[2]),
    .data    (pins_in[1]),
    .above   (pins_in[0]),
    .inj     (pins_out[5:3]),
    .en_hi   (pins_out[2]),
    .st_done (pins_out[1]),
    .st_pass (pins_out[0])
  );

endmodule
