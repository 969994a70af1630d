`include "disciplines.vams"
`include "constants.vams"

module afe_model(in, out, mon, mon_en, iref, inj0, inj1, inj2,
                 u1, u2, u3, u4, u5, u6, u7, u8, u9, u10, u11, u12, u13, u14, u15, vdd, vss);
  inout in, out, mon, mon_en, iref, inj0, inj1, inj2,
        u1, u2, u3, u4, u5, u6, u7, u8, u9, u10, u11, u12, u13, u14, u15, vdd, vss;
  electrical in, out, mon, mon_en, iref, inj0, inj1, inj2,
             u1, u2, u3, u4, u5, u6, u7, u8, u9, u10, u11, u12, u13, u14, u15, vdd, vss;
  electrical b, y, z, w;

  // defaults are the dark fit at tt

  // input stage
  parameter real gm3 = 0.000356 from (0:inf);
  parameter real g1 = 5.57e-5 from [0:inf);
  parameter real a0 = 17.7 from [0:inf);
  parameter real f_b = 1.2e8 from (0:inf);
  parameter real c_in = 1.18e-13 from [0:inf);
  parameter real c_gs = 4.19e-14 from [0:inf);
  parameter real v_in = 0.688;
  parameter real i_bias = 4e-5 from [0:inf);

  // mirror
  parameter real beta = 1.02 from (0:inf);
  parameter real f_m = 2.13e8 from (0:inf);
  parameter real q_m = 0.746 from (0:inf);
  parameter real f_z = 3.62e8 from (0:inf);
  parameter real f_p = 2.29e9 from (0:inf);

  // load and dark level
  parameter real r_eq = 4.08e3 from (0:inf);
  parameter real c_out = 1.45e-13 from [0:inf);
  parameter real k_div = 0.307 from [0:1];
  parameter real i_off = 5.94e-5;
  parameter real i_unit = 3.32e-6 from [0:inf);

  // pins
  parameter real i_inj = 1.04e-5 from [0:inf);
  parameter real r_iref = 80e3 from (0:inf);
  parameter real g_mon = 0.1e-3 from [0:inf);
  parameter real v_edge = 0.05 from (0:inf);

  real supply, half, dv, i3, i_r1, code, inject, u;

  analog function real bit;
    input v, threshold, width;
    real v, threshold, width;
    bit = 0.5*(1.0 + tanh((v - threshold)/width));
  endfunction

  analog begin
    supply = V(vdd, vss);

    // booster loop: b = -a0 (in - v_in) / (1 + s/wb)
    dv = V(in, vss) - v_in;
    I(b) <+ V(b) + a0*dv;
    I(b) <+ ddt(V(b))/(`M_TWO_PI*f_b);

    // M3 from n1, R1 from b and the gate-source capacitance of M3 from x (x follows b), all into in
    i3 = i_bias + gm3*(V(b) - dv);
    i_r1 = g1*(V(b) - dv);
    inject = i_inj*(bit(V(inj0, vss), supply/2, v_edge) + 2*bit(V(inj1, vss), supply/2, v_edge)
                    + 4*bit(V(inj2, vss), supply/2, v_edge));
    I(in, vss) <+ i_bias - i3 - i_r1 + inject + c_in*ddt(V(in, vss)) - c_gs*ddt(V(b) - V(in, vss));

    // mirror pole pair and the doublet at g, states in volts across r_eq
    u = beta*r_eq*(i3 - i_bias);
    I(y) <+ ddt(V(y))/(`M_TWO_PI*f_m) - V(z);
    I(z) <+ ddt(V(z))/(`M_TWO_PI*f_m) + V(z)/q_m + V(y) - u;
    I(w) <+ ddt(V(w))/(`M_TWO_PI*f_p) + V(w) - V(y);

    // load, divider and trim DAC, one unit for each enable
    half = supply/2;
    code = bit(V(u1, vss), half, v_edge) + bit(V(u2, vss), half, v_edge) + bit(V(u3, vss), half, v_edge)
           + bit(V(u4, vss), half, v_edge) + bit(V(u5, vss), half, v_edge) + bit(V(u6, vss), half, v_edge)
           + bit(V(u7, vss), half, v_edge) + bit(V(u8, vss), half, v_edge) + bit(V(u9, vss), half, v_edge)
           + bit(V(u10, vss), half, v_edge) + bit(V(u11, vss), half, v_edge) + bit(V(u12, vss), half, v_edge)
           + bit(V(u13, vss), half, v_edge) + bit(V(u14, vss), half, v_edge) + bit(V(u15, vss), half, v_edge);
    I(out, vss) <+ (V(out, vss) - k_div*supply - V(w) - ddt(V(w))/(`M_TWO_PI*f_z))/r_eq
                   - i_off - code*i_unit + c_out*ddt(V(out, vss));

    // reference input and test switch
    I(iref, vss) <+ V(iref, vss)/r_iref;
    I(out, mon) <+ g_mon*bit(V(mon_en, vss), supply/2, v_edge)*V(out, mon);
  end
endmodule
