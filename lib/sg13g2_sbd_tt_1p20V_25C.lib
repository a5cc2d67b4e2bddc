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
    dont_use : true;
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
      capacitance : 0.00169526;
      rise_capacitance : 0.00170002;
      fall_capacitance : 0.0016905;
      timing () {
        related_pin : "REQ";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.10787");
        }
      }
      internal_power () {
        fall_power (passive_energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ( \
            "0.00134666, 0.00134325, 0.00134248, 0.00134364, 0.00134572" \
          );
        }
      }
    }
    pin (ACK) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00302657;
      rise_capacitance : 0.00302622;
      fall_capacitance : 0.00302692;
    }
    pin (RN) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00192473;
      rise_capacitance : 0.00193203;
      fall_capacitance : 0.00191744;
      timing () {
        related_pin : "REQ";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("0.0763889");
        }
      }
      timing () {
        related_pin : "REQ";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.206481");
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
            "0.0889716, 0.161249, 0.276819, 0.396108, 0.59452", \
            "0.116589, 0.188567, 0.304442, 0.423819, 0.62227", \
            "0.175153, 0.248311, 0.364687, 0.484104, 0.682651", \
            "0.215709, 0.292439, 0.408114, 0.527941, 0.726434", \
            "0.251528, 0.339694, 0.453801, 0.572508, 0.770926" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0332426, 0.119083, 0.282255, 0.454556, 0.742163", \
            "0.0334352, 0.119063, 0.28236, 0.454566, 0.742194", \
            "0.0426002, 0.121638, 0.283485, 0.454883, 0.742225", \
            "0.0565408, 0.126174, 0.285675, 0.456783, 0.743478", \
            "0.0766626, 0.138801, 0.288232, 0.458411, 0.745464" \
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
            "0.136876, 0.209768, 0.32604, 0.445553, 0.644111", \
            "0.168228, 0.241087, 0.357374, 0.47689, 0.675451", \
            "0.222321, 0.295165, 0.411418, 0.530984, 0.729586", \
            "0.26687, 0.339679, 0.455974, 0.575576, 0.77419", \
            "0.330356, 0.403365, 0.519699, 0.639311, 0.837957" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0332465, 0.118909, 0.282384, 0.454597, 0.742204", \
            "0.0332138, 0.118879, 0.282396, 0.454608, 0.742208", \
            "0.0334442, 0.119132, 0.282224, 0.454574, 0.742155", \
            "0.0336963, 0.119168, 0.282305, 0.454629, 0.742155", \
            "0.0346258, 0.119463, 0.282287, 0.454609, 0.742155" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.117836, 0.178314, 0.271969, 0.367685, 0.526371", \
            "0.145809, 0.20626, 0.299927, 0.395659, 0.554345", \
            "0.187993, 0.248411, 0.342157, 0.437883, 0.596585", \
            "0.220419, 0.28082, 0.374581, 0.470355, 0.629049", \
            "0.261168, 0.321659, 0.415514, 0.511331, 0.670078" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.028075, 0.0929596, 0.214837, 0.342822, 0.556325", \
            "0.0280808, 0.0929741, 0.214835, 0.342845, 0.556312", \
            "0.0282381, 0.0930465, 0.214853, 0.342828, 0.556368", \
            "0.0284349, 0.0930701, 0.214877, 0.342979, 0.556412", \
            "0.0291941, 0.093335, 0.214943, 0.342899, 0.556348" \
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
            "0.100982, 0.17391, 0.290177, 0.409685, 0.60824", \
            "0.128922, 0.201546, 0.31792, 0.4375, 0.636112", \
            "0.191231, 0.265713, 0.382231, 0.501852, 0.700562", \
            "0.240871, 0.319672, 0.436176, 0.556042, 0.754537", \
            "0.299115, 0.38904, 0.505389, 0.624488, 0.822964" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0332322, 0.11889, 0.28239, 0.454602, 0.742206", \
            "0.0332278, 0.118853, 0.282415, 0.454626, 0.742211", \
            "0.0402538, 0.121399, 0.28294, 0.454723, 0.742177", \
            "0.0522351, 0.126525, 0.285171, 0.456198, 0.742931", \
            "0.0728733, 0.13964, 0.289489, 0.458782, 0.744947" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0932989, 0.153206, 0.246408, 0.34191, 0.50039", \
            "0.126312, 0.186012, 0.279386, 0.374952, 0.533479", \
            "0.211736, 0.273431, 0.366901, 0.462521, 0.621115", \
            "0.285934, 0.352514, 0.446317, 0.541845, 0.700079", \
            "0.387968, 0.463572, 0.558104, 0.65331, 0.811447" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0273535, 0.0923073, 0.214199, 0.342275, 0.555792", \
            "0.0274238, 0.0923606, 0.214203, 0.34227, 0.555795", \
            "0.0356994, 0.0948303, 0.214725, 0.342535, 0.555975", \
            "0.0484269, 0.102113, 0.218083, 0.344283, 0.556843", \
            "0.0685973, 0.116311, 0.225142, 0.349183, 0.560172" \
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
            "0.00808485, 0.00864116, 0.00879788, 0.00882609, 0.00884169", \
            "0.00790401, 0.00838134, 0.00862554, 0.00868566, 0.00872167", \
            "0.00781091, 0.00811426, 0.00842651, 0.00854879, 0.0086376", \
            "0.00812326, 0.00824389, 0.00852877, 0.00866509, 0.0087815", \
            "0.00902971, 0.00886722, 0.00909426, 0.0092289, 0.00935971" \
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
            "0.0144284, 0.0151705, 0.015513, 0.0156085, 0.0156721", \
            "0.0142859, 0.0150206, 0.0153657, 0.0154633, 0.0155269", \
            "0.014684, 0.0153884, 0.0157453, 0.0158508, 0.0159204", \
            "0.0154841, 0.0161686, 0.0165233, 0.0166379, 0.0167147", \
            "0.0173342, 0.0179636, 0.0183418, 0.0184677, 0.0185517" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.01326, 0.0141052, 0.0143312, 0.0143932, 0.014429", \
            "0.0129706, 0.0138116, 0.0140427, 0.0141059, 0.0141423", \
            "0.0132932, 0.0141046, 0.014353, 0.0144232, 0.0144648", \
            "0.0140906, 0.0148664, 0.0151358, 0.0152163, 0.0152656", \
            "0.0159574, 0.0166751, 0.016977, 0.0170755, 0.0171388" \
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
            "0.00782237, 0.00857384, 0.00891344, 0.00900849, 0.00906969", \
            "0.00770806, 0.0083715, 0.00874074, 0.00885726, 0.00893527", \
            "0.00768586, 0.00813754, 0.00853103, 0.00869159, 0.00881639", \
            "0.00797846, 0.00824845, 0.00860101, 0.00877669, 0.0089291", \
            "0.00910195, 0.00907577, 0.00935286, 0.0095169, 0.00967891" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.012078, 0.0129596, 0.0131609, 0.0132129, 0.013242", \
            "0.0118246, 0.0126168, 0.0128784, 0.0129544, 0.0129999", \
            "0.0118931, 0.012466, 0.0128223, 0.0129592, 0.0130553", \
            "0.0124946, 0.0128529, 0.0132106, 0.013374, 0.0135006", \
            "0.0140402, 0.0140628, 0.0143726, 0.014547, 0.0146983" \
          );
        }
      }
    }
  }
  cell (sbd_mdelay4_1) {
    area : 38.1024;
    dont_use : true;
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
      capacitance : 0.0114774;
      rise_capacitance : 0.0114895;
      fall_capacitance : 0.0114654;
      timing () {
        related_pin : "A";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.414815");
        }
        fall_constraint (scalar) {
          values ("0.0805556");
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
            "0.330953, 0.402938, 0.51733, 0.635483, 0.832057", \
            "0.339357, 0.411342, 0.525733, 0.643886, 0.840458", \
            "0.348269, 0.420245, 0.534642, 0.652795, 0.849366", \
            "0.357299, 0.429284, 0.543675, 0.661827, 0.858398", \
            "0.366257, 0.43825, 0.552597, 0.670788, 0.867385" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.025282, 0.107832, 0.267977, 0.437521, 0.720253", \
            "0.0252824, 0.107832, 0.267976, 0.437521, 0.720253", \
            "0.0252741, 0.107801, 0.267936, 0.437512, 0.720251", \
            "0.0252831, 0.107832, 0.267976, 0.437521, 0.720253", \
            "0.0252659, 0.107597, 0.268182, 0.437482, 0.720199" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0409472, 0.0758442, 0.131966, 0.189006, 0.284138", \
            "0.0492371, 0.0841893, 0.140327, 0.197376, 0.292511", \
            "0.0573443, 0.092347, 0.148522, 0.205582, 0.300726", \
            "0.064625, 0.0998502, 0.156079, 0.213148, 0.308292", \
            "0.0708225, 0.106546, 0.162849, 0.219915, 0.315053" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0103425, 0.0507255, 0.123373, 0.199716, 0.32855", \
            "0.0103865, 0.050714, 0.123355, 0.199788, 0.32862", \
            "0.0106369, 0.050696, 0.123355, 0.199742, 0.328589", \
            "0.0115254, 0.050769, 0.123379, 0.199704, 0.328526", \
            "0.0124939, 0.0509428, 0.123463, 0.199861, 0.328628" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.016363, 0.0167253, 0.0169936, 0.0170675, 0.0171143", \
            "0.0162389, 0.0166012, 0.0168694, 0.0169427, 0.0169895", \
            "0.0161425, 0.0165045, 0.0167723, 0.0168455, 0.0168923", \
            "0.0160742, 0.0164364, 0.0167046, 0.0167771, 0.0168251", \
            "0.016013, 0.0163816, 0.016644, 0.016717, 0.0167638" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0363027, 0.0367212, 0.0367565, 0.0367635, 0.0367672", \
            "0.0356862, 0.0361192, 0.0361743, 0.036186, 0.0361924", \
            "0.0351922, 0.0356347, 0.0357115, 0.0357292, 0.0357393", \
            "0.0348539, 0.0352877, 0.0353806, 0.0354031, 0.0354165", \
            "0.0345942, 0.0350126, 0.035118, 0.0351449, 0.0351611" \
          );
        }
      }
    }
  }
  cell (sbd_ack_1) {
    area : 19.9584;
    dont_use : true;
    cell_leakage_power : 185.707;
    leakage_power () {
      value : 176.431;
      when : "!LACK&!REQ&!PCDONE&!RN&!ACK";
    }
    leakage_power () {
      value : 178.96;
      when : "!LACK&!REQ&!PCDONE&RN&!ACK";
    }
    leakage_power () {
      value : 220.763;
      when : "!LACK&!REQ&!PCDONE&RN&ACK";
    }
    leakage_power () {
      value : 207.832;
      when : "!LACK&!REQ&PCDONE&!RN&!ACK";
    }
    leakage_power () {
      value : 210.402;
      when : "!LACK&!REQ&PCDONE&RN&!ACK";
    }
    leakage_power () {
      value : 154.699;
      when : "!LACK&REQ&!PCDONE&!RN&!ACK";
    }
    leakage_power () {
      value : 159.997;
      when : "!LACK&REQ&!PCDONE&RN&!ACK";
    }
    leakage_power () {
      value : 171.111;
      when : "!LACK&REQ&!PCDONE&RN&ACK";
    }
    leakage_power () {
      value : 184.823;
      when : "!LACK&REQ&PCDONE&!RN&!ACK";
    }
    leakage_power () {
      value : 195.509;
      when : "!LACK&REQ&PCDONE&RN&!ACK";
    }
    leakage_power () {
      value : 193.968;
      when : "!LACK&REQ&PCDONE&RN&ACK";
    }
    leakage_power () {
      value : 192.147;
      when : "LACK&!REQ&!PCDONE&!RN&!ACK";
    }
    leakage_power () {
      value : 178.895;
      when : "LACK&!REQ&!PCDONE&RN&ACK";
    }
    leakage_power () {
      value : 203.27;
      when : "LACK&!REQ&PCDONE&!RN&!ACK";
    }
    leakage_power () {
      value : 227.035;
      when : "LACK&!REQ&PCDONE&RN&ACK";
    }
    leakage_power () {
      value : 173.845;
      when : "LACK&REQ&!PCDONE&!RN&!ACK";
    }
    leakage_power () {
      value : 155.664;
      when : "LACK&REQ&!PCDONE&RN&ACK";
    }
    leakage_power () {
      value : 184.968;
      when : "LACK&REQ&PCDONE&!RN&!ACK";
    }
    leakage_power () {
      value : 158.105;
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
      capacitance : 0.0024069;
      rise_capacitance : 0.0025603;
      fall_capacitance : 0.0022535;
    }
    pin (REQ) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.0022508;
      rise_capacitance : 0.00224799;
      fall_capacitance : 0.00225361;
      internal_power () {
        rise_power (passive_energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ( \
            "-0.00141475, -0.0015047, -0.00154449, -0.0015612, -0.00157484" \
          );
        }
      }
    }
    pin (PCDONE) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00313949;
      rise_capacitance : 0.00313922;
      fall_capacitance : 0.00313975;
      internal_power () {
        fall_power (passive_energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ( \
            "0.00633952, 0.00629891, 0.00693929, 0.00804735, 0.0105246" \
          );
        }
      }
    }
    pin (RN) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00221564;
      rise_capacitance : 0.00217909;
      fall_capacitance : 0.00225219;
      timing () {
        related_pin : "LACK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("0.392593");
        }
      }
      timing () {
        related_pin : "LACK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.0462963");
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
            "0.0801773, 0.147422, 0.262057, 0.381042, 0.579237", \
            "0.110996, 0.178049, 0.292932, 0.412017, 0.610248", \
            "0.173185, 0.243324, 0.358397, 0.477517, 0.675808", \
            "0.2215, 0.29797, 0.413115, 0.532215, 0.730407", \
            "0.27701, 0.368206, 0.484608, 0.603433, 0.801456" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0261899, 0.113195, 0.277399, 0.449966, 0.737608", \
            "0.0263726, 0.113193, 0.277543, 0.450047, 0.737658", \
            "0.0339978, 0.114871, 0.278021, 0.450128, 0.737689", \
            "0.044462, 0.119948, 0.279385, 0.450944, 0.738067", \
            "0.0626823, 0.133864, 0.283849, 0.453012, 0.739316" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.12881, 0.197174, 0.293306, 0.389375, 0.548117", \
            "0.152474, 0.220672, 0.31687, 0.412961, 0.571729", \
            "0.222212, 0.291836, 0.388627, 0.484809, 0.643595", \
            "0.28343, 0.354898, 0.452547, 0.549863, 0.708942", \
            "0.365699, 0.443589, 0.541144, 0.637654, 0.797197" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0370245, 0.101401, 0.219048, 0.345452, 0.558016", \
            "0.0370396, 0.101184, 0.219032, 0.345434, 0.558057", \
            "0.0415378, 0.10385, 0.220075, 0.345916, 0.558198", \
            "0.0511547, 0.107806, 0.223889, 0.349025, 0.560355", \
            "0.0665182, 0.117067, 0.227111, 0.351463, 0.563605" \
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
            "0.150474, 0.21904, 0.315349, 0.411476, 0.570273", \
            "0.171567, 0.240067, 0.336416, 0.432561, 0.591363", \
            "0.220172, 0.290598, 0.387505, 0.483758, 0.642607", \
            "0.263498, 0.338124, 0.436622, 0.533401, 0.692503", \
            "0.320688, 0.403535, 0.50482, 0.602, 0.761322" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0369883, 0.10111, 0.219007, 0.345343, 0.558017", \
            "0.0369962, 0.101029, 0.218979, 0.345429, 0.558056", \
            "0.0402866, 0.103255, 0.219847, 0.345782, 0.558142", \
            "0.0466622, 0.108393, 0.223052, 0.348086, 0.559552", \
            "0.059088, 0.118289, 0.228819, 0.351636, 0.561986" \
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
            "0.167954, 0.23655, 0.332916, 0.429072, 0.587892", \
            "0.195891, 0.264467, 0.360858, 0.457008, 0.615822", \
            "0.240205, 0.308793, 0.405199, 0.50137, 0.660173", \
            "0.276898, 0.345446, 0.441888, 0.53806, 0.696901", \
            "0.32826, 0.39688, 0.493388, 0.589599, 0.748449" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.036995, 0.101086, 0.218997, 0.345344, 0.558017", \
            "0.0369423, 0.101226, 0.219, 0.345361, 0.557962", \
            "0.0370571, 0.101291, 0.219012, 0.345471, 0.558041", \
            "0.0370369, 0.101201, 0.219051, 0.345362, 0.558005", \
            "0.037366, 0.101406, 0.219146, 0.345399, 0.558014" \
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
            "0.0737772, 0.138611, 0.231499, 0.326357, 0.484209", \
            "0.106077, 0.171498, 0.264594, 0.359495, 0.517345", \
            "0.174366, 0.248058, 0.342018, 0.436821, 0.594587", \
            "0.229024, 0.31496, 0.411343, 0.506378, 0.663958", \
            "0.301364, 0.406135, 0.507939, 0.603206, 0.760641" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0296584, 0.0932445, 0.210136, 0.337152, 0.550284", \
            "0.0302728, 0.093295, 0.210199, 0.337132, 0.550265", \
            "0.0448815, 0.09935, 0.211889, 0.337512, 0.550272", \
            "0.0613296, 0.11126, 0.217075, 0.340259, 0.5514", \
            "0.08586, 0.132531, 0.227671, 0.345869, 0.554257" \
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
            "0.0654362, 0.131312, 0.245671, 0.364608, 0.562778", \
            "0.0946609, 0.160687, 0.275384, 0.394395, 0.592597", \
            "0.148872, 0.216648, 0.331668, 0.450637, 0.648827", \
            "0.189958, 0.261591, 0.375923, 0.495158, 0.693392", \
            "0.23981, 0.321681, 0.435363, 0.554008, 0.752084" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0255351, 0.113178, 0.277611, 0.450061, 0.737668", \
            "0.0263414, 0.113246, 0.277644, 0.450067, 0.737688", \
            "0.0355545, 0.114937, 0.278484, 0.450369, 0.73769", \
            "0.0468788, 0.118701, 0.279545, 0.451597, 0.738611", \
            "0.0647791, 0.12818, 0.282372, 0.453186, 0.740024" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0655401, 0.119704, 0.21093, 0.305677, 0.463497", \
            "0.0978953, 0.152317, 0.243715, 0.338504, 0.496344", \
            "0.161675, 0.220149, 0.311841, 0.406425, 0.564138", \
            "0.212597, 0.276622, 0.368391, 0.463148, 0.620778", \
            "0.281483, 0.356105, 0.448988, 0.543372, 0.700796" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0221141, 0.0863119, 0.208201, 0.336462, 0.550055", \
            "0.0227623, 0.0864299, 0.208214, 0.33643, 0.550038", \
            "0.0332536, 0.0902141, 0.2093, 0.336926, 0.5501", \
            "0.0445245, 0.0963073, 0.211983, 0.338648, 0.551201", \
            "0.0616484, 0.108988, 0.217363, 0.341926, 0.55371" \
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
            "0.00727018, 0.00776359, 0.00787888, 0.0078869, 0.00788466", \
            "0.00701154, 0.00744149, 0.00763202, 0.00766368, 0.00767104", \
            "0.00692394, 0.00720527, 0.00743864, 0.00752082, 0.00757138", \
            "0.00630588, 0.00747879, 0.00769152, 0.00777274, 0.0078461", \
            "0.00745091, 0.00860303, 0.00881096, 0.00889577, 0.00896074" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0129421, 0.013333, 0.0134251, 0.0134445, 0.0134516", \
            "0.0127728, 0.0131212, 0.0132394, 0.0132673, 0.0132795", \
            "0.0130495, 0.0132781, 0.0134549, 0.0135181, 0.0135556", \
            "0.0138493, 0.0139375, 0.0141134, 0.0141934, 0.0142491", \
            "0.0157695, 0.0156312, 0.0157692, 0.0158551, 0.0159266" \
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
            "0.0153863, 0.0158593, 0.0160221, 0.0160637, 0.0160856", \
            "0.0151331, 0.0155853, 0.0157614, 0.015808, 0.015832", \
            "0.0150208, 0.0153695, 0.0155815, 0.0156535, 0.0156967", \
            "0.0153214, 0.0155367, 0.0157507, 0.0158388, 0.0159013", \
            "0.0166425, 0.0166314, 0.0167834, 0.0168767, 0.0169549" \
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
            "0.0137985, 0.0142827, 0.0144667, 0.0145185, 0.0145483", \
            "0.0135514, 0.0140358, 0.0142224, 0.0142746, 0.014304", \
            "0.0140087, 0.0144817, 0.0146743, 0.0147292, 0.0147602", \
            "0.0150201, 0.015477, 0.0156753, 0.0157342, 0.0157681", \
            "0.0174048, 0.0178315, 0.0180398, 0.0181064, 0.0181465" \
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
            "0.012188, 0.0125023, 0.0125067, 0.0125036, 0.0124996", \
            "0.0118607, 0.0122372, 0.0123088, 0.0123191, 0.0123209", \
            "0.012054, 0.0123144, 0.0124628, 0.0125088, 0.0125334", \
            "0.0128548, 0.0129022, 0.0130471, 0.0131091, 0.0131499", \
            "0.0148485, 0.0145261, 0.0145654, 0.0146152, 0.014662" \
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
            "0.00617424, 0.00657193, 0.00654699, 0.00654013, 0.00653293", \
            "0.00589783, 0.00628619, 0.00635257, 0.00637345, 0.00637945", \
            "0.00615371, 0.00644321, 0.00661901, 0.00667817, 0.00671298", \
            "0.00691275, 0.0070754, 0.00720954, 0.00728154, 0.00738969", \
            "0.00885823, 0.00869279, 0.00884651, 0.00892896, 0.00899856" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00966201, 0.00997111, 0.00998202, 0.0099815, 0.00997935", \
            "0.00935287, 0.00971763, 0.00979191, 0.00980604, 0.00981139", \
            "0.00979938, 0.00996765, 0.0101154, 0.0101605, 0.0101768", \
            "0.0104683, 0.0106415, 0.0108043, 0.0108682, 0.0109101", \
            "0.012374, 0.0123435, 0.0124844, 0.0125589, 0.0126176" \
          );
        }
      }
    }
  }
}
