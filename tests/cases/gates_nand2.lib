/* healthy copy: nand2_1 described as a NAND (test case for tests/test_gates.py, not a library) */
library (gates_nand2) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  cell (nand2_1) {
    area : 12.096;
    cell_footprint : "nand2";
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
