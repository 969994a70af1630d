`timescale 1ns / 1ps

module dec_rtl_tb;

  logic        clk, rst_n, st, mon_en, data, above;
  logic [3:0]  trim;
  wire  [2:0]  inj;
  wire         en_hi, st_done, st_pass;
  wire  [15:1] u;

  rx_logic logic_block (.*);

  initial begin
    // sequencer in reset, clock low
    {clk, rst_n, st, mon_en, data, above} = '0;

    for (int code = 0; code < 16; code++) begin
      trim = 4'(code);
      #10;
      $write("decoder %0d", code);
      for (int unit = 1; unit <= 15; unit++)
        $write(" %b", u[unit]);
      $write("\n");
    end
    $finish;
  end

endmodule
