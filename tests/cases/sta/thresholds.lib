library (thresholds) {
  time_unit : "1ns";
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 90;
}
