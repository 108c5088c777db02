/* Test case for keddun.writecheck (not a library view): the typ Liberty of main at
   3cfd196 cut to inv_1 (the driver: its max_capacitance) and the OLD hrld_x1, whose
   min_pulse_width (0.212 ns) and setup were characterised from an ideal D source. */
/*
 keddun_tall_typ_1p20V_25C: Keddun radiation-hardened latch library for IHP SG13G2, tall row (5.04 um).
 Written by `keddun lib` (keddun/characterize.py) with ngspice, 2026-12-16 11:32 UTC.
 Corner: mos_tt 1.2 V 25 C. Grid: 7x7 delay/power, 4x4 setup/hold, 4 mpw points (index values taken from the kit's sg13g2_stdcell Liberty;
 a reduced index keeps the kit's first and last values and evenly spaced ones between).
 Inputs are linear ramps (table slew = 20-80 % time). Setup/hold/mpw: bisection to 3 ps on Q's final value (pass = Q settled to the right rail).
 Time step: the larger of 1/40 of a phase's settling window and 1/300 of the input ramp (against 10x finer steps on hrld_x1, inv_1, maj3_x1: delay within 2 %, transition 8 %, energy 8 %).
 Setup/hold: delay push-out is not used. Internal energy = energy from VDD and the input sources - C_load*VDD^2 (rising output), above static power;
 it can be negative on a pass-gate output (charged from D). Leakage: 1 us after each state is set, VDD and input sources.
 Netlists used:
   inv_1: build/cells/inv_1/inv_1.pex.spice
   inv_2: build/cells/inv_2/inv_2.pex.spice
   buf_2: build/cells/buf_2/buf_2.pex.spice
   tiehi: build/cells/tiehi/tiehi.pex.spice
   tielo: build/cells/tielo/tielo.pex.spice
   ce2_x1: build/cells/ce2_x1/ce2_x1.pex.spice
   cgce2_x1: build/cells/cgce2_x1/cgce2_x1.pex.spice
   maj3_x1: build/cells/maj3_x1/maj3_x1.pex.spice
   setf_x1: build/cells/setf_x1/setf_x1.pex.spice
   hrld_x1: build/cells/hrld_x1/hrld_x1.pex.spice
   rfc_x1: build/cells/rfc_x1/rfc_x1.pex.spice
   dice_x1: build/cells/dice_x1/dice_x1.pex.spice
   tmr_x1: build/cells/tmr_x1/tmr_x1.pex.spice
   hrldf_x1: build/cells/hrldf_x1/hrldf_x1.pex.spice
   ce2_x2: build/cells/ce2_x2/ce2_x2.pex.spice
   cgce2_x2: build/cells/cgce2_x2/cgce2_x2.pex.spice
   maj3_x2: build/cells/maj3_x2/maj3_x2.pex.spice
   setf_x2: build/cells/setf_x2/setf_x2.pex.spice
   hrld_x2: build/cells/hrld_x2/hrld_x2.pex.spice
   rfc_x2: build/cells/rfc_x2/rfc_x2.pex.spice
   dice_x2: build/cells/dice_x2/dice_x2.pex.spice
   tmr_x2: build/cells/tmr_x2/tmr_x2.pex.spice
   hrldf_x2: build/cells/hrldf_x2/hrldf_x2.pex.spice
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
  power_lut_template (POWER_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (inv_1) {
    area : 7.2576;
    cell_footprint : "inv";
    cell_leakage_power : 44.3847;
    leakage_power () {
      value : 26.8127;
      when : "!A&Y";
    }
    leakage_power () {
      value : 61.9568;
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
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193444, 0.0930342, 0.14362, 0.227559, 0.367786, 0.600714, 0.989665",\
            "0.0400808, 0.126622, 0.177218, 0.26144, 0.401671, 0.634402, 1.02465",\
            "0.0509418, 0.160262, 0.210937, 0.294983, 0.43538, 0.668997, 1.05804",\
            "0.063664, 0.221348, 0.278933, 0.36273, 0.50292, 0.736623, 1.12517",\
            "0.0767151, 0.30614, 0.391424, 0.49717, 0.639091, 0.872311, 1.26199",\
            "0.0854092, 0.414548, 0.542135, 0.69992, 0.896818, 1.14551, 1.53487",\
            "0.0801398, 0.541995, 0.729245, 0.965815, 1.26203, 1.62775, 2.08003" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0128575, 0.118374, 0.192272, 0.313638, 0.516808, 0.856197, 1.42358",\
            "0.0317991, 0.118218, 0.192126, 0.313627, 0.518345, 0.855868, 1.4233",\
            "0.0449081, 0.12735, 0.193802, 0.313561, 0.517876, 0.857977, 1.42461",\
            "0.0654134, 0.161973, 0.215355, 0.319835, 0.51827, 0.85774, 1.4238",\
            "0.0985092, 0.239152, 0.291658, 0.374279, 0.539773, 0.858542, 1.42262",\
            "0.152024, 0.360174, 0.436504, 0.532694, 0.665583, 0.928436, 1.4386",\
            "0.242453, 0.545753, 0.660717, 0.801653, 0.979859, 1.20919, 1.61305" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0203819, 0.0963219, 0.14826, 0.234138, 0.377976, 0.618146, 1.01886",\
            "0.0449961, 0.131158, 0.183095, 0.269225, 0.412592, 0.652513, 1.05205",\
            "0.0602657, 0.166329, 0.218125, 0.304159, 0.447553, 0.687224, 1.08682",\
            "0.0819306, 0.233987, 0.289614, 0.375016, 0.517767, 0.757397, 1.15633",\
            "0.112315, 0.335434, 0.417553, 0.518876, 0.660982, 0.898686, 1.29765",\
            "0.155809, 0.477859, 0.601338, 0.753782, 0.942952, 1.18707, 1.58078",\
            "0.219723, 0.674507, 0.857229, 1.08652, 1.37277, 1.72443, 2.16056" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0121058, 0.113794, 0.184583, 0.30246, 0.498739, 0.826287, 1.37312",\
            "0.0294922, 0.113898, 0.18472, 0.302457, 0.498739, 0.826685, 1.3733",\
            "0.0427005, 0.120809, 0.185808, 0.302301, 0.498817, 0.826323, 1.37327",\
            "0.0632338, 0.150973, 0.203301, 0.307035, 0.498812, 0.826602, 1.3734",\
            "0.0956152, 0.225377, 0.272109, 0.352673, 0.515782, 0.828053, 1.37357",\
            "0.148711, 0.344835, 0.41354, 0.499313, 0.62403, 0.882418, 1.38437",\
            "0.238517, 0.5289, 0.635505, 0.764569, 0.924053, 1.13118, 1.526" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00185223, 0.00207645, 0.00202962, 0.00204192, 0.00202264, 0.00194628, 0.00185293",\
            "0.00163608, 0.00186621, 0.00187834, 0.00193189, 0.00192663, 0.00187182, 0.00175198",\
            "0.00167689, 0.0017908, 0.00180203, 0.00186199, 0.00186486, 0.00182761, 0.00170808",\
            "0.0019732, 0.00178748, 0.00174795, 0.00177575, 0.00179236, 0.00175213, 0.00165951",\
            "0.00274339, 0.00219522, 0.00202382, 0.00184494, 0.00178533, 0.00171009, 0.0015939",\
            "0.004522, 0.00312458, 0.0028791, 0.00265215, 0.00215362, 0.00186362, 0.00160817",\
            "0.00834879, 0.00570315, 0.0050302, 0.00439261, 0.00391266, 0.00306286, 0.00216462" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00181068, 0.0020541, 0.00207119, 0.00208307, 0.00209081, 0.00208143, 0.00214556",\
            "0.00151295, 0.0019108, 0.00198368, 0.00201861, 0.00204056, 0.00206763, 0.00209103",\
            "0.00154971, 0.00184092, 0.00191993, 0.00198081, 0.00202148, 0.00204518, 0.00206434",\
            "0.00182303, 0.00182243, 0.0018814, 0.00194733, 0.00200739, 0.00203839, 0.00206013",\
            "0.00257288, 0.00204796, 0.0020159, 0.00201629, 0.00203694, 0.00207658, 0.00210804",\
            "0.00432801, 0.00295007, 0.00269868, 0.00250145, 0.00236444, 0.00228232, 0.00224989",\
            "0.0081337, 0.0054595, 0.00480438, 0.00418215, 0.00363198, 0.0031932, 0.00287521" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00246936;
      rise_capacitance : 0.00246936;
    }
  }
  cell (hrld_x1) {
    area : 152.41;
    cell_footprint : "hrld";
    cell_leakage_power : 439.94;
    leakage_power () {
      value : 302.552;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 310.439;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 540.098;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 457.21;
      when : "D&GATE&Q";
    }
    leakage_power () {
      value : 395.905;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 633.434;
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
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253517, 0.0867027, 0.129526, 0.200945, 0.311799, 0.488994, 0.783907",\
            "0.0517445, 0.1016, 0.140389, 0.208924, 0.319163, 0.494473, 0.788034",\
            "0.0680071, 0.128866, 0.162504, 0.225801, 0.333688, 0.505848, 0.796837",\
            "0.0876785, 0.172796, 0.215118, 0.274179, 0.374758, 0.539192, 0.821182",\
            "0.107482, 0.22733, 0.286811, 0.36758, 0.480357, 0.635764, 0.895044",\
            "0.123092, 0.286646, 0.371617, 0.485763, 0.638878, 0.851151, 1.10643",\
            "0.132683, 0.337851, 0.454874, 0.617112, 0.835033, 1.1213, 1.5139" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0755937, 0.18994, 0.259218, 0.369324, 0.556526, 0.867191, 1.38498",\
            "0.126696, 0.213878, 0.271994, 0.371646, 0.558573, 0.871191, 1.38755",\
            "0.199957, 0.270683, 0.320709, 0.402406, 0.56755, 0.875298, 1.39157",\
            "0.352932, 0.40824, 0.45124, 0.515013, 0.642086, 0.904355, 1.40126",\
            "0.664875, 0.723402, 0.752843, 0.799091, 0.89042, 1.08423, 1.49035",\
            "1.3525, 1.36891, 1.39237, 1.42916, 1.48434, 1.619, 1.91159",\
            "2.55983, 2.59552, 2.61785, 2.66071, 2.73919, 2.84943, 3.03829" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0341962, 0.0914116, 0.132156, 0.197449, 0.30176, 0.477182, 0.7708",\
            "0.0560831, 0.106785, 0.144305, 0.208016, 0.31051, 0.483922, 0.776537",\
            "0.0725798, 0.133182, 0.166682, 0.227285, 0.32686, 0.496355, 0.786251",\
            "0.0917976, 0.177836, 0.219743, 0.277789, 0.372094, 0.531137, 0.812956",\
            "0.110271, 0.233266, 0.293327, 0.373952, 0.48427, 0.629931, 0.888843",\
            "0.124104, 0.291525, 0.378581, 0.494558, 0.648764, 0.85583, 1.10234",\
            "0.13262, 0.339358, 0.458899, 0.625143, 0.847466, 1.13786, 1.51989" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0742341, 0.171593, 0.23188, 0.335005, 0.513229, 0.810554, 1.30909",\
            "0.122952, 0.194926, 0.244824, 0.338912, 0.515241, 0.812403, 1.30982",\
            "0.194585, 0.250471, 0.290928, 0.366484, 0.52283, 0.815184, 1.31122",\
            "0.344747, 0.387316, 0.418253, 0.47208, 0.591126, 0.839527, 1.31664",\
            "0.650664, 0.696067, 0.717371, 0.749001, 0.826397, 1.00663, 1.394",\
            "1.32075, 1.32222, 1.33974, 1.36759, 1.40988, 1.51956, 1.78683",\
            "2.53362, 2.54556, 2.55424, 2.58032, 2.64105, 2.73077, 2.87826" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0883262, 0.0870584, 0.0868878, 0.0881303, 0.092055, 0.0999894, 0.11456",\
            "0.0822395, 0.0802339, 0.0788795, 0.0787147, 0.0810544, 0.0876513, 0.10113",\
            "0.0841612, 0.0821256, 0.0798585, 0.0780924, 0.0785222, 0.0832055, 0.0947512",\
            "0.0911489, 0.0898625, 0.0870187, 0.0833948, 0.0804498, 0.0807972, 0.0883066",\
            "0.107167, 0.106643, 0.104157, 0.0991532, 0.092843, 0.0870516, 0.0864543",\
            "0.143088, 0.139723, 0.137913, 0.133424, 0.125024, 0.113124, 0.101627",\
            "0.21992, 0.213029, 0.209597, 0.204425, 0.195208, 0.179078, 0.157041" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0776668, 0.0787719, 0.0786904, 0.0797409, 0.0832726, 0.0909284, 0.105238",\
            "0.0716884, 0.0719253, 0.0708494, 0.0705219, 0.072708, 0.0790255, 0.0921805",\
            "0.0729638, 0.0729193, 0.0710799, 0.069392, 0.069712, 0.0742446, 0.0857517",\
            "0.0785187, 0.0783689, 0.0761853, 0.0731426, 0.0706988, 0.0714026, 0.0790175",\
            "0.0918784, 0.0910789, 0.0894679, 0.085434, 0.0798651, 0.0751671, 0.0755488",\
            "0.122934, 0.119408, 0.117254, 0.113301, 0.105355, 0.0951314, 0.0854066",\
            "0.191282, 0.184646, 0.180984, 0.175072, 0.16567, 0.150037, 0.128943" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.167123, 0.254945, 0.306746, 0.380419, 0.490239, 0.667155, 0.960523",\
            "0.202282, 0.289162, 0.341365, 0.415041, 0.52506, 0.701898, 0.995156",\
            "0.237541, 0.324272, 0.376122, 0.450252, 0.5602, 0.737417, 1.0306",\
            "0.305018, 0.392584, 0.444063, 0.517752, 0.628124, 0.805591, 1.0994",\
            "0.413466, 0.507149, 0.559254, 0.63245, 0.742123, 0.919136, 1.21279",\
            "0.564403, 0.673637, 0.729027, 0.803356, 0.910745, 1.08568, 1.37944",\
            "0.769522, 0.904885, 0.966982, 1.04777, 1.15448, 1.32447, 1.61533" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0781756, 0.201356, 0.2664, 0.371435, 0.553973, 0.862272, 1.3829",\
            "0.0780659, 0.201389, 0.266637, 0.371377, 0.553855, 0.862252, 1.38315",\
            "0.0783165, 0.201496, 0.266687, 0.371361, 0.553924, 0.862385, 1.38316",\
            "0.0809339, 0.202307, 0.267288, 0.371308, 0.554254, 0.862429, 1.38311",\
            "0.0977544, 0.21185, 0.273311, 0.375159, 0.555861, 0.863305, 1.38343",\
            "0.128748, 0.239918, 0.293392, 0.387379, 0.562978, 0.867331, 1.38469",\
            "0.175315, 0.292759, 0.337115, 0.418946, 0.58426, 0.879, 1.38853" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.203387, 0.257645, 0.296067, 0.35814, 0.458943, 0.631674, 0.923273",\
            "0.238895, 0.292315, 0.330836, 0.393172, 0.494201, 0.666472, 0.957935",\
            "0.274579, 0.327649, 0.365417, 0.428268, 0.529207, 0.701666, 0.992911",\
            "0.341239, 0.395082, 0.432716, 0.494798, 0.595848, 0.768854, 1.06022",\
            "0.444348, 0.499565, 0.53785, 0.599609, 0.699791, 0.872895, 1.16487",\
            "0.589563, 0.646378, 0.684925, 0.747293, 0.84726, 1.01944, 1.31222",\
            "0.78985, 0.850244, 0.889851, 0.952993, 1.05386, 1.22442, 1.51548" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.116208, 0.19097, 0.244584, 0.341125, 0.515464, 0.811532, 1.3095",\
            "0.11591, 0.190985, 0.24454, 0.341419, 0.515452, 0.811633, 1.30949",\
            "0.115316, 0.190636, 0.244309, 0.341496, 0.515445, 0.811605, 1.30968",\
            "0.11233, 0.189974, 0.243759, 0.341249, 0.515291, 0.81173, 1.30967",\
            "0.109227, 0.189407, 0.244161, 0.341471, 0.515566, 0.811375, 1.30931",\
            "0.106398, 0.189685, 0.243822, 0.34068, 0.515096, 0.812447, 1.31058",\
            "0.10753, 0.192013, 0.246131, 0.342169, 0.515916, 0.812152, 1.31028" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.125425, 0.127699, 0.128539, 0.130994, 0.135807, 0.144005, 0.158376",\
            "0.125468, 0.127355, 0.128227, 0.130641, 0.135457, 0.143748, 0.158192",\
            "0.125355, 0.127104, 0.127956, 0.130492, 0.135299, 0.143636, 0.158127",\
            "0.1255, 0.12777, 0.12864, 0.131147, 0.136011, 0.144344, 0.158921",\
            "0.127745, 0.132153, 0.13284, 0.13517, 0.139962, 0.148343, 0.162959",\
            "0.132882, 0.141284, 0.1418, 0.143625, 0.148138, 0.156506, 0.171027",\
            "0.142939, 0.156772, 0.156992, 0.158502, 0.162471, 0.170369, 0.184473" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.114458, 0.117097, 0.117077, 0.117757, 0.120515, 0.127422, 0.14116",\
            "0.114714, 0.116876, 0.116935, 0.117598, 0.120353, 0.127173, 0.140881",\
            "0.115025, 0.11701, 0.116909, 0.117565, 0.120353, 0.127169, 0.140894",\
            "0.116032, 0.117903, 0.117813, 0.118364, 0.121083, 0.127773, 0.141436",\
            "0.118429, 0.120248, 0.120148, 0.120693, 0.123384, 0.129923, 0.143444",\
            "0.122566, 0.124631, 0.124358, 0.124733, 0.127028, 0.133538, 0.14711",\
            "0.129403, 0.131804, 0.131397, 0.131457, 0.133519, 0.13977, 0.153189" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.0115845;
      rise_capacitance : 0.011589;
      fall_capacitance : 0.0115801;
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.033, 0.12, 0.1515, 0.165",\
            "0.078, 0.135, 0.1425, 0.126",\
            "0.1875, 0.2115, 0.222, 0.2145",\
            "0.37, 0.328, 0.3145, 0.301" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.048, 0.228, 0.36, 0.484",\
            "-0.084, 0.087, 0.225, 0.361",\
            "-0.108, -0.051, 0.069, 0.172",\
            "-0.106, -0.16, -0.094, 0.021" \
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
            "0.069, 0.096, 0.1095, 0.132",\
            "0.292992, 0.232992, 0.213492, 0.226992",\
            "0.56298, 0.51498, 0.51348, 0.52098",\
            "0.94996, 0.90196, 0.91846, 0.96196" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.024, -0.198, -0.33, -0.457",\
            "0.211992, 0.037992, -0.118008, -0.278008",\
            "0.48798, 0.33798, 0.22998, 0.11198",\
            "0.85796, 0.72596, 0.65996, 0.59596" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.00261963;
      rise_capacitance : 0.00260676;
      fall_capacitance : 0.0026325;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.212, 0.593616, 1.22004, 2.26708");
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0279896, 0.0277923, 0.0276947, 0.0277012, 0.0280774, 0.0292714, 0.0323297");
        }
        fall_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0115965, 0.0176662, 0.0203641, 0.0222871, 0.0230865, 0.0242747, 0.0273244");
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
