`timescale 1ns / 1ps

// one input and one output vector for d_cosim
module seq_cosim (
  input  logic [9:0]  pins_in,
  output logic [20:0] pins_out
);

  rx_logic logic_block (
    .clk     (pins_in[9]),
    .rst_n   (pins_in[8]),
    .st      (pins_in[7]),
    .mon_en  (pins_in[6]),
    .data    (pins_in[5]),
    .above   (pins_in[4]),
    .trim    (pins_in[3:0]),
    .inj     (pins_out[20:18]),
    .en_hi   (pins_out[17]),
    .st_done (pins_out[16]),
    .st_pass (pins_out[15]),
    .u       (pins_out[14:0])
  );

endmodule
