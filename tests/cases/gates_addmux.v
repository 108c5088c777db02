// Small RTL for tests/test_gates_yosys.py (written for Keddun): a 4-bit adder with carry-in,
// a 4-bit 2:1 mux, an equality compare, a parity and an and-or term, so abc needs AND/OR,
// NAND/NOR, AOI/OAI, XOR/XNOR and MUX functions. No flip-flop (the library has none yet).
module gates_addmux (
    input  [3:0] a, b, c,
    input        sel, cin,
    output [4:0] sum,
    output [3:0] y,
    output       eq, par, ao
);
  assign sum = a + b + cin;
  assign y   = sel ? a : c;
  assign eq  = (a == c);
  assign par = ^(b ^ c);
  assign ao  = (a[0] & b[0]) | (c[1] & ~sel);
endmodule
