module trim_decoder (
  input  logic [3:0]  trim,
  output logic [15:1] u
);

  // uK enables DAC unit K while the code is K or more
  always_comb begin
    for (int k = 1; k <= 15; k++)
      u[k] = (trim >= 4'(k));
  end

endmodule
