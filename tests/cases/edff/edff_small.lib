/* written by timingstrip.characterize (run.characterize, liberty.write) from cells/edff_x1.spice at tt_027C_1v80, as a test case; do not edit */
library ("timingstrip__tt_027C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 1.5;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 27;
  operating_conditions ("tt_027C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 27;
  }
  default_operating_conditions : "tt_027C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("delay_edff_x1") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
    index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
  }
  power_lut_template ("energy_edff_x1") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
    index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
  }
  lu_table_template ("pulse_edff_x1") {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.050000");
  }
  lu_table_template ("constraint_edff_x1") {
    variable_1 : related_pin_transition;
    index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
  }
  cell ("edff_x1") {
    area : 50.0000;
    cell_leakage_power : 0.0969906;
    leakage_power () {
      when : "!CLK&!CLKS&!D&!ERR&!Q";
      value : 0.0983471;
    }
    leakage_power () {
      when : "!CLK&!CLKS&!D&ERR&!Q";
      value : 0.0957602;
    }
    leakage_power () {
      when : "!CLK&!CLKS&!D&ERR&Q";
      value : 0.0983659;
    }
    leakage_power () {
      when : "!CLK&!CLKS&!D&!ERR&Q";
      value : 0.0958918;
    }
    leakage_power () {
      when : "!CLK&!CLKS&D&!ERR&!Q";
      value : 0.0981675;
    }
    leakage_power () {
      when : "!CLK&!CLKS&D&ERR&!Q";
      value : 0.0955618;
    }
    leakage_power () {
      when : "!CLK&!CLKS&D&ERR&Q";
      value : 0.0981677;
    }
    leakage_power () {
      when : "!CLK&!CLKS&D&!ERR&Q";
      value : 0.095675;
    }
    leakage_power () {
      when : "!CLK&CLKS&!D&!ERR&!Q";
      value : 0.0983471;
    }
    leakage_power () {
      when : "!CLK&CLKS&!D&ERR&Q";
      value : 0.098366;
    }
    leakage_power () {
      when : "!CLK&CLKS&D&ERR&!Q";
      value : 0.0955618;
    }
    leakage_power () {
      when : "!CLK&CLKS&D&!ERR&Q";
      value : 0.095675;
    }
    leakage_power () {
      when : "CLK&!CLKS&!D&!ERR&!Q";
      value : 0.098347;
    }
    leakage_power () {
      when : "CLK&!CLKS&!D&ERR&!Q";
      value : 0.0957598;
    }
    leakage_power () {
      when : "CLK&!CLKS&!D&ERR&Q";
      value : 0.0981497;
    }
    leakage_power () {
      when : "CLK&!CLKS&!D&!ERR&Q";
      value : 0.0956756;
    }
    leakage_power () {
      when : "CLK&!CLKS&D&!ERR&!Q";
      value : 0.0983837;
    }
    leakage_power () {
      when : "CLK&!CLKS&D&ERR&!Q";
      value : 0.0957778;
    }
    leakage_power () {
      when : "CLK&!CLKS&D&ERR&Q";
      value : 0.0981679;
    }
    leakage_power () {
      when : "CLK&!CLKS&D&!ERR&Q";
      value : 0.095675;
    }
    leakage_power () {
      when : "CLK&CLKS&!D&!ERR&!Q";
      value : 0.098347;
    }
    leakage_power () {
      when : "CLK&CLKS&!D&ERR&Q";
      value : 0.09815;
    }
    leakage_power () {
      when : "CLK&CLKS&D&ERR&!Q";
      value : 0.0957778;
    }
    leakage_power () {
      when : "CLK&CLKS&D&!ERR&Q";
      value : 0.095675;
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    latch ("IS", "IS_N") {
      enable : "CLKS";
      data_in : "D";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("CLK") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001333;
      rise_capacitance : 0.001333;
      fall_capacitance : 0.001333;
      max_transition : 1.5;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint ("pulse_edff_x1") {
          index_1 ("0.010000, 0.050000");
          values ("0.187109, 0.184619");
        }
        fall_constraint ("pulse_edff_x1") {
          index_1 ("0.010000, 0.050000");
          values ("0.240430, 0.244385");
        }
      }
    }
    pin ("CLKS") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001333;
      rise_capacitance : 0.001333;
      fall_capacitance : 0.001333;
      max_transition : 1.5;
      clock : true;
      timing () {
        related_pin : "CLKS";
        timing_type : min_pulse_width;
        rise_constraint ("pulse_edff_x1") {
          index_1 ("0.010000, 0.050000");
          values ("0.171875, 0.169678");
        }
      }
    }
    pin ("D") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002100;
      rise_capacitance : 0.002108;
      fall_capacitance : 0.002092;
      max_transition : 1.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          values ("0.156250, 0.148438, 0.140625, 0.117188, 0.171875");
        }
        fall_constraint ("constraint_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          values ("0.179688, 0.179688, 0.195313, 0.359375, 0.804688");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          values ("0.039062, 0.039062, 0.039062, 0.015625, -0.046875");
        }
        fall_constraint ("constraint_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          values ("-0.007812, -0.015625, -0.023438, -0.078125, -0.218750");
        }
      }
      timing () {
        related_pin : "CLKS";
        timing_type : setup_falling;
        rise_constraint ("constraint_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          values ("0.078125, 0.070312, 0.039062, -0.023438, -0.179688");
        }
        fall_constraint ("constraint_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          values ("0.187500, 0.187500, 0.203125, 0.296875, 0.468750");
        }
      }
      timing () {
        related_pin : "CLKS";
        timing_type : hold_falling;
        rise_constraint ("constraint_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          values ("0.000000, 0.007812, 0.023438, 0.070312, 0.218750");
        }
        fall_constraint ("constraint_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          values ("-0.164063, -0.164063, -0.164063, -0.234375, -0.359375");
        }
      }
    }
    pin ("ERR") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ ^ IS";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise ("delay_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.326430, 0.348320, 0.384987, 0.495402, 0.679097", \
            "0.340658, 0.362544, 0.399214, 0.509635, 0.693323", \
            "0.367662, 0.389538, 0.426214, 0.536632, 0.720325", \
            "0.409375, 0.431255, 0.467921, 0.578341, 0.762032", \
            "0.434078, 0.455962, 0.492636, 0.603043, 0.786736");
        }
        rise_transition ("delay_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.034176, 0.063857, 0.114776, 0.270707, 0.531875", \
            "0.034176, 0.063856, 0.114754, 0.270713, 0.531880", \
            "0.034175, 0.063877, 0.114765, 0.270713, 0.531879", \
            "0.034172, 0.063834, 0.114770, 0.270715, 0.531882", \
            "0.034188, 0.063873, 0.114779, 0.270710, 0.531881");
        }
        cell_fall ("delay_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.363797, 0.381673, 0.404702, 0.460785, 0.544141", \
            "0.377245, 0.395111, 0.418144, 0.474225, 0.557583", \
            "0.403711, 0.421576, 0.444609, 0.500691, 0.584048", \
            "0.447319, 0.465187, 0.488230, 0.544300, 0.627662", \
            "0.480811, 0.498669, 0.521705, 0.577766, 0.661135");
        }
        fall_transition ("delay_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.028812, 0.042978, 0.063721, 0.122848, 0.223687", \
            "0.028806, 0.042978, 0.063740, 0.122848, 0.223694", \
            "0.028806, 0.042978, 0.063739, 0.122848, 0.223694", \
            "0.028804, 0.042989, 0.063744, 0.122848, 0.223706", \
            "0.028800, 0.042977, 0.063743, 0.122841, 0.223706");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.031522, 0.036743, 0.045205, 0.069956, 0.110692", \
            "0.031220, 0.036442, 0.044904, 0.069655, 0.110392", \
            "0.030926, 0.036148, 0.044610, 0.069360, 0.110099", \
            "0.030978, 0.036198, 0.044658, 0.069408, 0.110148", \
            "0.032105, 0.037326, 0.045788, 0.070536, 0.111275");
        }
        fall_power ("energy_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.031191, 0.036503, 0.044983, 0.069671, 0.110345", \
            "0.030889, 0.036202, 0.044682, 0.069371, 0.110045", \
            "0.030595, 0.035907, 0.044386, 0.069076, 0.109751", \
            "0.030648, 0.035961, 0.044440, 0.069128, 0.109805", \
            "0.031785, 0.037097, 0.045575, 0.070263, 0.110940");
        }
      }
      timing () {
        related_pin : "CLKS";
        timing_type : rising_edge;
        cell_rise ("delay_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.281479, 0.306693, 0.345086, 0.456936, 0.641356", \
            "0.293564, 0.318773, 0.357181, 0.469024, 0.653445", \
            "0.314925, 0.340138, 0.378543, 0.490392, 0.674808", \
            "0.348101, 0.373334, 0.411733, 0.523567, 0.707982", \
            "0.366809, 0.392016, 0.430433, 0.542269, 0.726701");
        }
        rise_transition ("delay_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.034665, 0.064108, 0.114699, 0.270560, 0.531818", \
            "0.034665, 0.064111, 0.114693, 0.270563, 0.531818", \
            "0.034667, 0.064109, 0.114683, 0.270560, 0.531818", \
            "0.034683, 0.064114, 0.114682, 0.270562, 0.531816", \
            "0.034675, 0.064103, 0.114689, 0.270559, 0.531821");
        }
        cell_fall ("delay_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.340169, 0.358985, 0.382687, 0.439180, 0.522678", \
            "0.352259, 0.371092, 0.394787, 0.451281, 0.534778", \
            "0.373638, 0.392447, 0.416150, 0.472644, 0.556141", \
            "0.406748, 0.425553, 0.449259, 0.505763, 0.589251", \
            "0.425387, 0.444200, 0.467904, 0.524397, 0.607894");
        }
        fall_transition ("delay_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.029449, 0.043289, 0.064012, 0.122994, 0.223531", \
            "0.029447, 0.043316, 0.064014, 0.122995, 0.223540", \
            "0.029446, 0.043360, 0.064010, 0.122999, 0.223535", \
            "0.029450, 0.043297, 0.064014, 0.122996, 0.223529", \
            "0.029479, 0.043307, 0.064019, 0.122993, 0.223533");
        }
      }
      internal_power () {
        related_pin : "CLKS";
        rise_power ("energy_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.021941, 0.022139, 0.022322, 0.022543, 0.022653", \
            "0.021592, 0.021790, 0.021974, 0.022193, 0.022304", \
            "0.021332, 0.021530, 0.021713, 0.021934, 0.022043", \
            "0.021457, 0.021656, 0.021836, 0.022056, 0.022167", \
            "0.022703, 0.022900, 0.023084, 0.023303, 0.023414");
        }
        fall_power ("energy_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.021466, 0.021695, 0.021898, 0.022097, 0.022181", \
            "0.021116, 0.021345, 0.021548, 0.021747, 0.021831", \
            "0.020856, 0.021084, 0.021287, 0.021487, 0.021570", \
            "0.020979, 0.021206, 0.021409, 0.021608, 0.021692", \
            "0.022229, 0.022456, 0.022660, 0.022859, 0.022942");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise ("delay_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.300436, 0.325666, 0.364057, 0.475897, 0.660317", \
            "0.315728, 0.340952, 0.379349, 0.491190, 0.675607", \
            "0.352331, 0.377554, 0.415951, 0.527789, 0.712207", \
            "0.476853, 0.502095, 0.540470, 0.652313, 0.836741", \
            "0.750437, 0.775906, 0.814353, 0.926188, 1.110690");
        }
        rise_transition ("delay_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.034664, 0.064109, 0.114686, 0.270558, 0.531821", \
            "0.034664, 0.064110, 0.114715, 0.270558, 0.531818", \
            "0.034667, 0.064110, 0.114714, 0.270559, 0.531820", \
            "0.034751, 0.064155, 0.114722, 0.270564, 0.531824", \
            "0.035720, 0.064804, 0.115064, 0.270717, 0.531903");
        }
        cell_fall ("delay_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.358963, 0.377794, 0.401494, 0.457988, 0.541479", \
            "0.374252, 0.393092, 0.416779, 0.473273, 0.556765", \
            "0.410863, 0.429678, 0.453380, 0.509871, 0.593361", \
            "0.534403, 0.553215, 0.576913, 0.633411, 0.716901", \
            "0.800042, 0.818833, 0.842528, 0.899013, 0.982496");
        }
        fall_transition ("delay_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.029497, 0.043313, 0.064025, 0.122998, 0.223539", \
            "0.029456, 0.043361, 0.064016, 0.122992, 0.223540", \
            "0.029461, 0.043361, 0.064024, 0.122996, 0.223532", \
            "0.029524, 0.043437, 0.064085, 0.123042, 0.223553", \
            "0.029803, 0.043680, 0.064294, 0.123189, 0.223634");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("energy_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.022797, 0.022995, 0.023180, 0.023399, 0.023510", \
            "0.022638, 0.022836, 0.023021, 0.023241, 0.023351", \
            "0.022494, 0.022693, 0.022877, 0.023096, 0.023207", \
            "0.022361, 0.022559, 0.022739, 0.022959, 0.023070", \
            "0.022797, 0.022983, 0.023158, 0.023374, 0.023493");
        }
        fall_power ("energy_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.022353, 0.022580, 0.022785, 0.022984, 0.023069", \
            "0.022172, 0.022400, 0.022604, 0.022804, 0.022888", \
            "0.022012, 0.022239, 0.022442, 0.022642, 0.022726", \
            "0.021869, 0.022093, 0.022295, 0.022496, 0.022581", \
            "0.022301, 0.022517, 0.022717, 0.022922, 0.023011");
        }
      }
    }
    pin ("Q") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      max_capacitance : 0.05;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise ("delay_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.270176, 0.294264, 0.332098, 0.444278, 0.628578", \
            "0.283612, 0.307701, 0.345542, 0.457717, 0.642020", \
            "0.310078, 0.334168, 0.372008, 0.484183, 0.668486", \
            "0.353704, 0.377794, 0.415635, 0.527807, 0.712111", \
            "0.387233, 0.411321, 0.449156, 0.561328, 0.745628");
        }
        rise_transition ("delay_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.032550, 0.061748, 0.113161, 0.270002, 0.530825", \
            "0.032549, 0.061745, 0.113156, 0.270002, 0.530826", \
            "0.032549, 0.061746, 0.113157, 0.270003, 0.530826", \
            "0.032558, 0.061750, 0.113161, 0.270002, 0.530832", \
            "0.032569, 0.061757, 0.113157, 0.269998, 0.530827");
        }
        cell_fall ("delay_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.251971, 0.272325, 0.297172, 0.355966, 0.439913", \
            "0.266197, 0.286551, 0.311398, 0.370194, 0.454140", \
            "0.293175, 0.313544, 0.338397, 0.397195, 0.481141", \
            "0.334888, 0.355260, 0.380109, 0.438901, 0.522851", \
            "0.359599, 0.379969, 0.404821, 0.463611, 0.547559");
        }
        fall_transition ("delay_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.031564, 0.045248, 0.066485, 0.125318, 0.223845", \
            "0.031562, 0.045267, 0.066488, 0.125311, 0.223841", \
            "0.031559, 0.045269, 0.066486, 0.125317, 0.223846", \
            "0.031558, 0.045270, 0.066481, 0.125303, 0.223847", \
            "0.031574, 0.045272, 0.066491, 0.125320, 0.223855");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.029500, 0.033109, 0.038855, 0.055494, 0.082733", \
            "0.029204, 0.032814, 0.038560, 0.055199, 0.082439", \
            "0.028840, 0.032450, 0.038195, 0.054835, 0.082074", \
            "0.028804, 0.032412, 0.038158, 0.054796, 0.082036", \
            "0.029868, 0.033477, 0.039221, 0.055858, 0.083099");
        }
        fall_power ("energy_edff_x1") {
          index_1 ("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
          index_2 ("0.002000, 0.005000, 0.010000, 0.025000, 0.050000");
          values ("0.030942, 0.034657, 0.040459, 0.057038, 0.084190", \
            "0.030635, 0.034350, 0.040152, 0.056732, 0.083884", \
            "0.030410, 0.034125, 0.039927, 0.056506, 0.083660", \
            "0.030552, 0.034268, 0.040068, 0.056647, 0.083802", \
            "0.031755, 0.035470, 0.041271, 0.057850, 0.085004");
        }
      }
    }
  }
}
