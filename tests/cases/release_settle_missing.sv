module akeril_ctrl #(
  parameter int SETTLE_BRIGHT = 20,
  // parameter int SETTLE_DIM = 200,
  localparam int SETTLE = 200,
  parameter int WATCH_LENGTH = 20
) (
  input logic clk
);
endmodule
