/* Hand-written for tests/test_dffr.py (dfflibmap only): one ff group with the semantics of
   keddun/catalog.py dffr (next_state D, clocked_on CLK, clear !RESET_B). Not a characterised
   Liberty: the real one comes from keddun/characterize.py. Area = the dffr_x1 layout. */
library (keddun_ff_test) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  capacitive_load_unit (1, ff) ;
  cell (dffr_x1) {
    area : 471.744 ;
    ff (IQ, IQN) {
      next_state : "D" ;
      clocked_on : "CLK" ;
      clear : "!RESET_B" ;
    }
    pin (D) { direction : input ; capacitance : 0.002 ; }
    pin (CLK) { direction : input ; clock : true ; capacitance : 0.004 ; }
    pin (RESET_B) { direction : input ; capacitance : 0.003 ; }
    pin (Q) { direction : output ; function : "IQ" ; }
  }
}
