`timescale 1ns / 1ps

module seq_reset_tb;

  logic        clk, rst_n, st, mon_en, data, above;
  logic [3:0]  trim;
  wire  [2:0]  inj;
  wire         en_hi, st_done, st_pass;
  wire  [15:1] u;

  rx_logic logic_block (.*);

  integer seed = 20;
  integer samples = 0;
  integer step;

  function automatic logic draw();
    case ($unsigned($random(seed)) % 3)
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  task automatic sample(input string phase);
    $display("sample %s %b %b %b %b", phase, inj, en_hi, st_done, st_pass);
    samples = samples + 1;
  endtask

  initial begin
    // power-up with every input unknown
    {clk, rst_n, st, mon_en, data, above, trim} = 'x;
    #20;

    // reset asserted while the other inputs stay unknown
    rst_n = 1'b0;
    #10 sample("reset_unknown");

    // reset asserted under inputs drawn from 0, 1 and x
    for (step = 0; step < 64; step = step + 1) begin
      clk = draw();
      st = draw();
      mon_en = draw();
      data = draw();
      above = draw();
      trim = {draw(), draw(), draw(), draw()};
      #5 sample("reset_drawn");
    end

    // released mid-cycle with st low and a running clock
    clk = 1'b0;
    st = 1'b0;
    #5 rst_n = 1'b1;
    for (step = 0; step < 32; step = step + 1) begin
      mon_en = draw();
      data = draw();
      above = draw();
      trim = {draw(), draw(), draw(), draw()};
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      sample("released");
    end

    $display("end %0d", samples);
    $finish;
  end

endmodule
