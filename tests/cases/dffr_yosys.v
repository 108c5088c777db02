// Two registers for tests/test_dffr.py: qr has an active-low asynchronous reset ($_DFF_PN0_
// after synth), q has none ($_DFF_P_). Both must map onto dffr_x1.
module dffr_yosys (input clk, input rst_n, input [1:0] d, output reg [1:0] qr, output reg [1:0] q);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) qr <= 2'b0;
    else qr <= d;
  always @(posedge clk) q <= d;
endmodule
