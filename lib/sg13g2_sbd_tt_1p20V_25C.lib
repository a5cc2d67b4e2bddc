library (sg13g2_sbd_tt_1p20V_25C) {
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
  cell (sbd_pc_1) {
    area : 18.144;
    cell_leakage_power : 161.596;
    leakage_power () {
      value : 154.466;
      when : "!REQ&!ACK&!RN&!PC";
    }
    leakage_power () {
      value : 178.207;
      when : "!REQ&!ACK&RN&!PC";
    }
    leakage_power () {
      value : 200.712;
      when : "!REQ&!ACK&RN&PC";
    }
    leakage_power () {
      value : 145.802;
      when : "!REQ&ACK&!RN&!PC";
    }
    leakage_power () {
      value : 134.61;
      when : "!REQ&ACK&RN&!PC";
    }
    leakage_power () {
      value : 163.29;
      when : "REQ&!ACK&!RN&!PC";
    }
    leakage_power () {
      value : 185.927;
      when : "REQ&!ACK&RN&PC";
    }
    leakage_power () {
      value : 143.953;
      when : "REQ&ACK&!RN&!PC";
    }
    leakage_power () {
      value : 147.396;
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
      max_transition : 1.263;
      capacitance : 0.00169531;
      rise_capacitance : 0.00170019;
      fall_capacitance : 0.00169042;
      internal_power () {
        fall_power (passive_energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ( \
            "0.00134547, 0.0013422, 0.00134279, 0.00134345, 0.00134571" \
          );
        }
      }
    }
    pin (ACK) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00302659;
      rise_capacitance : 0.00302623;
      fall_capacitance : 0.00302694;
    }
    pin (RN) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00192511;
      rise_capacitance : 0.00193202;
      fall_capacitance : 0.00191821;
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
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0888251, 0.161151, 0.276762, 0.396029, 0.594415", \
            "0.116453, 0.188466, 0.304347, 0.423722, 0.622172", \
            "0.174994, 0.2482, 0.364578, 0.483994, 0.68254", \
            "0.215514, 0.292317, 0.407991, 0.527821, 0.726312", \
            "0.251281, 0.339552, 0.453664, 0.572371, 0.770789" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0331124, 0.118864, 0.282261, 0.454465, 0.742087", \
            "0.0333314, 0.118936, 0.282265, 0.454468, 0.742089", \
            "0.0424967, 0.121547, 0.283377, 0.454773, 0.742117", \
            "0.0564584, 0.126101, 0.285563, 0.456671, 0.743368", \
            "0.0765525, 0.138714, 0.288132, 0.458305, 0.745356" \
          );
        }
      }
      timing () {
        related_pin : "ACK";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "RN";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.136739, 0.209667, 0.325944, 0.445456, 0.644013", \
            "0.168091, 0.240985, 0.357278, 0.476793, 0.675353", \
            "0.222184, 0.295065, 0.411322, 0.530886, 0.729487", \
            "0.266732, 0.339579, 0.455881, 0.575481, 0.774092", \
            "0.330216, 0.403267, 0.519591, 0.639206, 0.837853" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0331413, 0.118781, 0.282283, 0.454496, 0.742098", \
            "0.033108, 0.118744, 0.282297, 0.454508, 0.742101", \
            "0.0333381, 0.119027, 0.282112, 0.454475, 0.742039", \
            "0.0335912, 0.119051, 0.28223, 0.454534, 0.742059", \
            "0.034522, 0.119356, 0.282156, 0.454487, 0.742051" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.117714, 0.178228, 0.271882, 0.367602, 0.526285", \
            "0.145688, 0.206172, 0.299842, 0.395576, 0.554259", \
            "0.187872, 0.248328, 0.342075, 0.437798, 0.596501", \
            "0.220298, 0.280734, 0.374478, 0.470272, 0.628968", \
            "0.261047, 0.321571, 0.415429, 0.511247, 0.669992" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0279909, 0.0928705, 0.214754, 0.342768, 0.556221", \
            "0.0279968, 0.0928988, 0.214752, 0.342779, 0.55622", \
            "0.0281523, 0.0929671, 0.214761, 0.342784, 0.5563", \
            "0.0283514, 0.0929505, 0.214781, 0.342898, 0.556335", \
            "0.0291112, 0.0932619, 0.21486, 0.342836, 0.556253" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!ACK";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.100845, 0.173808, 0.290081, 0.409587, 0.608141", \
            "0.128785, 0.201444, 0.317823, 0.437402, 0.636013", \
            "0.191077, 0.265603, 0.382132, 0.50175, 0.700457", \
            "0.240685, 0.319556, 0.436062, 0.555928, 0.754423", \
            "0.298882, 0.388907, 0.505261, 0.62436, 0.822836" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0331275, 0.118762, 0.282288, 0.454501, 0.742099", \
            "0.0331222, 0.118725, 0.282311, 0.454522, 0.742104", \
            "0.0401585, 0.121228, 0.282856, 0.454623, 0.742079", \
            "0.0521466, 0.126425, 0.285069, 0.456093, 0.742825", \
            "0.0727537, 0.139543, 0.289378, 0.458672, 0.744844" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0931789, 0.153119, 0.246324, 0.341826, 0.500305", \
            "0.126194, 0.185925, 0.279321, 0.374866, 0.533398", \
            "0.211599, 0.273339, 0.366812, 0.46243, 0.621024", \
            "0.285765, 0.35241, 0.446216, 0.541744, 0.699978", \
            "0.387756, 0.463449, 0.557984, 0.653193, 0.811333" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0272709, 0.0922291, 0.214115, 0.342197, 0.555702", \
            "0.0273408, 0.0922725, 0.214088, 0.342223, 0.555795", \
            "0.0356261, 0.0947648, 0.214648, 0.342447, 0.555889", \
            "0.0483519, 0.10204, 0.217997, 0.34421, 0.556763", \
            "0.0685161, 0.116246, 0.225054, 0.349094, 0.560119" \
          );
        }
      }
      internal_power () {
        related_pin : "REQ";
        when : "!ACK&RN";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00805786, 0.00861644, 0.00877244, 0.00880089, 0.00881649", \
            "0.00787863, 0.00835662, 0.00860082, 0.00866166, 0.00869647", \
            "0.00778663, 0.00808966, 0.00840179, 0.00852359, 0.0086124", \
            "0.00809993, 0.00821965, 0.00850441, 0.00863989, 0.0087563", \
            "0.00900745, 0.00884286, 0.0090699, 0.0092049, 0.00933451" \
          );
        }
      }
      internal_power () {
        related_pin : "ACK";
        when : "RN";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0144018, 0.0151448, 0.0154874, 0.0155833, 0.0156457", \
            "0.0142601, 0.0149957, 0.015341, 0.0154381, 0.0155029", \
            "0.0146583, 0.0153633, 0.0157205, 0.0158256, 0.0158952", \
            "0.0154584, 0.016144, 0.0164986, 0.0166139, 0.0166895", \
            "0.0173086, 0.0179387, 0.0183171, 0.0184425, 0.0185265" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0132212, 0.0140676, 0.0142936, 0.0143554, 0.0143912", \
            "0.0129505, 0.0137927, 0.014024, 0.0140871, 0.0141235", \
            "0.0132732, 0.0140857, 0.0143342, 0.0144043, 0.014446", \
            "0.014071, 0.0148479, 0.0151173, 0.0151978, 0.0152471", \
            "0.0159378, 0.0166564, 0.0169583, 0.0170568, 0.0171199" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        when : "!ACK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00779655, 0.008549, 0.0088886, 0.00898329, 0.00904569", \
            "0.00768209, 0.00834582, 0.00871518, 0.00883086, 0.00891007", \
            "0.00766115, 0.0081127, 0.00850631, 0.00866759, 0.00879119", \
            "0.00795455, 0.00822397, 0.00857641, 0.00875269, 0.0089051", \
            "0.00907957, 0.00905141, 0.0093285, 0.0094929, 0.00965371" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0120564, 0.0129398, 0.0131412, 0.0131931, 0.0132222", \
            "0.0118083, 0.0126008, 0.0128625, 0.0129384, 0.012984", \
            "0.011874, 0.0124469, 0.0128033, 0.0129402, 0.0130362", \
            "0.0124769, 0.0128344, 0.0131921, 0.0133554, 0.013482", \
            "0.0140243, 0.0140446, 0.0143544, 0.0145286, 0.0146798" \
          );
        }
      }
    }
  }
  cell (sbd_mdelay4_1) {
    area : 38.1024;
    cell_leakage_power : 363.144;
    leakage_power () {
      value : 310.431;
      when : "!A&!Z";
    }
    leakage_power () {
      value : 415.857;
      when : "A&Z";
    }
    pin (A) {
      clock : true;
      direction : "input";
      max_transition : 0.0966;
      capacitance : 0.0114772;
      rise_capacitance : 0.0114895;
      fall_capacitance : 0.0114649;
    }
    pin (Z) {
      direction : "output";
      function : "A";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.330492, 0.402597, 0.516958, 0.63511, 0.831692", \
            "0.338889, 0.410994, 0.525355, 0.643507, 0.840088", \
            "0.347799, 0.419905, 0.534256, 0.652407, 0.848992", \
            "0.356832, 0.428936, 0.543298, 0.661448, 0.858028", \
            "0.365815, 0.437909, 0.552282, 0.670458, 0.867046" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0249735, 0.107586, 0.267768, 0.437229, 0.719948", \
            "0.024972, 0.107586, 0.267768, 0.437229, 0.719948", \
            "0.0249389, 0.107594, 0.267779, 0.437231, 0.719947", \
            "0.0249734, 0.107586, 0.267768, 0.437229, 0.719948", \
            "0.0249615, 0.107065, 0.267866, 0.437136, 0.71987" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0407357, 0.0756764, 0.131808, 0.188847, 0.283979", \
            "0.0490291, 0.0840177, 0.140159, 0.197217, 0.292345", \
            "0.0571331, 0.0921771, 0.14836, 0.20542, 0.300564", \
            "0.0644001, 0.0996767, 0.155917, 0.212985, 0.308127", \
            "0.0705817, 0.106363, 0.162678, 0.21974, 0.314886" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0102044, 0.0505845, 0.123249, 0.199617, 0.328447", \
            "0.0102425, 0.0505779, 0.123198, 0.199576, 0.328431", \
            "0.0105025, 0.0505506, 0.123224, 0.199611, 0.328454", \
            "0.011424, 0.0506207, 0.123257, 0.199683, 0.328494", \
            "0.012374, 0.0507886, 0.123343, 0.199657, 0.328423" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0163063, 0.0166651, 0.0169335, 0.0170063, 0.0170543", \
            "0.0161634, 0.0165223, 0.0167905, 0.0168635, 0.0169103", \
            "0.0160784, 0.0164364, 0.0167046, 0.0167771, 0.0168239", \
            "0.0159996, 0.0163583, 0.0166265, 0.0166991, 0.0167459", \
            "0.0159343, 0.0162993, 0.0165619, 0.0166342, 0.016681" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0362074, 0.0366249, 0.0366592, 0.0366659, 0.0366695", \
            "0.0356408, 0.0360729, 0.0361272, 0.0361388, 0.0361451", \
            "0.0351341, 0.0355769, 0.0356532, 0.0356707, 0.0356808", \
            "0.0347932, 0.0352269, 0.0353191, 0.0353417, 0.0353549", \
            "0.0345313, 0.0349489, 0.0350537, 0.0350803, 0.0350964" \
          );
        }
      }
    }
  }
}
