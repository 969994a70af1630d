`include "disciplines.vams"
`include "constants.vams"

// above is a Verilog-AMS keyword, so latch B's output is named high.
// Both latches are modelled as continuous comparators. out is settled and still over the sample cycles, so the
// sequencer's own rising-edge sample reads what the clocked latches would decide.
module window_model(out, vthm, vthh, en_hi, data, high, vdd, vss);
  inout out, vthm, vthh, en_hi, data, high, vdd, vss;
  electrical out, vthm, vthh, en_hi, data, high, vdd, vss;

  // comparator sharpness
  parameter real v_width = 1e-3 from (0:inf);
  parameter real v_edge = 0.05 from (0:inf);
  parameter real r_out = 100 from (0:inf);

  // stuck outputs: -1 follows the comparator, 0 or 1 holds the latch there
  parameter integer stuck_data = -1 from [-1:1];
  parameter integer stuck_above = -1 from [-1:1];

  real supply, decide_data, decide_above, enable;

  analog function real bit;
    input v, threshold, width;
    real v, threshold, width;
    bit = 0.5*(1.0 + tanh((v - threshold)/width));
  endfunction

  analog begin
    supply = V(vdd, vss);

    // latch A
    if (stuck_data < 0)
      decide_data = bit(V(out, vss), V(vthm, vss), v_width);
    else
      decide_data = stuck_data;

    // latch B, held in reset while en_hi is low
    enable = bit(V(en_hi, vss), supply/2, v_edge);
    if (stuck_above < 0)
      decide_above = enable*bit(V(out, vss), V(vthh, vss), v_width);
    else
      decide_above = stuck_above;

    I(data, vss) <+ (V(data, vss) - decide_data*supply)/r_out;
    I(high, vss) <+ (V(high, vss) - decide_above*supply)/r_out;
  end
endmodule
