module akeril_ctrl (clk, d, q);
  input clk;
  input d;
  output q;
  wire first;
  wire middle;
  wire last;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(first));
  sky130_fd_sc_hd__inv_1 stage1 (.A(first), .Y(middle));
  sky130_fd_sc_hd__inv_1 stage2 (.A(middle), .Y(last));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(last), .Q(q));
endmodule
