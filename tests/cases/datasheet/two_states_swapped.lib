library (probe) {
  time_unit : "1ns" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.15") ;
    index_2 ("0.005, 0.015") ;
  }
  cell (probe_1) {
    area : 2.0 ;
    cell_leakage_power : 1.5 ;
    leakage_power () { when : "A" ; value : 2.5 ; }
    leakage_power () { when : "!A" ; value : 0.5 ; }
    pin (A) { direction : input ; capacitance : 0.002 ; }
    pin (B) { direction : input ; capacitance : 0.003 ; }
    pin (Y) {
      direction : output ;
      function : "A & B" ;
      timing () {
        related_pin : "A" ;
        when : "!B" ;
        cell_rise (delay_2x2) { values ("0.020, 0.040", "0.060, 0.080") ; }
        rise_transition (delay_2x2) { values ("0.02, 0.02", "0.02, 0.02") ; }
      }
      timing () {
        related_pin : "A" ;
        when : "B" ;
        cell_rise (delay_2x2) { values ("0.010, 0.030", "0.050, 0.070") ; }
        rise_transition (delay_2x2) { values ("0.01, 0.01", "0.01, 0.01") ; }
      }
    }
  }
}
