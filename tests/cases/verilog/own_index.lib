library (sg13g2_sbd) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
  }
  power_lut_template (passive_energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
  }
  cell (case_pc_1) {
    area : 30;
    cell_leakage_power : 100;
    leakage_power () {
      value : 100;
      when : "!REQ&!ACK&!RN&!PC";
    }
    leakage_power () {
      value : 100;
      when : "!REQ&!ACK&RN&!PC";
    }
    leakage_power () {
      value : 100;
      when : "!REQ&!ACK&RN&PC";
    }
    leakage_power () {
      value : 100;
      when : "!REQ&ACK&!RN&!PC";
    }
    leakage_power () {
      value : 100;
      when : "!REQ&ACK&RN&!PC";
    }
    leakage_power () {
      value : 100;
      when : "REQ&!ACK&!RN&!PC";
    }
    leakage_power () {
      value : 100;
      when : "REQ&!ACK&RN&PC";
    }
    leakage_power () {
      value : 100;
      when : "REQ&ACK&!RN&!PC";
    }
    leakage_power () {
      value : 100;
      when : "REQ&ACK&RN&!PC";
    }
    statetable ("REQ ACK RN", "IQ") {
      table : "- - L : - : L, \
                - H H : - : L, \
                H L H : - : H, \
                L L H : - : N";
    }
    pin (REQ) {
      direction : "input";
      max_transition : 0.0966;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
    }
    pin (ACK) {
      direction : "input";
      max_transition : 0.0966;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
    }
    pin (RN) {
      direction : "input";
      max_transition : 0.0966;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
    }
    pin (PC) {
      direction : "output";
      state_function : "IQ";
      max_capacitance : 0.18;
      timing () {
        related_pin : "REQ";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!ACK&RN";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "1.1, 1.101, 1.102, 1.103, 1.104", \
            "1.11, 1.111, 1.112, 1.113, 1.114", \
            "1.12, 1.121, 1.122, 1.123, 1.124", \
            "1.13, 1.131, 1.132, 1.133, 1.134", \
            "1.14, 1.141, 1.142, 1.143, 1.144" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "1.1, 1.101, 1.102, 1.103, 1.104", \
            "1.11, 1.111, 1.112, 1.113, 1.114", \
            "1.12, 1.121, 1.122, 1.123, 1.124", \
            "1.13, 1.131, 1.132, 1.133, 1.134", \
            "1.14, 1.141, 1.142, 1.143, 1.144" \
          );
        }
      }
      timing () {
        related_pin : "ACK";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "RN";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "2.1, 2.101, 2.102, 2.103, 2.104", \
            "2.11, 2.111, 2.112, 2.113, 2.114", \
            "2.12, 2.121, 2.122, 2.123, 2.124", \
            "2.13, 2.131, 2.132, 2.133, 2.134", \
            "2.14, 2.141, 2.142, 2.143, 2.144" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "2.1, 2.101, 2.102, 2.103, 2.104", \
            "2.11, 2.111, 2.112, 2.113, 2.114", \
            "2.12, 2.121, 2.122, 2.123, 2.124", \
            "2.13, 2.131, 2.132, 2.133, 2.134", \
            "2.14, 2.141, 2.142, 2.143, 2.144" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "2.2, 2.201, 2.202, 2.203, 2.204", \
            "2.21, 2.211, 2.212, 2.213, 2.214", \
            "2.22, 2.221, 2.222, 2.223, 2.224", \
            "2.23, 2.231, 2.232, 2.233, 2.234", \
            "2.24, 2.241, 2.242, 2.243, 2.244" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "2.2, 2.201, 2.202, 2.203, 2.204", \
            "2.21, 2.211, 2.212, 2.213, 2.214", \
            "2.22, 2.221, 2.222, 2.223, 2.224", \
            "2.23, 2.231, 2.232, 2.233, 2.234", \
            "2.24, 2.241, 2.242, 2.243, 2.244" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!ACK";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "3.1, 3.101, 3.102, 3.103, 3.104", \
            "3.11, 3.111, 3.112, 3.113, 3.114", \
            "3.12, 3.121, 3.122, 3.123, 3.124", \
            "3.13, 3.131, 3.132, 3.133, 3.134", \
            "3.14, 3.141, 3.142, 3.143, 3.144" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "3.1, 3.101, 3.102, 3.103, 3.104", \
            "3.11, 3.111, 3.112, 3.113, 3.114", \
            "3.12, 3.121, 3.122, 3.123, 3.124", \
            "3.13, 3.131, 3.132, 3.133, 3.134", \
            "3.14, 3.141, 3.142, 3.143, 3.144" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "3.2, 3.201, 3.202, 3.203, 3.204", \
            "3.21, 3.211, 3.212, 3.213, 3.214", \
            "3.22, 3.221, 3.222, 3.223, 3.224", \
            "3.23, 3.231, 3.232, 3.233, 3.234", \
            "3.24, 3.241, 3.242, 3.243, 3.244" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "3.2, 3.201, 3.202, 3.203, 3.204", \
            "3.21, 3.211, 3.212, 3.213, 3.214", \
            "3.22, 3.221, 3.222, 3.223, 3.224", \
            "3.23, 3.231, 3.232, 3.233, 3.234", \
            "3.24, 3.241, 3.242, 3.243, 3.244" \
          );
        }
      }
      internal_power () {
        related_pin : "REQ";
        when : "!ACK&RN";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "1.1, 1.101, 1.102, 1.103, 1.104", \
            "1.11, 1.111, 1.112, 1.113, 1.114", \
            "1.12, 1.121, 1.122, 1.123, 1.124", \
            "1.13, 1.131, 1.132, 1.133, 1.134", \
            "1.14, 1.141, 1.142, 1.143, 1.144" \
          );
        }
      }
      internal_power () {
        related_pin : "ACK";
        when : "RN";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "2.1, 2.101, 2.102, 2.103, 2.104", \
            "2.11, 2.111, 2.112, 2.113, 2.114", \
            "2.12, 2.121, 2.122, 2.123, 2.124", \
            "2.13, 2.131, 2.132, 2.133, 2.134", \
            "2.14, 2.141, 2.142, 2.143, 2.144" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "2.2, 2.201, 2.202, 2.203, 2.204", \
            "2.21, 2.211, 2.212, 2.213, 2.214", \
            "2.22, 2.221, 2.222, 2.223, 2.224", \
            "2.23, 2.231, 2.232, 2.233, 2.234", \
            "2.24, 2.241, 2.242, 2.243, 2.244" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        when : "!ACK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "3.1, 3.101, 3.102, 3.103, 3.104", \
            "3.11, 3.111, 3.112, 3.113, 3.114", \
            "3.12, 3.121, 3.122, 3.123, 3.124", \
            "3.13, 3.131, 3.132, 3.133, 3.134", \
            "3.14, 3.141, 3.142, 3.143, 3.144" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "3.2, 3.201, 3.202, 3.203, 3.204", \
            "3.21, 3.211, 3.212, 3.213, 3.214", \
            "3.22, 3.221, 3.222, 3.223, 3.224", \
            "3.23, 3.231, 3.232, 3.233, 3.234", \
            "3.24, 3.241, 3.242, 3.243, 3.244" \
          );
        }
      }
    }
  }
}
