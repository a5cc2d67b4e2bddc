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
      value : 813.355;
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
      capacitance : 0.00165271;
      rise_capacitance : 0.00165497;
      fall_capacitance : 0.00165046;
      internal_power () {
        fall_power (passive_energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ( \
            "0.00106594, 0.00106397, 0.00106398, 0.00106516, 0.00106829" \
          );
        }
      }
    }
    pin (ACK) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00292861;
      rise_capacitance : 0.0029283;
      fall_capacitance : 0.00292891;
    }
    pin (RN) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00186192;
      rise_capacitance : 0.00186917;
      fall_capacitance : 0.00185468;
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
            "0.142619, 0.255722, 0.436748, 0.623647, 0.934556", \
            "0.170796, 0.283623, 0.46487, 0.651826, 0.962764", \
            "0.248418, 0.361889, 0.543518, 0.730726, 1.04187", \
            "0.316367, 0.43224, 0.614577, 0.80153, 1.1126", \
            "0.393774, 0.519991, 0.700294, 0.887513, 1.19897" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.052198, 0.184147, 0.437037, 0.703346, 1.1479", \
            "0.0523059, 0.184219, 0.437024, 0.703334, 1.14789", \
            "0.0576994, 0.185609, 0.437171, 0.703426, 1.1479", \
            "0.0728486, 0.190419, 0.439507, 0.704483, 1.14793", \
            "0.100634, 0.201535, 0.443565, 0.708036, 1.15091" \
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
            "0.219142, 0.333206, 0.515239, 0.702489, 1.01367", \
            "0.253235, 0.367208, 0.549291, 0.736577, 1.04773", \
            "0.330662, 0.44461, 0.626677, 0.813948, 1.12515", \
            "0.395157, 0.509084, 0.691218, 0.878534, 1.18973", \
            "0.484076, 0.598047, 0.780187, 0.967525, 1.27879" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0522307, 0.184211, 0.436949, 0.70336, 1.14787", \
            "0.0521405, 0.184212, 0.437097, 0.703426, 1.14792", \
            "0.0523234, 0.184249, 0.436966, 0.703367, 1.14787", \
            "0.052536, 0.184392, 0.437114, 0.703432, 1.1479", \
            "0.0531619, 0.184541, 0.437044, 0.703367, 1.1479" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.183077, 0.281943, 0.438008, 0.597982, 0.86332", \
            "0.216483, 0.31534, 0.471417, 0.631398, 0.896741", \
            "0.279139, 0.377978, 0.534103, 0.694091, 0.959435", \
            "0.329761, 0.428562, 0.58473, 0.744757, 1.01012", \
            "0.396164, 0.494928, 0.651234, 0.811308, 1.07671" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0447219, 0.152378, 0.355168, 0.567645, 0.921894", \
            "0.0446449, 0.15233, 0.355129, 0.567634, 0.921899", \
            "0.0449335, 0.15253, 0.355213, 0.56764, 0.921877", \
            "0.0450573, 0.152667, 0.355235, 0.567665, 0.921898", \
            "0.0456192, 0.152692, 0.355257, 0.567668, 0.921889" \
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
            "0.161938, 0.276014, 0.458029, 0.645306, 0.956468", \
            "0.1925, 0.306397, 0.488485, 0.675792, 0.986998", \
            "0.272849, 0.386757, 0.56896, 0.756447, 1.06784", \
            "0.35078, 0.468822, 0.651282, 0.838622, 1.14994", \
            "0.451611, 0.580097, 0.762324, 0.949745, 1.26095" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0522543, 0.184083, 0.437032, 0.703363, 1.14791", \
            "0.0522362, 0.184177, 0.436988, 0.703336, 1.14789", \
            "0.0557265, 0.184734, 0.437, 0.70335, 1.14788", \
            "0.0673275, 0.189499, 0.438593, 0.703794, 1.14793", \
            "0.0920359, 0.20111, 0.443252, 0.707002, 1.14986" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.143701, 0.241695, 0.397048, 0.556664, 0.821668", \
            "0.177834, 0.275662, 0.431144, 0.590797, 0.855821", \
            "0.281062, 0.378799, 0.53474, 0.694642, 0.959863", \
            "0.386158, 0.488444, 0.644078, 0.80377, 1.0689", \
            "0.532616, 0.645216, 0.801239, 0.960684, 1.22515" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0435649, 0.151297, 0.354129, 0.566656, 0.920968", \
            "0.0436421, 0.151412, 0.35416, 0.566642, 0.920947", \
            "0.0468133, 0.151779, 0.354181, 0.566684, 0.920996", \
            "0.0615295, 0.157271, 0.355499, 0.567138, 0.921176", \
            "0.0873359, 0.172234, 0.362442, 0.571092, 0.92317" \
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
            "0.00651362, 0.00697745, 0.00706453, 0.00708205, 0.00709316", \
            "0.00643351, 0.00686081, 0.00698601, 0.00701391, 0.00702914", \
            "0.00623664, 0.00659341, 0.00679853, 0.00687103, 0.00692004", \
            "0.00625058, 0.00651759, 0.0067333, 0.00682956, 0.00690372", \
            "0.00651419, 0.00664504, 0.00684001, 0.00694318, 0.00703689" \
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
            "0.0116071, 0.0122167, 0.0124542, 0.0125253, 0.0125726", \
            "0.0114064, 0.0120115, 0.0122501, 0.0123221, 0.0123692", \
            "0.0114501, 0.0120421, 0.0122856, 0.0123607, 0.0124113", \
            "0.0116998, 0.0122701, 0.0125229, 0.0126022, 0.012656", \
            "0.01234, 0.0128904, 0.0131474, 0.0132342, 0.0132944" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0107134, 0.0113622, 0.0115267, 0.0115686, 0.0115891", \
            "0.0104777, 0.0111266, 0.0112925, 0.0113345, 0.0113552", \
            "0.0104748, 0.0111092, 0.0112857, 0.0113316, 0.0113549", \
            "0.0107165, 0.0113296, 0.011518, 0.0115696, 0.0115972", \
            "0.011387, 0.0119666, 0.0121768, 0.0122393, 0.0122756" \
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
            "0.00631162, 0.00692723, 0.00716097, 0.00723109, 0.00727804", \
            "0.00624387, 0.0068256, 0.00707317, 0.00715107, 0.00720214", \
            "0.00615756, 0.00662818, 0.00690167, 0.00700927, 0.0070898", \
            "0.00617678, 0.00654621, 0.00682337, 0.00694944, 0.00705168", \
            "0.00642596, 0.00665757, 0.00690405, 0.00703498, 0.00715677" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00971338, 0.0103865, 0.0105316, 0.0105665, 0.0105828", \
            "0.00954089, 0.0101816, 0.0103494, 0.0103916, 0.0104123", \
            "0.00937975, 0.00990988, 0.0101595, 0.0102435, 0.010296", \
            "0.00949336, 0.00991292, 0.0101892, 0.0103001, 0.0103782", \
            "0.00997661, 0.0102251, 0.0104946, 0.0106245, 0.0107275" \
          );
        }
      }
    }
  }
  cell (sbd_mdelay4_1) {
    area : 38.1024;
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
      capacitance : 0.0111164;
      rise_capacitance : 0.0111229;
      fall_capacitance : 0.0111099;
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
            "0.539412, 0.653098, 0.832827, 1.01866, 1.32788", \
            "0.547324, 0.661043, 0.840774, 1.02661, 1.33582", \
            "0.556227, 0.669914, 0.849643, 1.03548, 1.34469", \
            "0.565363, 0.679049, 0.858779, 1.04461, 1.35383", \
            "0.574726, 0.688413, 0.868142, 1.05398, 1.36319" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0402615, 0.167435, 0.41693, 0.680183, 1.11964", \
            "0.0402308, 0.167403, 0.416927, 0.680187, 1.11964", \
            "0.0402566, 0.167439, 0.416931, 0.680183, 1.11964", \
            "0.0402612, 0.167439, 0.416931, 0.680182, 1.11964", \
            "0.0402579, 0.167439, 0.416931, 0.680182, 1.11964" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0606462, 0.118001, 0.211869, 0.307568, 0.467157", \
            "0.0693249, 0.126748, 0.22061, 0.316312, 0.475909", \
            "0.0780822, 0.13556, 0.229437, 0.325149, 0.484756", \
            "0.0868131, 0.144344, 0.238248, 0.333966, 0.493593", \
            "0.0953221, 0.152901, 0.246839, 0.342574, 0.502189" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.016287, 0.0835375, 0.204673, 0.331862, 0.546386", \
            "0.016314, 0.0835185, 0.204687, 0.331827, 0.546408", \
            "0.0163166, 0.0834972, 0.204652, 0.33187, 0.546428", \
            "0.0164559, 0.0835056, 0.204662, 0.331954, 0.546474", \
            "0.0167422, 0.0834879, 0.204626, 0.331837, 0.546411" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0133649, 0.0136972, 0.0138665, 0.0139173, 0.0139497", \
            "0.0132742, 0.013606, 0.013775, 0.0138254, 0.0138579", \
            "0.0132078, 0.01354, 0.0137092, 0.0137594, 0.0137917", \
            "0.0131709, 0.013503, 0.0136722, 0.0137226, 0.0137549", \
            "0.0131243, 0.0134565, 0.0136256, 0.0136761, 0.0137082" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0771, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0291592, 0.0294744, 0.0294946, 0.0294989, 0.0295008", \
            "0.0288874, 0.0292121, 0.0292391, 0.0292441, 0.0292466", \
            "0.0285361, 0.0288717, 0.0289094, 0.0289174, 0.0289213", \
            "0.0282922, 0.0286348, 0.0286837, 0.0286943, 0.0287", \
            "0.0280962, 0.0284405, 0.0284988, 0.0285123, 0.0285196" \
          );
        }
      }
    }
  }
}
