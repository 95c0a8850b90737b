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
                  "-0.002, 0.003, -0.007