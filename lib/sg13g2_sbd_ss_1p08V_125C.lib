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
      timing () {
        related_pin : "REQ";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.150463");
        }
      }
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
      timing () {
        related_pin : "REQ";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("0.116667");
        }
      }
      timing () {
        related_pin : "REQ";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.265741");
        }
      }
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
      timing () {
        related_pin : "A";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.659259");
        }
        fall_constraint (scalar) {
          values ("0.11713");
        }
      }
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
  cell (sbd_ack_1) {
    area : 19.9584;
    dont_use : true;
    cell_leakage_power : 1006.93;
    leakage_power () {
      value : 661.734;
      when : "!LACK&!REQ&!PCDONE&!RN&!ACK";
    }
    leakage_power () {
      value : 766.877;
      when : "!LACK&!REQ&!PCDONE&RN&!ACK";
    }
    leakage_power () {
      value : 1295.46;
      when : "!LACK&!REQ&!PCDONE&RN&ACK";
    }
    leakage_power () {
      value : 1003.82;
      when : "!LACK&!REQ&PCDONE&!RN&!ACK";
    }
    leakage_power () {
      value : 1091.24;
      when : "!LACK&!REQ&PCDONE&RN&!ACK";
    }
    leakage_power () {
      value : 654.429;
      when : "!LACK&REQ&!PCDONE&!RN&!ACK";
    }
    leakage_power () {
      value : 761.493;
      when : "!LACK&REQ&!PCDONE&RN&!ACK";
    }
    leakage_power () {
      value : 1107.81;
      when : "!LACK&REQ&!PCDONE&RN&ACK";
    }
    leakage_power () {
      value : 997.544;
      when : "!LACK&REQ&PCDONE&!RN&!ACK";
    }
    leakage_power () {
      value : 1105.66;
      when : "!LACK&REQ&PCDONE&RN&!ACK";
    }
    leakage_power () {
      value : 1807.26;
      when : "!LACK&REQ&PCDONE&RN&ACK";
    }
    leakage_power () {
      value : 747.172;
      when : "LACK&!REQ&!PCDONE&!RN&!ACK";
    }
    leakage_power () {
      value : 841.234;
      when : "LACK&!REQ&!PCDONE&RN&ACK";
    }
    leakage_power () {
      value : 1087.22;
      when : "LACK&!REQ&PCDONE&!RN&!ACK";
    }
    leakage_power () {
      value : 1395.73;
      when : "LACK&!REQ&PCDONE&RN&ACK";
    }
    leakage_power () {
      value : 741.9;
      when : "LACK&REQ&!PCDONE&!RN&!ACK";
    }
    leakage_power () {
      value : 803.776;
      when : "LACK&REQ&!PCDONE&RN&ACK";
    }
    leakage_power () {
      value : 1081.95;
      when : "LACK&REQ&PCDONE&!RN&!ACK";
    }
    leakage_power () {
      value : 1179.45;
      when : "LACK&REQ&PCDONE&RN&ACK";
    }
    statetable ("LACK REQ PCDONE RN", "IQ") {
      table : "- - - L : - : L, \
               H - - H : - : H, \
               L H - H : - : N, \
               L L L H : - : N, \
               L L H H : - : L";
    }
    pin (LACK) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00230793;
      rise_capacitance : 0.00244723;
      fall_capacitance : 0.00216864;
    }
    pin (REQ) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00216727;
      rise_capacitance : 0.00216378;
      fall_capacitance : 0.00217075;
      internal_power () {
        rise_power (passive_energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ( \
            "-0.00107204, -0.00114763, -0.00118928, -0.00120393, -0.00121644" \
          );
        }
      }
    }
    pin (PCDONE) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00302114;
      rise_capacitance : 0.00302083;
      fall_capacitance : 0.00302145;
      internal_power () {
        fall_power (passive_energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ( \
            "0.0050982, 0.00494932, 0.00510533, 0.0054733, 0.00635894" \
          );
        }
      }
    }
    pin (RN) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00213666;
      rise_capacitance : 0.00209347;
      fall_capacitance : 0.00217985;
      timing () {
        related_pin : "LACK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("0.512963");
        }
      }
      timing () {
        related_pin : "LACK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.0550926");
        }
      }
    }
    pin (ACK) {
      direction : "output";
      state_function : "IQ";
      max_capacitance : 0.18;
      timing () {
        related_pin : "LACK";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "RN";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.126375, 0.231472, 0.411024, 0.597504, 0.908099", \
            "0.16059, 0.265561, 0.445336, 0.631845, 0.942438", \
            "0.245161, 0.351058, 0.531192, 0.717946, 1.02868", \
            "0.322503, 0.433766, 0.613942, 0.800523, 1.11125", \
            "0.422581, 0.547916, 0.728441, 0.914927, 1.22541" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0413599, 0.175145, 0.429614, 0.696353, 1.14096", \
            "0.0413091, 0.175192, 0.429639, 0.696366, 1.14096", \
            "0.0457278, 0.175711, 0.429775, 0.696378, 1.14101", \
            "0.0569535, 0.179581, 0.430713, 0.696714, 1.14101", \
            "0.0785968, 0.191889, 0.43426, 0.698602, 1.1421" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.202182, 0.312855, 0.472147, 0.632549, 0.89799", \
            "0.225249, 0.335809, 0.495155, 0.65559, 0.921039", \
            "0.305646, 0.416173, 0.575823, 0.736369, 1.00191", \
            "0.390696, 0.503664, 0.664772, 0.825373, 1.09088", \
            "0.505378, 0.623853, 0.785121, 0.946954, 1.21381" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0589435, 0.16475, 0.361534, 0.571781, 0.924992", \
            "0.0590202, 0.164977, 0.361469, 0.57172, 0.924993", \
            "0.0604396, 0.165243, 0.361588, 0.571829, 0.925029", \
            "0.0701496, 0.170805, 0.364452, 0.572935, 0.92533", \
            "0.0896699, 0.179291, 0.369964, 0.578703, 0.929843" \
          );
        }
      }
      timing () {
        related_pin : "REQ";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!LACK&PCDONE&RN";
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.235451, 0.346427, 0.506026, 0.666533, 0.93204", \
            "0.261737, 0.372716, 0.53236, 0.692874, 0.958373", \
            "0.324989, 0.435907, 0.595704, 0.756308, 1.02188", \
            "0.391528, 0.506734, 0.667708, 0.828448, 1.09406", \
            "0.483774, 0.608007, 0.771642, 0.933075, 1.19919" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.058922, 0.164706, 0.361491, 0.571741, 0.924966", \
            "0.058917, 0.164764, 0.361484, 0.57171, 0.924939", \
            "0.0597918, 0.164962, 0.361458, 0.571774, 0.925012", \
            "0.0665283, 0.169577, 0.363492, 0.572643, 0.925308", \
            "0.0800354, 0.179975, 0.369369, 0.576656, 0.927848" \
          );
        }
      }
      timing () {
        related_pin : "PCDONE";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!LACK&!REQ&RN";
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.263542, 0.374601, 0.534288, 0.694858, 0.960419", \
            "0.296802, 0.407882, 0.567597, 0.728154, 0.993695", \
            "0.360784, 0.471808, 0.631538, 0.792121, 1.05767", \
            "0.4146, 0.525641, 0.685411, 0.846012, 1.11158", \
            "0.489159, 0.600175, 0.760001, 0.920626, 1.18621" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0589708, 0.164727, 0.361347, 0.571727, 0.924996", \
            "0.0590683, 0.164724, 0.361476, 0.57172, 0.92495", \
            "0.059016, 0.164836, 0.361413, 0.57168, 0.924977", \
            "0.0591059, 0.164832, 0.361396, 0.571751, 0.925003", \
            "0.0592634, 0.165059, 0.361553, 0.57171, 0.925001" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!LACK";
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.114325, 0.220221, 0.374637, 0.533204, 0.797157", \
            "0.148625, 0.255064, 0.409647, 0.568207, 0.832169", \
            "0.239584, 0.350206, 0.505242, 0.663875, 0.927888", \
            "0.321386, 0.44637, 0.602925, 0.76122, 1.02497", \
            "0.43061, 0.581438, 0.742669, 0.901225, 1.1647" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0485082, 0.152527, 0.347649, 0.558493, 0.912402", \
            "0.0488224, 0.152624, 0.347666, 0.558532, 0.912401", \
            "0.0592764, 0.154975, 0.348064, 0.558596, 0.912389", \
            "0.0804179, 0.166477, 0.351407, 0.559632, 0.912474", \
            "0.114219, 0.191453, 0.361882, 0.564943, 0.914746" \
          );
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "LACK";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.103274, 0.206259, 0.38538, 0.571774, 0.882303", \
            "0.133633, 0.236883, 0.416302, 0.602724, 0.913318", \
            "0.209299, 0.314085, 0.493635, 0.680174, 0.990837", \
            "0.272762, 0.380351, 0.560438, 0.746757, 1.05725", \
            "0.352752, 0.470459, 0.648983, 0.835458, 1.14623" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0403285, 0.174746, 0.42976, 0.696376, 1.14101", \
            "0.0404892, 0.175318, 0.429721, 0.696393, 1.14099", \
            "0.0477931, 0.176817, 0.429833, 0.696403, 1.141", \
            "0.0611162, 0.180236, 0.431683, 0.69738, 1.14104", \
            "0.0849057, 0.188631, 0.43443, 0.699747, 1.14312" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.100985, 0.190131, 0.342523, 0.500967, 0.764896", \
            "0.135035, 0.224407, 0.37695, 0.535416, 0.79935", \
            "0.222751, 0.314735, 0.467307, 0.625819, 0.889768", \
            "0.298445, 0.395988, 0.549048, 0.70711, 0.970743", \
            "0.399585, 0.508826, 0.661846, 0.819984, 1.08365" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.035696, 0.142631, 0.345173, 0.557656, 0.912006", \
            "0.035914, 0.142642, 0.345172, 0.557653, 0.912008", \
            "0.0442915, 0.144007, 0.345103, 0.557692, 0.912067", \
            "0.0581263, 0.150454, 0.347409, 0.558667, 0.912175", \
            "0.0813973, 0.162962, 0.352792, 0.562305, 0.914594" \
          );
        }
      }
      internal_power () {
        related_pin : "LACK";
        when : "RN";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00587361, 0.0062694, 0.00633178, 0.00633521, 0.00633343", \
            "0.00576802, 0.00614477, 0.00624064, 0.00624979, 0.00624565", \
            "0.00482511, 0.00510934, 0.00525843, 0.00530276, 0.00532373", \
            "0.00485901, 0.00509307, 0.00522639, 0.00528379, 0.00532666", \
            "0.00519634, 0.00613395, 0.006275, 0.00633462, 0.00638864" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0104371, 0.0107534, 0.010816, 0.0108266, 0.0108269", \
            "0.0102912, 0.0105958, 0.0106687, 0.0106814, 0.0106822", \
            "0.0102574, 0.0105057, 0.0106264, 0.0106612, 0.0106768", \
            "0.0104716, 0.0106546, 0.0107954, 0.0108481, 0.0108787", \
            "0.0111368, 0.0112115, 0.0113464, 0.0114123, 0.0114594" \
          );
        }
      }
      internal_power () {
        related_pin : "REQ";
        when : "!LACK&PCDONE&RN";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0122403, 0.0126218, 0.0127414, 0.0127701, 0.0127823", \
            "0.0121138, 0.0124946, 0.0126209, 0.0126502, 0.0126619", \
            "0.011975, 0.0123084, 0.0124583, 0.0125017, 0.0125231", \
            "0.0119646, 0.0122378, 0.0124038, 0.0124625, 0.0124971", \
            "0.0122191, 0.0123818, 0.0125431, 0.0126143, 0.0126653" \
          );
        }
      }
      internal_power () {
        related_pin : "PCDONE";
        when : "!LACK&!REQ&RN";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0111578, 0.011549, 0.0116863, 0.0117232, 0.0117417", \
            "0.0109459, 0.011339, 0.011478, 0.0115148, 0.011533", \
            "0.0110041, 0.0113917, 0.0115343, 0.0115724, 0.0115912", \
            "0.0113424, 0.0117211, 0.0118683, 0.0119088, 0.0119292", \
            "0.0122252, 0.0125881, 0.0127404, 0.0127856, 0.0128098" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        when : "!LACK";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00975098, 0.00997384, 0.00997109, 0.00996707, 0.00996326", \
            "0.0095316, 0.00980409, 0.00982655, 0.00982455, 0.00982002", \
            "0.00939255, 0.00965898, 0.00975685, 0.00978028, 0.00979022", \
            "0.00959376, 0.00978124, 0.00990258, 0.0099436, 0.00996709", \
            "0.0102753, 0.0102918, 0.0103984, 0.0104495, 0.0104863" \
          );
        }
      }
      internal_power () {
        related_pin : "RN";
        when : "LACK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00510753, 0.00534019, 0.00542263, 0.00541132, 0.00540152", \
            "0.00490123, 0.0051714, 0.00521905, 0.00522016, 0.00521665", \
            "0.00482845, 0.00512251, 0.00523216, 0.00526059, 0.00527378", \
            "0.00504856, 0.00524676, 0.0053725, 0.00542113, 0.00548947", \
            "0.00571103, 0.00585713, 0.00598297, 0.0060396, 0.00608451" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00786241, 0.00808655, 0.0080886, 0.0080865, 0.00808415", \
            "0.00760753, 0.00786989, 0.00789832, 0.00790005, 0.00789871", \
            "0.00750807, 0.00777717, 0.00787281, 0.00789697, 0.0079086", \
            "0.00780177, 0.00801892, 0.00814154, 0.00818288, 0.00816919", \
            "0.00841057, 0.00852612, 0.00865623, 0.00871233, 0.00875161" \
          );
        }
      }
    }
  }
}
