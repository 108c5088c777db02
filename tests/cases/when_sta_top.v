// One mux2_1 from ports to a port, for the when-arc OpenSTA test (tests/test_when_arcs.py).
module when_top (a0, a1, s, y);
  input a0, a1, s;
  output y;
  mux2_1 u1 (.A0(a0), .A1(a1), .S(s), .Y(y));
endmodule
