module akeril_ctrl #(
  parameter int SETTLE_DIM = 200,
  parameter int SETTLE_DIM = 100,
  parameter int WATCH_LENGTH = 20
) (
  input logic clk
);
endmodule
