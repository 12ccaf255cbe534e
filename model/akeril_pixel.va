// Akeril pixel model

`include "disciplines.vams"

module akeril_pixel(pd, h, hr, edge_out, trim0, trim1, trim2, trim3, range, vdd, vss);
  inout pd, h, hr, edge_out, trim0, trim1, trim2, trim3, range, vdd, vss;
  electrical pd, h, hr, edge_out, trim0, trim1, trim2, trim3, range, vdd, vss;

  // Copy gains and mirror ratios, from the pixel's block simulation
  parameter real gain_iso = 0.5 from (0:inf);
  parameter real gain_h = 0.5 from (0:inf);
  parameter real gain_smt = 1.0 from (0:inf);
  parameter real trim_step = 0.1 from [0:inf);

  // Space constant and floor current of each range
  parameter real lambda_bright = 1.0 from (0:inf);
  parameter real lambda_dim = 1.0 from (0:inf);
  parameter real floor_bright = 50e-12 from [0:inf);
  parameter real floor_dim = 0.15e-12 from [0:inf);

  // Pseudo-voltage scale of H: V(h) is the vertical current over this conductance
  parameter real g_unit = 1e-9 from (0:inf);

  // Relative width of the comparison, for a continuous EDGE
  parameter real edge_width = 0.01 from (0:inf);

  // Gain errors of this pixel's copies, for mismatch draws
  (*type="instance"*) parameter real error_iso = 0 from (-1:inf);
  (*type="instance"*) parameter real error_h = 0 from (-1:inf);
  (*type="instance"*) parameter real error_smt = 0 from (-1:inf);

  // Sense resistance that holds PD near VDD
  //
  // A zero-volt branch would read the current with no drop, but ngspice
  // loses every stamp of an OSDI model that probes such a branch.
  parameter real r_sense = 1e3 from (0:inf);

  real supply, bright, lambda, i_floor, code;
  real i_photo, i_iso, i_vertical, i_smt, threshold;

  analog begin
    supply = V(vdd, vss);

    // Range and code from the logic levels, as smooth steps
    bright = 0.5 * (1 + tanh((V(range, vss) - 0.5 * supply) / 0.02));
    code = 0.5 * (1 + tanh((V(trim0, vss) - 0.5 * supply) / 0.02))
         + 1.0 * (1 + tanh((V(trim1, vss) - 0.5 * supply) / 0.02))
         + 2.0 * (1 + tanh((V(trim2, vss) - 0.5 * supply) / 0.02))
         + 4.0 * (1 + tanh((V(trim3, vss) - 0.5 * supply) / 0.02));
    lambda = bright * lambda_bright + (1 - bright) * lambda_dim;
    i_floor = bright * floor_bright + (1 - bright) * floor_dim;

    // Photoreceptor: the photocurrent read across the sense resistance
    I(vdd, pd) <+ V(vdd, pd) / r_sense;
    i_photo = V(vdd, pd) / r_sense;
    i_iso = gain_iso * (1 + error_iso) * i_photo;

    // Smoothing node: injected copy, vertical and lateral conductances
    //
    // In weak inversion the diffusor's currents are linear in the
    // pseudo-voltage of each node, so V(h) here is that pseudo-voltage,
    // scaled so that the vertical conductance is g_unit, and the lateral
    // one is lambda squared times it.
    I(h, vss) <+ -gain_h * (1 + error_h) * i_photo;
    I(h, vss) <+ g_unit * V(h, vss);
    I(h, hr) <+ lambda * lambda * g_unit * V(h, hr);
    i_vertical = g_unit * V(h, vss);

    // Bipolar comparison: I_iso against the trimmed smoothed copy and the floor
    i_smt = gain_smt * (1 + error_smt) * i_vertical;
    threshold = (1 + trim_step * code) * i_smt + i_floor;
    V(edge_out, vss) <+ supply * 0.5 * (1 + tanh((i_iso - threshold)
                     / (edge_width * (i_iso + threshold + 1e-18))));
  end
endmodule
