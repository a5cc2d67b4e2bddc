library (probe_tt) {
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
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.15") ;
    index_2 ("0.005, 0.015") ;
  }
  cell (probe_1) {
    area : 2.0 ;
    cell_leakage_power : 1.5 ;
    pin (A) { direction : input ; capacitance : 0.002 ; max_transition : 0.0966 ; }
    pin (B) { direction : input ; capacitance : 0.003 ; }
    pin (Y) {
      direction : output ;
      function : "A & B" ;
      max_capacitance : 0.18 ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_2x2) { values ("0.010, 0.030", "0.050, 0.070") ; }
        rise_transition (delay_2x2) { values ("0.01, 0.01", "0.01, 0.01") ; }
      }
    }
  }
}
