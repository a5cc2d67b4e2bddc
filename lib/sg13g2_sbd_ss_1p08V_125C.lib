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
    area : 30.8448;
    cell_leakage_power : 765.508;
    leakage_power () {
      value : 568.721;
      when : "!REQ&!ACK&!RN&!PC";
    }
    leakage_power () {
      value : 663.869;
      when : "!REQ&!ACK&RN&!PC";
    }
    leakage_power () {
      value : 1060.66;
      when : "!REQ&!ACK&RN&PC";
    }
    leakage_power () {
      value : 760.617;
      when : "!REQ&ACK&!RN&!PC";
    }
    leakage_power () {
      value : 773.328;
      when : "!REQ&ACK&RN&!PC";
    }
    leakage_power () {
      value : 610.054;
      when : "REQ&!ACK&!RN&!PC";
    }
    leakage_power () {
      value : 883.693;
      when : "REQ&!ACK&RN&PC";
    }
    leakage_power () {
      value : 761.821;
      when : "REQ&ACK&!RN&!PC";
    }
    leakage_power () {
      value : 806.807;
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
      capacitance : 0.00173733;
      rise_capacitance : 0.00175492;
      fall_capacitance : 0.00171974;
      internal_power () {
        fall_power (passive_energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ( \
            "0.00115119, 0.00115063, 0.00114979, 0.00113814, 0.0011288" \
          );
        }
      }
    }
    pin (ACK) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00189796;
      rise_capacitance : 0.00189761;
      fall_capacitance : 0.00189831;
    }
    pin (RN) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00169881;
      rise_capacitance : 0.00166236;
      fall_capacitance : 0.00173527;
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
            "0.239965, 0.360912, 0.543637, 0.730269, 1.04013", \
            "0.272326, 0.393214, 0.575978, 0.762657, 1.07251", \
            "0.352384, 0.472985, 0.655878, 0.84269, 1.15262", \
            "0.443746, 0.567419, 0.750512, 0.937428, 1.24756", \
            "0.582108, 0.716039, 0.900804, 1.08755, 1.39738" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0637717, 0.190138, 0.436021, 0.698262, 1.13725", \
            "0.0636839, 0.189978, 0.435941, 0.698234, 1.13725", \
            "0.0638717, 0.19011, 0.436101, 0.69821, 1.1372", \
            "0.0702689, 0.19269, 0.436568, 0.698384, 1.13728", \
            "0.0858503, 0.202866, 0.44054, 0.699974, 1.13776" \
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
            "0.283887, 0.404561, 0.586799, 0.773209, 1.08282", \
            "0.318371, 0.439008, 0.62123, 0.807669, 1.1173", \
            "0.399699, 0.520274, 0.702553, 0.888953, 1.19862", \
            "0.467945, 0.588547, 0.770872, 0.957338, 1.267", \
            "0.557378, 0.677956, 0.860409, 1.04692, 1.35663" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0635426, 0.190111, 0.436117, 0.698222, 1.1372", \
            "0.0636387, 0.189911, 0.436069, 0.698191, 1.13723", \
            "0.0637722, 0.190205, 0.436063, 0.698271, 1.13725", \
            "0.0637786, 0.190074, 0.436045, 0.698236, 1.13725", \
            "0.0641257, 0.190371, 0.436098, 0.698257, 1.13726" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.180203, 0.276783, 0.437594, 0.60454, 0.882035", \
            "0.215936, 0.312537, 0.473308, 0.640251, 0.917743", \
            "0.304067, 0.400732, 0.561616, 0.728585, 1.00607", \
            "0.383208, 0.480042, 0.641089, 0.808077, 1.08557", \
            "0.495032, 0.59225, 0.753421, 0.920435, 1.19797" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0439841, 0.155332, 0.373988, 0.599246, 0.974729", \
            "0.0439806, 0.15526, 0.373988, 0.599246, 0.974729", \
            "0.0441939, 0.155599, 0.373925, 0.59926, 0.974733", \
            "0.0446626, 0.15552, 0.373957, 0.59928, 0.974738", \
            "0.0459361, 0.155672, 0.374047, 0.599276, 0.974745" \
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
            "0.217231, 0.338035, 0.520452, 0.707014, 1.01675", \
            "0.243619, 0.36427, 0.546744, 0.733274, 1.04306", \
            "0.330628, 0.450798, 0.63342, 0.820134, 1.13005", \
            "0.431445, 0.555768, 0.738573, 0.925221, 1.23515", \
            "0.571794, 0.706447, 0.890734, 1.07856, 1.38824" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0636579, 0.189837, 0.436049, 0.698193, 1.13723", \
            "0.0638106, 0.190179, 0.436038, 0.698266, 1.13725", \
            "0.0645097, 0.190445, 0.436142, 0.698257, 1.13723", \
            "0.0756123, 0.194799, 0.437106, 0.69843, 1.13724", \
            "0.0993578, 0.20554, 0.443246, 0.702533, 1.1395" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.122725, 0.218568, 0.379257, 0.546022, 0.823321", \
            "0.157217, 0.253104, 0.413757, 0.580544, 0.857862", \
            "0.252986, 0.35044, 0.51136, 0.678225, 0.955633", \
            "0.339241, 0.443232, 0.60472, 0.771189, 1.04835", \
            "0.452013, 0.569421, 0.731741, 0.898497, 1.17543" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0429242, 0.154603, 0.373194, 0.598519, 0.974041", \
            "0.0430469, 0.15471, 0.37322, 0.598506, 0.974034", \
            "0.0494977, 0.155796, 0.373332, 0.598469, 0.973978", \
            "0.0632404, 0.162391, 0.375415, 0.599139, 0.974008", \
            "0.0862362, 0.181627, 0.382774, 0.603716, 0.976549" \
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
            "0.00717593, 0.0076418, 0.00787707, 0.00795683, 0.00801442", \
            "0.00710511, 0.00756587, 0.00780708, 0.00788868, 0.00794715", \
            "0.00703748, 0.00744878, 0.00769928, 0.00779761, 0.00787043", \
            "0.0069947, 0.00735555, 0.00761415, 0.00773128, 0.00782599", \
            "0.00711747, 0.00737947, 0.0076182, 0.0077444, 0.00785994" \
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
            "0.0114341, 0.0118609, 0.0120189, 0.0120594, 0.0120857", \
            "0.0113076, 0.0117354, 0.0118937, 0.0119351, 0.0119612", \
            "0.011287, 0.0117052, 0.0118729, 0.0119175, 0.011946", \
            "0.0114142, 0.0118159, 0.0119922, 0.0120412, 0.0120733", \
            "0.011772, 0.0121539, 0.0123408, 0.0123989, 0.0124373" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0088721, 0.0091339, 0.00916372, 0.0091702, 0.00917323", \
            "0.00872657, 0.00899162, 0.00901553, 0.00902153, 0.00902408", \
            "0.00866052, 0.00893412, 0.00897258, 0.00898039, 0.00898308", \
            "0.00875212, 0.00902467, 0.00908933, 0.00910179, 0.00910677", \
            "0.00911077, 0.00937943, 0.00946555, 0.0094861, 0.00949595" \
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
            "0.00666391, 0.00711275, 0.007302, 0.00736143, 0.00740455", \
            "0.00653368, 0.00696208, 0.00715932, 0.00722308, 0.00726924", \
            "0.00643754, 0.00677501, 0.00699482, 0.00708557, 0.00715472", \
            "0.00652754, 0.00679129, 0.00701099, 0.00711535, 0.00720228", \
            "0.00691109, 0.00707074, 0.0072669, 0.0073758, 0.00747599" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00792203, 0.00821819, 0.00822122, 0.00823266, 0.00823931", \
            "0.00774083, 0.00804152, 0.00805857, 0.00807556, 0.00808518", \
            "0.00756473, 0.00783026, 0.00791392, 0.0079563, 0.00798422", \
            "0.00766319, 0.00786742, 0.00796954, 0.00802664, 0.00806816", \
            "0.00806604, 0.00813067, 0.00826864, 0.00833574, 0.00839031" \
          );
        }
      }
    }
  }
  cell (sbd_mdelay4_1) {
    area : 56.2464;
    cell_leakage_power : 1892.37;
    leakage_power () {
      value : 1336.69;
      when : "!A&!Z";
    }
    leakage_power () {
      value : 2448.05;
      when : "A&Z";
    }
    pin (A) {
      clock : true;
      direction : "input";
      max_transition : 0.0966;
      capacitance : 0.0120526;
      rise_capacitance : 0.0120942;
      fall_capacitance : 0.0120111;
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
            "0.575827, 0.685325, 0.855722, 1.03123, 1.32298", \
            "0.583549, 0.693053, 0.86345, 1.03896, 1.33071", \
            "0.592248, 0.701745, 0.872142, 1.04765, 1.3394", \
            "0.601321, 0.710827, 0.881221, 1.05673, 1.34847", \
            "0.610673, 0.720169, 0.890565, 1.06607, 1.35782" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0480015, 0.165525, 0.395891, 0.640258, 1.04844", \
            "0.0481173, 0.165529, 0.395892, 0.640258, 1.04844", \
            "0.0480059, 0.165525, 0.39589, 0.640258, 1.04844", \
            "0.048124, 0.16551, 0.395888, 0.640259, 1.04844", \
            "0.048023, 0.165521, 0.395888, 0.640259, 1.04844" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0669626, 0.117004, 0.198709, 0.281532, 0.419655", \
            "0.0755945, 0.125701, 0.207409, 0.290233, 0.42836", \
            "0.0843215, 0.134485, 0.216215, 0.299046, 0.437179", \
            "0.0930661, 0.143287, 0.225041, 0.307884, 0.446015", \
            "0.101677, 0.151957, 0.233744, 0.316595, 0.45474" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0191042, 0.0767744, 0.182869, 0.294116, 0.480908", \
            "0.0191342, 0.0767942, 0.182843, 0.29408, 0.480916", \
            "0.0191781, 0.076801, 0.182825, 0.294062, 0.480918", \
            "0.0193033, 0.0767755, 0.182837, 0.294105, 0.480876", \
            "0.0195051, 0.0768148, 0.182811, 0.294055, 0.480916" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0155895, 0.0159141, 0.0161203, 0.0161885, 0.0162335", \
            "0.015473, 0.0157973, 0.0160034, 0.0160707, 0.0161155", \
            "0.0153922, 0.0157169, 0.0159231, 0.0159907, 0.0160355", \
            "0.0153493, 0.0156735, 0.0158796, 0.0159474, 0.0159911", \
            "0.015305, 0.0156298, 0.015836, 0.0159031, 0.0159479" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.030997, 0.0312865, 0.0313083, 0.0313123, 0.031314", \
            "0.0305865, 0.0308908, 0.0309189, 0.0309235, 0.0309256", \
            "0.0302605, 0.0305783, 0.0306182, 0.0306255, 0.030629", \
            "0.0300624, 0.0303873, 0.0304394, 0.03045, 0.0304553", \
            "0.0298377, 0.0301671, 0.0302301, 0.030244, 0.0302512" \
          );
        }
      }
    }
  }
}
