/* written for tests/test_gcd.py: ties, a buffer and a gate, but no flip-flop (no ff group) */
library (gcd_noflop) {
  cell (tiehi) { area : 9.6; pin (L_HI) { direction : output; function : "1"; } }
  cell (tielo) { area : 9.6; pin (L_LO) { direction : output; function : "0"; } }
  cell (buf_2) { area : 12.1; pin (A) { direction : input; } pin (Y) { direction : output; function : "A"; } }
  cell (maj3_x1) { area : 19.4; pin (A) { direction : input; } pin (B) { direction : input; }
    pin (C) { direction : input; } pin (Y) { direction : output; function : "(A&B)|(B&C)|(A&C)"; } }
}
