library (sg13g2_sbd_ss_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_1p08V_125C;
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
    dont_use : true;
    cell_leakage_power : 812.212;
    leakage_power () {
      value : 650.296;
      when : "!REQ&!ACK&!RN&!PC";
    }
    leakage_power () {
      value : 864.054;
      when : "!REQ&!ACK&RN&!PC";
    }
    leakage_power () {
      value : 875.919;
      when : "!REQ&!ACK&RN&PC";
    }
    leakage_power () {
      value : 813.356;
      when : "!REQ&ACK&!RN&!PC";
    }
    leakage_power () {
      value : 825.17;
      when : "!REQ&ACK&RN&!PC";
    }
    leakage_power () {
      value : 727.704;
      when : "REQ&!ACK&!RN&!PC";
    }
    leakage_power () {
      value : 826.267;
      when : "REQ&!ACK&RN&PC";
    }
    leakage_power () {
      value : 824.436;
      when : "REQ&ACK&!RN&!PC";
    }
    leakage_power () {
      value : 902.707;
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
      capacitance : 0.00165277;
      rise_capacitance : 0.00165502;
      fall_capacitance : 0.00165051;
      internal_power () {
        fall_power (passive_energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ( \
            "0.00106594, 0.00106384, 0.00106396, 0.00106516, 0.00106829" \
          );
        }
      }
    }
    pin (ACK) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00292867;
      rise_capacitance : 0.00292835;
      fall_capacitance : 0.00292899;
    }
    pin (RN) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00186187;
      rise_capacitance : 0.00186919;
      fall_capacitance : 0.00185454;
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
            "0.14283, 0.255852, 0.436908, 0.623822, 0.934705", \
            "0.171013, 0.283786, 0.465032, 0.651984, 0.962925", \
            "0.248644, 0.362012, 0.543668, 0.730903, 1.04202", \
            "0.316631, 0.432421, 0.614754, 0.801708, 1.11278", \
            "0.394128, 0.520198, 0.700492, 0.887715, 1.19917" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0523045, 0.184467, 0.437286, 0.703597, 1.14809", \
            "0.0524711, 0.184401, 0.437185, 0.703508, 1.14806", \
            "0.0578666, 0.185705, 0.437384, 0.703611, 1.14809", \
            "0.0729751, 0.190589, 0.439668, 0.704648, 1.1481", \
            "0.100766, 0.201689, 0.443738, 0.708209, 1.15108" \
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
            "0.21936, 0.333368, 0.5154, 0.702645, 1.01383", \
            "0.253453, 0.367353, 0.549445, 0.736738, 1.04789", \
            "0.330867, 0.444733, 0.626798, 0.814133, 1.1253", \
            "0.395375, 0.509264, 0.691367, 0.878682, 1.18989", \
            "0.484295, 0.598206, 0.780348, 0.967689, 1.27894" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0523943, 0.184394, 0.437134, 0.703536, 1.14804", \
            "0.0522991, 0.184347, 0.437269, 0.703595, 1.14809", \
            "0.0525407, 0.18413, 0.437245, 0.703571, 1.14809", \
            "0.0527046, 0.184446, 0.437203, 0.703514, 1.14806", \
            "0.0533258, 0.184717, 0.437228, 0.703585, 1.1481" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.183271, 0.282087, 0.43815, 0.598122, 0.863459", \
            "0.216678, 0.315474, 0.471564, 0.631541, 0.896881", \
            "0.279335, 0.378111, 0.534236, 0.694227, 0.959576", \
            "0.329956, 0.428703, 0.58487, 0.744895, 1.01026", \
            "0.396358, 0.495072, 0.651375, 0.811449, 1.07686" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.044859, 0.152531, 0.355317, 0.567784, 0.92203", \
            "0.0447861, 0.152516, 0.355296, 0.567779, 0.922035", \
            "0.0450586, 0.152596, 0.355329, 0.567787, 0.92203", \
            "0.0451961, 0.152721, 0.355361, 0.567805, 0.922042", \
            "0.0457555, 0.152846, 0.355404, 0.567827, 0.922055" \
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
            "0.162155, 0.276176, 0.458189, 0.645465, 0.956628", \
            "0.192718, 0.30656, 0.488648, 0.675949, 0.987159", \
            "0.273073, 0.386919, 0.569123, 0.756608, 1.068", \
            "0.351038, 0.469011, 0.651493, 0.838772, 1.15013", \
            "0.451935, 0.58029, 0.762514, 0.949936, 1.26115" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0524197, 0.184254, 0.4372, 0.70353, 1.14808", \
            "0.0524014, 0.18436, 0.437145, 0.703513, 1.14805", \
            "0.0559311, 0.184898, 0.437165, 0.703522, 1.14805", \
            "0.0675431, 0.189868, 0.438653, 0.703942, 1.14804", \
            "0.0921765, 0.201273, 0.443422, 0.707168, 1.15001" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.143894, 0.241839, 0.397189, 0.556804, 0.821807", \
            "0.178026, 0.275806, 0.431285, 0.590937, 0.855958", \
            "0.281255, 0.378941, 0.534881, 0.694784, 0.960005", \
            "0.386391, 0.488602, 0.644227, 0.803925, 1.06905", \
            "0.532912, 0.645397, 0.801417, 0.960859, 1.22532" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0437054, 0.15146, 0.354278, 0.566792, 0.921101", \
            "0.0437799, 0.151572, 0.354303, 0.566766, 0.921069", \
            "0.0469187, 0.15191, 0.35432, 0.566823, 0.921134", \
            "0.0616453, 0.157581, 0.355645, 0.567211, 0.921294", \
            "0.0874574, 0.172369, 0.362585, 0.571231, 0.923309" \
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
            "0.00654016, 0.00700056, 0.00708818, 0.00710581, 0.00711692", \
            "0.00645425, 0.00688057, 0.00700578, 0.00703335, 0.00704858", \
            "0.00625725, 0.00661306, 0.00681883, 0.00689155, 0.00693948", \
            "0.00627031, 0.00653746, 0.00675317, 0.006849, 0.00692424", \
            "0.00653333, 0.0066647, 0.00685977, 0.00696262, 0.00705633" \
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
            "0.0116273, 0.0122362, 0.0124735, 0.0125447, 0.012592", \
            "0.011427, 0.0120312, 0.0122698, 0.0123415, 0.0123898", \
            "0.0114722, 0.0120612, 0.0123057, 0.0123812, 0.0124308", \
            "0.01172, 0.0122906, 0.0125425, 0.0126227, 0.0126765", \
            "0.0123607, 0.0129103, 0.0131674, 0.0132536, 0.0133138" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0107466, 0.0113944, 0.0115584, 0.0116003, 0.011621", \
            "0.0104932, 0.011141, 0.0113068, 0.0113489, 0.0113694", \
            "0.0104911, 0.0111248, 0.011301, 0.011347, 0.0113704", \
            "0.0107328, 0.011345, 0.0115333, 0.0115849, 0.0116126", \
            "0.011403, 0.011982, 0.012192, 0.0122547, 0.0122909" \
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
            "0.00633252, 0.00694732, 0.00718106, 0.00725161, 0.00729856", \
            "0.0062643, 0.00684796, 0.00709401, 0.00717159, 0.00722374", \
            "0.00617791, 0.00664827, 0.00692175, 0.00702979, 0.00710924", \
            "0.00619624, 0.00656598, 0.00684324, 0.00696888, 0.00707112", \
            "0.00644542, 0.00667733, 0.00692393, 0.0070555, 0.00717729" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00973068, 0.0104023, 0.0105473, 0.0105823, 0.0105986", \
            "0.0095588, 0.0101981, 0.0103659, 0.0104081, 0.0104289", \
            "0.00939504, 0.00992472, 0.0101743, 0.0102583, 0.0103109", \
            "0.00950863, 0.00992783, 0.0102043, 0.0103152, 0.0103934", \
            "0.00999094, 0.0102401, 0.0105096, 0.0106395, 0.0107426" \
          );
        }
      }
    }
  }
  cell (sbd_mdelay4_1) {
    area : 38.1024;
    dont_use : true;
    cell_leakage_power : 1859.67;
    leakage_power () {
      value : 1267.57;
      when : "!A&!Z";
    }
    leakage_power () {
      value : 2451.78;
      when : "A&Z";
    }
    pin (A) {
      clock : true;
      direction : "input";
      max_transition : 0.0966;
      capacitance : 0.011117;
      rise_capacitance : 0.0111228;
      fall_capacitance : 0.0111112;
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
            "0.540122, 0.653658, 0.833403, 1.01925, 1.32846", \
            "0.548082, 0.661617, 0.841362, 1.02721, 1.33642", \
            "0.556985, 0.670491, 0.850232, 1.03607, 1.34529", \
            "0.566119, 0.679624, 0.859365, 1.0452, 1.35442", \
            "0.575482, 0.688988, 0.868729, 1.05457, 1.36379" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0406973, 0.167817, 0.417395, 0.680683, 1.12013", \
            "0.0407059, 0.167838, 0.417401, 0.680678, 1.12013", \
            "0.0407243, 0.167936, 0.417422, 0.680671, 1.12012", \
            "0.0407303, 0.167936, 0.417422, 0.680671, 1.12012", \
            "0.0407259, 0.167936, 0.417422, 0.680671, 1.12012" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0609852, 0.118278, 0.212135, 0.307831, 0.46743", \
            "0.0696598, 0.127024, 0.220873, 0.316576, 0.476175", \
            "0.0784141, 0.135838, 0.229699, 0.325413, 0.485012", \
            "0.0871469, 0.144621, 0.238513, 0.33423, 0.493853", \
            "0.095658, 0.153178, 0.247106, 0.34284, 0.502459" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.016519, 0.083758, 0.204941, 0.332094, 0.546653", \
            "0.016555, 0.0837415, 0.204883, 0.332083, 0.546644", \
            "0.0165584, 0.0837511, 0.204844, 0.332046, 0.546619", \
            "0.0166869, 0.0837271, 0.204878, 0.332132, 0.546692", \
            "0.0169533, 0.0837204, 0.204855, 0.33208, 0.546652" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0134732, 0.013806, 0.0139761, 0.0140274, 0.0140599", \
            "0.0133377, 0.0136708, 0.0138408, 0.0138913, 0.0139248", \
            "0.0132691, 0.0136027, 0.0137727, 0.0138231, 0.0138565", \
            "0.0132324, 0.0135659, 0.0137358, 0.0137863, 0.0138197", \
            "0.0131854, 0.013519, 0.0136889, 0.0137398, 0.0137721" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0292689, 0.029581, 0.0296015, 0.0296055, 0.0296074", \
            "0.0289146, 0.029238, 0.029265, 0.0292704, 0.0292727", \
            "0.0285849, 0.0289194, 0.0289574, 0.0289654, 0.0289693", \
            "0.0283403, 0.0286823, 0.0287315, 0.0287422, 0.0287479", \
            "0.0281421, 0.0284862, 0.0285448, 0.0285585, 0.0285659" \
          );
        }
      }
    }
  }
}
