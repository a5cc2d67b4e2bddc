library (tables) {
  time_unit : "1ns" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 1.2 ;
  operating_conditions (tt_1p20V_25C) {
    process : 1 ;
    temperature : 25 ;
    voltage : 1.2 ;
  }
  default_operating_conditions : tt_1p20V_25C ;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.15") ;
    index_2 ("0.005, 0.01, 0.015") ;
  }
  lu_table_template (load_first_3x2) {
    variable_1 : total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    index_1 ("0.005, 0.01, 0.015") ;
    index_2 ("0.05, 0.15") ;
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time ;
    index_1 ("0.05, 0.15") ;
  }
  cell (probe_1) {
    area : 2.0 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
      max_transition : 0.0966 ;
      internal_power () {
        fall_power (passive_2) {
          values ("0.001, 0.002") ;
        }
      }
    }
    pin (B) {
      direction : input ;
      capacitance : 0.003 ;
    }
    pin (Y) {
      direction : output ;
      function : "A & B" ;
      max_capacitance : 0.18 ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_2x3) {
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6") ;
        }
        cell_fall (delay_2x3) {
          index_1 ("0.02, 0.04") ;
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6") ;
        }
        rise_transition (load_first_3x2) {
          values ("0.1, 0.4", "0.2, 0.5", "0.3, 0.6") ;
        }
      }
    }
  }
}
