// Two flip-flops of the test DFF (tests/cases/char_dffr.sp) for the OpenSTA read/report test.
module char_ff_top (d, clk, rn, q);
  input d, clk, rn;
  output q;
  wire m;
  dffr_x1 f1 (.D(d), .CLK(clk), .RESET_B(rn), .Q(m));
  dffr_x1 f2 (.D(m), .CLK(clk), .RESET_B(rn), .Q(q));
endmodule
