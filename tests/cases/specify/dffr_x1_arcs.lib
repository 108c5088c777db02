/* Hand-written for tests/test_specify.py, NOT characterised (dffr_x1/x2 are not in lib/ yet,
   UNMET.md dffr-lib): tests/cases/dffr_ff_only.lib (hand-written for tests/test_dffr.py: the ff
   group of keddun/catalog.py dffr) plus the timing groups keddun/liberty.py writes for a
   flip-flop (characterize._ff's CLK rising_edge and RESET_B clear arcs, liberty._ff_checks'
   setup/hold, recovery/removal and min_pulse_width groups), the same pins, types and tables,
   each table one placeholder value. Only the arcs are read from it: no value means anything. */
library (keddun_ff_specify_test) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  capacitive_load_unit (1, pf) ;
  cell (dffr_x1) {
    area : 471.744 ;
    ff (IQ, IQN) {
      next_state : "D" ;
      clocked_on : "CLK" ;
      clear : "!RESET_B" ;
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "CLK" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise (scalar) { values ("0.1") ; }
        rise_transition (scalar) { values ("0.1") ; }
        cell_fall (scalar) { values ("0.1") ; }
        fall_transition (scalar) { values ("0.1") ; }
      }
      timing () {
        related_pin : "RESET_B" ;
        timing_sense : positive_unate ;
        timing_type : clear ;
        cell_fall (scalar) { values ("0.1") ; }
        fall_transition (scalar) { values ("0.1") ; }
      }
    }
    pin (D) {
      direction : input ;
      capacitance : 0.002 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("0.1") ; }
        fall_constraint (scalar) { values ("0.1") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("0.1") ; }
        fall_constraint (scalar) { values ("0.1") ; }
      }
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.004 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (scalar) { values ("0.1") ; }
        fall_constraint (scalar) { values ("0.1") ; }
      }
    }
    pin (RESET_B) {
      direction : input ;
      capacitance : 0.003 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : recovery_rising ;
        rise_constraint (scalar) { values ("0.1") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : removal_rising ;
        rise_constraint (scalar) { values ("0.1") ; }
      }
      timing () {
        related_pin : "RESET_B" ;
        timing_type : min_pulse_width ;
        fall_constraint (scalar) { values ("0.1") ; }
      }
    }
  }
}
