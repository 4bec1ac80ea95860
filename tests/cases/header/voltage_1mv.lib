/* A Liberty header without cells whose voltage_unit is "1mV" (1e-3 V); its other units are "1ns" and (1, pf); tests/test_header.py reads it */
library (header_voltage_1mv) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1mV";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
}
