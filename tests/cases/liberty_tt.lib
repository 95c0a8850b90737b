library (gleam_case_tt) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1mW" ;
  capacitive_load_unit (1, ff) ;
  nom_process : 1 ;
  nom_voltage : 3.3 ;
  nom_temperature : 27 ;
  voltage_map (GND, 0) ;
  voltage_map (VEE, -3.3) ;
  slew_lower_threshold_pct_rise : 10 ;
  slew_upper_threshold_pct_rise : 90 ;
  slew_lower_threshold_pct_fall : 10 ;
  slew_upper_threshold_pct_fall : 90 ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;

  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.02, 0.04") ;
    index_2 ("2, 8, 16") ;
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition ;
    variable_2 : constrained_pin_transition ;
    index_1 ("0.01, 0.02, 0.04") ;
    index_2 ("0.01, 0.02, 0.04") ;
  }

  cell (cml_lat_nx1_i0p5) {
    area : 683.8272 ;
    cell_leakage_power : 1.65 ;
    leakage_power () {
      when : "!CK & !D" ;
      value : 1.64 ;
    }
    leakage_power () {
      when : "CK & D" ;
      value : 1.66 ;
    }
    pg_pin (GND) {
      voltage_name : GND ;
      pg_type : primary_power ;
    }
    pg_pin (VEE) {
      voltage_name : VEE ;
      pg_type : primary_ground ;
    }
    latch (IQ, IQN) {
      enable : "CK" ;
      data_in : "D" ;
    }
    pin (D) {
      direction : input ;
      related_power_pin : GND ;
      related_ground_pin : VEE ;
      capacitance : 4.1 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (constraint_3x3) {
          values ("0.011, 0.012, 0.014", \
                  "0.013, 0.015, 0.017", \
                  "0.016, 0.018, 0.021") ;
        }
        fall_constraint (constraint_3x3) {
          values ("0.010, 0.011, 0.013", \
                  "0.012, 0.014, 0.016", \
                  "0.015, 0.017, 0.020") ;
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
        rise_constraint (constraint_3x3) {
          values ("-0.004, -0.005, -0.007", \
                  "-0.003, -0.006, -0.008", \
                  "-0.001, -0.002, -0.009") ;
        }
        fall_constraint (constraint_3x3) {
          values ("-0.003, -0.004, -0.006", \
                  "-0.002, 0.003, -0.007", \
                  "0.001, -0.001, -0.008") ;
        }
      }
    }
    pin (D_N) {
      direction : input ;
      related_power_pin : GND ;
      related_ground_pin : VEE ;
      capacitance : 4.1 ;
    }
    pin (CK) {
      direction : input ;
      clock : true ;
      related_power_pin : GND ;
      related_ground_pin : VEE ;
      capacitance : 6.3 ;
    }
    pin (CK_N) {
      direction : input ;
      related_power_pin : GND ;
      related_ground_pin : VEE ;
      capacitance : 6.3 ;
    }
    pin (VBT) {
      direction : input ;
      capacitance : 2.2 ;
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      related_power_pin : GND ;
      related_ground_pin : VEE ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (delay_3x3) {
          values ("0.030, 0.034, 0.041", \
                  "0.031, 0.036, 0.043", \
                  "0.033, 0.038, 0.046") ;
        }
        rise_transition (delay_3x3) {
          values ("0.020, 0.024, 0.031", \
                  "0.021, 0.025, 0.032", \
                  "0.022, 0.026, 0.033") ;
        }
        cell_fall (delay_3x3) {
          values ("0.028, 0.032, 0.039", \
                  "0.029, 0.035, 0.042", \
                  "0.032, 0.037, 0.045") ;
        }
        fall_transition (delay_3x3) {
          values ("0.019, 0.023, 0.030", \
                  "0.020, 0.024, 0.031", \
                  "0.021, 0.025, 0.032") ;
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (delay_3x3) {
          values ("0.022, 0.026, 0.033", \
                  "0.023, 0.027, 0.034", \
                  "0.025, 0.029, 0.037") ;
        }
        rise_transition (delay_3x3) {
          values ("0.020, 0.024, 0.031", \
                  "0.021, 0.025, 0.032", \
                  "0.022, 0.026, 0.033") ;
        }
        cell_fall (delay_3x3) {
          values ("0.021, 0.025, 0.032", \
                  "0.022, 0.026, 0.035", \
                  "0.024, 0.028, 0.036") ;
        }
        fall_transition (delay_3x3) {
          values ("0.019, 0.023, 0.030", \
                  "0.020, 0.024, 0.031", \
                  "0.021, 0.025, 0.032") ;
        }
      }
    }
    pin (Q_N) {
      direction : output ;
      function : "IQN" ;
      related_power_pin : GND ;
      related_ground_pin : VEE ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (delay_3x3) {
          values ("0.029, 0.033, 0.040", \
                  "0.030, 0.035, 0.044", \
                  "0.032, 0.037, 0.047") ;
        }
        rise_transition (delay_3x3) {
          values ("0.020, 0.024, 0.031", \
                  "0.021, 0.025, 0.032", \
                  "0.022, 0.026, 0.033") ;
        }
        cell_fall (delay_3x3) {
          values ("0.027, 0.031, 0.038", \
                  "0.028, 0.034, 0.041", \
                  "0.031, 0.036, 0.044") ;
        }
        fall_transition (delay_3x3) {
          values ("0.019, 0.023, 0.030", \
                  "0.020, 0.024, 0.031", \
                  "0.021, 0.025, 0.032") ;
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (delay_3x3) {
          values ("0.021, 0.025, 0.032", \
                  "0.022, 0.026, 0.036", \
                  "0.024, 0.028, 0.035") ;
        }
        rise_transition (delay_3x3) {
          values ("0.020, 0.024, 0.031", \
                  "0.021, 0.025, 0.032", \
                  "0.022, 0.026, 0.033") ;
        }
        cell_fall (delay_3x3) {
          values ("0.022, 0.026, 0.033", \
                  "0.023, 0.027, 0.038", \
                  "0.025, 0.029, 0.034") ;
        }
        fall_transition (delay_3x3) {
          values ("0.019, 0.023, 0.030", \
                  "0.020, 0.024, 0.031", \
                  "0.021, 0.025, 0.032") ;
        }
      }
    }
  }

  cell (cml_dff_dup_nx1_i1p5) {
    area : 1367.6544 ;
    cell_leakage_power : 19.8 ;
    pg_pin (GND) {
      voltage_name : GND ;
      pg_type : primary_power ;
    }
    pg_pin (VEE) {
      voltage_name : VEE ;
      pg_type : primary_ground ;
    }
    ff (IQ, IQN) {
      clocked_on : "CK" ;
      next_state : "D" ;
    }
    pin (D) {
      direction : input ;
      related_power_pin : GND ;
      related_ground_pin : VEE ;
      capacitance : 9.2 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_3x3) {
          values ("0.018, 0.019, 0.021", \
                  "0.020, 0.022, 0.024", \
                  "0.023, 0.025, 0.028") ;
        }
        fall_constraint (constraint_3x3) {
          values ("0.017, 0.018, 0.020", \
                  "0.019, 0.023, 0.023", \
                  "0.022, 0.024, 0.027") ;
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_rising ;
        rise_constraint (constraint_3x3) {
          values ("-0.006, -0.007, -0.009", \
                  "-0.005, -0.004, -0.010", \
                  "-0.003, -0.004, -0.011") ;
        }
        fall_constraint (constraint_3x3) {
          values ("-0.005, -0.006, -0.008", \
                  "-0.004, -0.002, -0.009", \
                  "-0.002, -0.003, -0.010") ;
        }
      }
    }
    pin (D_N) {
      direction : input ;
      related_power_pin : GND ;
      related_ground_pin : VEE ;
      capacitance : 9.2 ;
    }
    pin (CK) {
      direction : input ;
      clock : true ;
      related_power_pin : GND ;
      related_ground_pin : VEE ;
      capacitance : 14.5 ;
    }
    pin (CK_N) {
      direction : input ;
      related_power_pin : GND ;
      related_ground_pin : VEE ;
      capacitance : 14.5 ;
    }
    pin (VBT) {
      direction : input ;
      capacitance : 8.8 ;
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      related_power_pin : GND ;
      related_ground_pin : VEE ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (delay_3x3) {
          index_2 ("5, 30, 60") ;
          values ("0.024, 0.029, 0.035", \
                  "0.025, 0.030, 0.038", \
                  "0.027, 0.032, 0.040") ;
        }
        rise_transition (delay_3x3) {
          index_2 ("5, 30, 60") ;
          values ("0.015, 0.020, 0.027", \
                  "0.016, 0.021, 0.028", \
                  "0.017, 0.022, 0.029") ;
        }
        cell_fall (delay_3x3) {
          index_2 ("5, 30, 60") ;
          values ("0.023, 0.028, 0.034", \
                  "0.024, 0.029, 0.037", \
                  "0.026, 0.031, 0.039") ;
        }
        fall_transition (delay_3x3) {
          index_2 ("5, 30, 60") ;
          values ("0.014, 0.019, 0.026", \
                  "0.015, 0.020, 0.027", \
                  "0.016, 0.021, 0.028") ;
        }
      }
    }
    pin (Q_N) {
      direction : output ;
      function : "IQN" ;
      related_power_pin : GND ;
      related_ground_pin : VEE ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (delay_3x3) {
          index_2 ("5, 30, 60") ;
          values ("0.024, 0.029, 0.035", \
                  "0.025, 0.030, 0.039", \
                  "0.027, 0.032, 0.040") ;
        }
        rise_transition (delay_3x3) {
          index_2 ("5, 30, 60") ;
          values ("0.015, 0.020, 0.027", \
                  "0.016, 0.021, 0.028", \
                  "0.017, 0.022, 0.029") ;
        }
        cell_fall (delay_3x3) {
          index_2 ("5, 30, 60") ;
          values ("0.023, 0.028, 0.034", \
                  "0.024, 0.029, 0.036", \
                  "0.026, 0.031, 0.039") ;
        }
        fall_transition (delay_3x3) {
          index_2 ("5, 30, 60") ;
          values ("0.014, 0.019, 0.026", \
                  "0.015, 0.020, 0.027", \
                  "0.016, 0.021, 0.028") ;
        }
      }
    }
  }
}
