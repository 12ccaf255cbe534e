// Control logic for co-simulation

`timescale 1ns / 1ns

module ctrl_cosim (
  input  logic         clk_in,
  input  logic         rst_b,
  input  logic         cal_b,
  input  logic         stim_b,
  input  logic         range_b,
  input  logic [0:4]   code_b,
  input  logic [0:3]   trim_in_b,
  input  logic         trim_load_b,
  input  logic [1:25]  edge_first_b,
  input  logic [26:50] edge_second_b,
  output logic [0:3]   trim_b,
  output logic [0:3]   trim_out_b,
  output logic         busy,
  output logic         cal_done,
  output logic         cal_fail,
  output logic         en,
  output logic         sign,
  output logic         unsign,
  output logic         short_b,
  output logic [0:4]   dac_code
);

  // The d_cosim bridge carries at most 32 bits a port and sends each
  // vector leftmost bit first, so EDGE is split in two and every vector is
  // declared ascending to follow the subcircuit's pin order. Inputs arrive
  // inverted by the kit inverters in front of the bridges. TRIM, TRIM_OUT
  // and SHORT leave inverted, so that the bridge's initial zero is their
  // reset level.
  logic [4:0]  code;
  logic [3:0]  trim_in;
  logic [50:1] edge_in;
  logic [3:0]  core_trim, core_trim_out;
  logic [4:0]  core_dac_code;
  logic        core_short;

  // Run a 20 kHz clock here in place of CLK when +own_clock is given. A
  // clock from the analog side puts two analog time points in every cycle,
  // most of those of a dim search. Inputs still reach the logic at the
  // analog step that moved them.
  logic own_clock = 1'b0;
  logic own;
  logic clk;

  initial own = $test$plusargs("own_clock");

  always #25000 own_clock = !own_clock;

  assign clk = own ? own_clock : clk_in;

  // Undo the input inverters
  always_comb begin
    for (int k = 0; k <= 4; k++) code[k] = !code_b[k];
    for (int k = 0; k <= 3; k++) trim_in[k] = !trim_in_b[k];
    for (int k = 1; k <= 25; k++) edge_in[k] = !edge_first_b[k];
    for (int k = 26; k <= 50; k++) edge_in[k] = !edge_second_b[k];
  end

  akeril_ctrl core (
    .clk       (clk),
    .rst_n     (!rst_b),
    .cal       (!cal_b),
    .stim      (!stim_b),
    .range     (!range_b),
    .code      (code),
    .trim_in   (trim_in),
    .trim_load (!trim_load_b),
    .edge_in   (edge_in),
    .trim      (core_trim),
    .trim_out  (core_trim_out),
    .busy      (busy),
    .cal_done  (cal_done),
    .cal_fail  (cal_fail),
    .en        (en),
    .sign      (sign),
    .unsign    (unsign),
    .short_out (core_short),
    .dac_code  (core_dac_code)
  );

  // Map the vectors bit by bit
  always_comb begin
    for (int k = 0; k <= 3; k++) trim_b[k] = !core_trim[k];
    for (int k = 0; k <= 3; k++) trim_out_b[k] = !core_trim_out[k];
    short_b = !core_short;
    for (int k = 0; k <= 4; k++) dac_code[k] = core_dac_code[k];
  end

endmodule
