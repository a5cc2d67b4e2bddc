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
    area : 30.8448;
    cell_leakage_power : 157.103;
    leakage_power () {
      value : 142.181;
      when : "!REQ&!ACK&!RN&!PC";
    }
    leakage_power () {
      value : 145.08;
      when : "!REQ&!ACK&RN&!PC";
    }
    leakage_power () {
      value : 205.057;
      when : "!REQ&!ACK&RN&PC";
    }
    leakage_power () {
      value : 162.385;
      when : "!REQ&ACK&!RN&!PC";
    }
    leakage_power () {
      value : 154.652;
      when : "!REQ&ACK&RN&!PC";
    }
    leakage_power () {
      value : 147.172;
      when : "REQ&!ACK&!RN&!PC";
    }
    leakage_power () {
      value : 160.082;
      when : "REQ&!ACK&RN&PC";
    }
    leakage_power () {
      value : 149.806;
      when : "REQ&ACK&!RN&!PC";
    }
    leakage_power () {
      value : 147.51;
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
      capacitance : 0.00181449;
      rise_capacitance : 0.00183585;
      fall_capacitance : 0.00179312;
      internal_power () {
        fall_power (passive_energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ( \
            "0.00147374, 0.00147426, 0.0014584, 0.00144488, 0.00142302" \
          );
        }
      }
    }
    pin (ACK) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00196611;
      rise_capacitance : 0.00196554;
      fall_capacitance : 0.00196668;
    }
    pin (RN) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00174613;
      rise_capacitance : 0.00170973;
      fall_capacitance : 0.00178253;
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
            "0.14537, 0.221835, 0.33804, 0.456671, 0.653604", \
            "0.173036, 0.249393, 0.365553, 0.484245, 0.681235", \
            "0.23864, 0.316065, 0.432479, 0.551304, 0.748424", \
            "0.302599, 0.38474, 0.501703, 0.620489, 0.817533", \
            "0.393859, 0.485805, 0.604773, 0.723546, 0.920468" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0395462, 0.120913, 0.279657, 0.448267, 0.730752", \
            "0.0396204, 0.121445, 0.279511, 0.448356, 0.730854", \
            "0.0424284, 0.122376, 0.279833, 0.448421, 0.730848", \
            "0.0499498, 0.127101, 0.281468, 0.448921, 0.730935", \
            "0.0639993, 0.136882, 0.285912, 0.451224, 0.732041" \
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
            "0.172865, 0.24916, 0.365028, 0.483488, 0.680288", \
            "0.20453, 0.280777, 0.396609, 0.515106, 0.71193", \
            "0.261247, 0.337484, 0.453411, 0.571901, 0.768714", \
            "0.305329, 0.381524, 0.497511, 0.61601, 0.812878", \
            "0.362123, 0.438511, 0.554557, 0.673115, 0.86998" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0394128, 0.120909, 0.279685, 0.448291, 0.73075", \
            "0.0395912, 0.121466, 0.27961, 0.448383, 0.730848", \
            "0.0395602, 0.120968, 0.279692, 0.448281, 0.73075", \
            "0.039723, 0.121362, 0.279589, 0.448387, 0.730856", \
            "0.0404951, 0.121477, 0.279748, 0.448257, 0.730798" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.112359, 0.170325, 0.26516, 0.363545, 0.526998", \
            "0.145527, 0.203519, 0.298379, 0.396733, 0.560198", \
            "0.208285, 0.266394, 0.361342, 0.459725, 0.623196", \
            "0.261051, 0.319336, 0.414393, 0.512794, 0.676276", \
            "0.334028, 0.392885, 0.488062, 0.586451, 0.74993" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.027226, 0.0932084, 0.222302, 0.355954, 0.578508", \
            "0.0272454, 0.0932017, 0.222368, 0.355861, 0.578449", \
            "0.0274958, 0.0930691, 0.222388, 0.355842, 0.578438", \
            "0.0280628, 0.0931304, 0.222339, 0.35598, 0.578518", \
            "0.029693, 0.0935499, 0.222466, 0.355998, 0.578431" \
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
            "0.130996, 0.207351, 0.323345, 0.441906, 0.63879", \
            "0.157586, 0.233711, 0.34968, 0.468311, 0.665254", \
            "0.235701, 0.313286, 0.429337, 0.548009, 0.745055", \
            "0.306317, 0.388167, 0.505309, 0.624341, 0.821199", \
            "0.40114, 0.493502, 0.610575, 0.729293, 0.92684" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0394623, 0.121394, 0.279649, 0.448378, 0.730837", \
            "0.0396249, 0.12149, 0.279537, 0.448364, 0.730856", \
            "0.0447355, 0.123292, 0.279778, 0.448397, 0.730849", \
            "0.0561947, 0.128132, 0.282983, 0.450216, 0.731498", \
            "0.0745109, 0.139238, 0.286603, 0.45283, 0.734156" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0782937, 0.135816, 0.230583, 0.328847, 0.492219", \
            "0.111209, 0.168783, 0.263637, 0.361953, 0.525357", \
            "0.182804, 0.244462, 0.339714, 0.437913, 0.60123", \
            "0.238479, 0.30671, 0.402623, 0.501048, 0.664153", \
            "0.308597, 0.38895, 0.486543, 0.584611, 0.747728" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0264457, 0.0926167, 0.221926, 0.355441, 0.57808", \
            "0.0267545, 0.0925223, 0.22193, 0.355445, 0.578081", \
            "0.0367874, 0.0963068, 0.222893, 0.355797, 0.578167", \
            "0.048073, 0.106402, 0.226711, 0.358035, 0.579323", \
            "0.068314, 0.121644, 0.234086, 0.362816, 0.58272" \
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
            "0.00875004, 0.0092968, 0.00964883, 0.00975763, 0.00983337", \
            "0.00868475, 0.00920918, 0.00956805, 0.00968561, 0.00976615", \
            "0.00859411, 0.00900895, 0.00938811, 0.00953915, 0.00965569", \
            "0.00874381, 0.00905327, 0.00937567, 0.00954627, 0.00969041", \
            "0.00953226, 0.00962659, 0.00993266, 0.0100969, 0.010253" \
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
            "0.0140704, 0.014567, 0.0148182, 0.0148778, 0.014915", \
            "0.0139344, 0.014429, 0.0146833, 0.0147434, 0.0147806", \
            "0.0141261, 0.0145947, 0.0148647, 0.014933, 0.014975", \
            "0.0145989, 0.015065, 0.0153218, 0.0154033, 0.0154525", \
            "0.0157474, 0.0161532, 0.016453, 0.0165467, 0.0166043" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0108938, 0.0112322, 0.0112658, 0.0112761, 0.0112812", \
            "0.0106884, 0.0110349, 0.0110715, 0.0110814, 0.0110858", \
            "0.0107996, 0.0111509, 0.0112195, 0.0112351, 0.0112419", \
            "0.0112441, 0.0115902, 0.0116869, 0.0117105, 0.0117216", \
            "0.012388, 0.0127138, 0.0128448, 0.0128802, 0.0128989" \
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
            "0.00809787, 0.0086214, 0.00891228, 0.00899424, 0.00905065", \
            "0.00790844, 0.00836926, 0.0086755, 0.00877342, 0.00884183", \
            "0.00797389, 0.00825519, 0.00857944, 0.00871576, 0.00882497", \
            "0.00843274, 0.00857287, 0.00885691, 0.00900248, 0.00912968", \
            "0.00962627, 0.00954098, 0.00976935, 0.00990351, 0.0100343" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00984664, 0.0102321, 0.010223, 0.0102389, 0.0102477", \
            "0.00955079, 0.00992978, 0.00998153, 0.0100149, 0.0100347", \
            "0.00961193, 0.00987339, 0.0099949, 0.0100613, 0.0101073", \
            "0.0101203, 0.0102022, 0.0103774, 0.0104576, 0.0105198", \
            "0.0113626, 0.0113083, 0.0114455, 0.0115276, 0.0116003" \
          );
        }
      }
    }
  }
  cell (sbd_mdelay4_1) {
    area : 56.2464;
    cell_leakage_power : 369.362;
    leakage_power () {
      value : 320.317;
      when : "!A&!Z";
    }
    leakage_power () {
      value : 418.407;
      when : "A&Z";
    }
    pin (A) {
      clock : true;
      direction : "input";
      max_transition : 0.0966;
      capacitance : 0.0124161;
      rise_capacitance : 0.0124627;
      fall_capacitance : 0.0123695;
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
            "0.348523, 0.416399, 0.521751, 0.630217, 0.810384", \
            "0.356728, 0.424598, 0.530061, 0.638401, 0.818584", \
            "0.365602, 0.433472, 0.538934, 0.647272, 0.827457", \
            "0.374723, 0.442589, 0.548052, 0.656395, 0.836579", \
            "0.383885, 0.451756, 0.557218, 0.665558, 0.845739" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0292076, 0.1033, 0.246779, 0.399615, 0.654739", \
            "0.0292782, 0.102974, 0.247008, 0.399596, 0.6548", \
            "0.0292026, 0.102983, 0.247008, 0.399599, 0.6548", \
            "0.0291636, 0.103007, 0.247006, 0.399606, 0.654802", \
            "0.0292769, 0.102968, 0.247008, 0.399595, 0.6548" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0440887, 0.0743952, 0.122724, 0.171524, 0.252857", \
            "0.0523372, 0.0826997, 0.131049, 0.179854, 0.261191", \
            "0.0604989, 0.0909264, 0.139305, 0.188128, 0.269473", \
            "0.0680414, 0.0986694, 0.147089, 0.195913, 0.277257", \
            "0.0745133, 0.105692, 0.154154, 0.202983, 0.284329" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0117454, 0.0458994, 0.108581, 0.174543, 0.285137", \
            "0.0118239, 0.0458769, 0.108563, 0.174535, 0.28514", \
            "0.0119816, 0.0459169, 0.108593, 0.174505, 0.28515", \
            "0.0127971, 0.0459994, 0.108596, 0.174542, 0.285166", \
            "0.0138395, 0.0462053, 0.108642, 0.174599, 0.285147" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0188513, 0.0191862, 0.0195121, 0.0196103, 0.0196763", \
            "0.018624, 0.0189623, 0.0192841, 0.0193823, 0.0194483", \
            "0.018572, 0.0189097, 0.0192314, 0.0193295, 0.0193955", \
            "0.0185092, 0.0188473, 0.0191694, 0.0192682, 0.019333", \
            "0.0184682, 0.0188062, 0.0191277, 0.0192262, 0.019291" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0381839, 0.0385868, 0.0386253, 0.0386323, 0.0386358", \
            "0.0375656, 0.0379899, 0.0380508, 0.0380629, 0.0380693", \
            "0.0370908, 0.0375242, 0.0376092, 0.0376281, 0.0376384", \
            "0.036777, 0.0372073, 0.0373111, 0.0373362, 0.0373504", \
            "0.036542, 0.0369607, 0.0370791, 0.0371095, 0.0371272" \
          );
        }
      }
    }
  }
}
