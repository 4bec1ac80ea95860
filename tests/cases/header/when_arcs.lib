/* A pad cell (made-up name gpio_case) with two OUT -> PAD combinational arcs told apart by when, and an OE_N -> PAD three_state_disable arc whose rise_transition is a scalar table; 2 x 2 tables written by hand; tests/test_header.py reads it */
library (header_when_arcs) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (del_2_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (gpio_case) {
    pin (OUT) {
      direction : input;
      capacitance : 0.002;
    }
    pin (OE_N) {
      direction : input;
      capacitance : 0.002;
    }
    pin (PAD) {
      direction : output;
      function : "OUT";
      three_state : "OE_N";
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
        cell_rise (del_2_2) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 551.117");
          values ("3.1, 400.0", "3.4, 401.0");
        }
      }
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & SLOW )";
        cell_rise (del_2_2) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 551.117");
          values ("5.1, 600.0", "5.4, 601.0");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "(  DM[2] & DM[1] & !DM[0] & !SLOW )";
        cell_rise (del_2_2) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 551.117");
          values ("3.8, 3.9", "4.0, 4.1");
        }
        rise_transition (scalar) {
          values ("0.0000000");
        }
      }
    }
  }
}
