module akeril_ctrl #(
  parameter int SETTLE_BRIGHT = 20,
  parameter int SETTLE_DIM = 120,
  parameter int WATCH_LENGTH = 20
) (
  input logic clk
);
  // parameter int SETTLE_DIM = 400,
endmodule
