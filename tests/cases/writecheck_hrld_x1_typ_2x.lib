/* Test case for keddun.writecheck --tight (not a library view): tests/cases/writecheck_hrld_x1_typ.lib
   with the margin of every setup_falling (pin D) and min_pulse_width (pin GATE) value doubled,
   x -> x + |x| (2x a positive figure, 0 for a negative setup: the sense of --scale-setup 2 and
   --scale-mpw 2); every other line unchanged. At 0.9x of these figures hrld_x1 still has more
   setup and mpw than its Liberty needs, so each 0.9x copy writes: --tight must call it vacuous. */
/* Test case for keddun.writecheck (not a library view): `keddun lib --cells inv_1 hrld_x1
   --corner typ --grid 2` on the schematic netlists of this branch (hrld_x1 with its input
   and output stages; full 4x4 setup/hold grid, 4 mpw points). */
/*
 keddun_tall_typ_1p20V_25C: Keddun radiation-hardened latch library for IHP SG13G2, tall row (5.04 um).
 Written by `keddun lib` (keddun/characterize.py) with ngspice, 2026-12-16 17:35 UTC.
 Corner: mos_tt 1.2 V 25 C. Grid: 2x2 delay/power, 4x4 setup/hold, 4 mpw points (index values taken from the kit's sg13g2_stdcell Liberty;
 a reduced index keeps the kit's first and last values and evenly spaced ones between).
 Inputs are linear ramps (table slew = 20-80 % time). Setup/hold/mpw: bisection to 3 ps on Q's final value (pass = Q settled to the right rail).
 Time step: the larger of 1/40 of a phase's settling window and 1/300 of the input ramp (against 10x finer steps on hrld_x1, inv_1, maj3_x1: delay within 2 %, transition 8 %, energy 8 %).
 Setup/hold: delay push-out is not used. Internal energy = energy from VDD and the input sources - C_load*VDD^2 (rising output), above static power;
 it can be negative on a pass-gate output (charged from D). Leakage: 1 us after each state is set, VDD and input sources.
 Netlists used:
   inv_1: cells/inv.sp
   hrld_x1: cells/hrld.sp
*/
library (keddun_tall_typ_1p20V_25C) {
  comment : "Keddun, characterised with ngspice on the kit's PSP models";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (keddun_tall_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : keddun_tall_typ_1p20V_25C;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.3");
  }
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_2x1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 2.5074");
  }
  cell (inv_1) {
    /* area estimated from the device count: no build/cells LEF yet */
    area : 9.6768;
    cell_footprint : "inv";
    cell_leakage_power : 46.0864;
    leakage_power () {
      value : 29.4473;
      when : "!A&Y";
    }
    leakage_power () {
      value : 62.7255;
      when : "A&!Y";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0191619, 0.991193",\
            "0.068268, 2.08001" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0116536, 1.4231",\
            "0.23367, 1.60928" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0202741, 1.01984",\
            "0.208366, 2.16062" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0105668, 1.37159",\
            "0.228763, 1.52451" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.00193779, 0.00201276",\
            "0.00836734, 0.00223529" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.00165169, 0.00207604",\
            "0.00788015, 0.00270267" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00275909;
      rise_capacitance : 0.00275909;
    }
  }
  cell (hrld_x1) {
    area : 217.728;
    cell_footprint : "hrld";
    cell_leakage_power : 744.75;
    leakage_power () {
      value : 660.27;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 635.848;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 955.276;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 772.364;
      when : "D&GATE&Q";
    }
    leakage_power () {
      value : 675.282;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 769.462;
      when : "!D&!GATE&Q";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.198574, 1.20044",\
            "0.545757, 1.54681" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0320339, 1.42568",\
            "0.0329261, 1.42247" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.206112, 1.2463",\
            "0.433757, 1.47293" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0346111, 1.37469",\
            "0.0353001, 1.37416" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0670712, 0.0671108",\
            "0.0730255, 0.0729189" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0733799, 0.0733698",\
            "0.0798186, 0.0798052" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.160294, 1.16135",\
            "0.593167, 1.58898" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0303575, 1.42605",\
            "0.0291714, 1.4218" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.152153, 1.19332",\
            "0.611368, 1.66679" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0328282, 1.37549",\
            "0.048762, 1.37443" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.0617572, 0.0617412",\
            "0.0735196, 0.0733082" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.001, 0.3");
          values ( \
            "0.06282, 0.0626924",\
            "0.0832559, 0.0818789" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00217308;
      rise_capacitance : 0.00218024;
      fall_capacitance : 0.00216591;
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.102, 0.06, 0.153, 0.239",\
            "-0.237, -0.075, 0.024, 0.107",\
            "-0.3375, -0.1785, -0.0765, 0.0125",\
            "-0.457, -0.292, -0.193, -0.104" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.153, -0.156, -0.1785, -0.222",\
            "-0.261, -0.264, -0.2865, -0.33",\
            "-0.327, -0.33, -0.3525, -0.396",\
            "-0.383, -0.386, -0.4025, -0.446" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.312, 0, 0, 0",\
            "0.579984, 0.225984, 0.015984, 0",\
            "0.77796, 0.42996, 0.21996, 0.03796",\
            "1.01792, 0.66992, 0.44792, 0.25992" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.402, 0.444, 0.543, 0.672",\
            "0.621984, 0.663984, 0.756984, 0.897984",\
            "0.74796, 0.78996, 0.88296, 1.01196",\
            "0.86192, 0.90392, 0.98492, 1.12592" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.00278806;
      rise_capacitance : 0.00278665;
      fall_capacitance : 0.00278947;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.292, 1.04323, 2.29008, 4.41016");
        }
      }
      internal_power () {
        rise_power (passive_POWER_2x1) {
          index_1 ("0.0186, 2.5074");
          values ("0.0111459, 0.0164351");
        }
        fall_power (passive_POWER_2x1) {
          index_1 ("0.0186, 2.5074");
          values ("0.0119135, 0.0170532");
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
