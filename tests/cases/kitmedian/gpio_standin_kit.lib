/* A stand-in for a kit's pad Liberty in the style of the sky130 gpiov2 (made-up cell gpio_standin, 2 x 3 tables written by hand): OUT -> PAD combinational for DM=110 !SLOW and DM=110 SLOW, OE_N -> PAD three_state_enable and three_state_disable (scalar transitions) for DM=110 !SLOW, one constraint arc without NLDM tables; tests/test_kitmedian.py compares own libraries with it */
library (gpio_standin_kit) {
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
  lu_table_template (del_2_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (gpio_standin) {
    pin (OUT) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "OE_N";
        timing_type : non_seq_setup_rising;
        rise_constraint (scalar) {
          values ("0.1");
        }
      }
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
        cell_rise (del_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 15.5797, 551.117");
          values ("3.09, 5.62, 90.7", "3.37, 5.91, 91.0");
        }
        rise_transition (del_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 15.5797, 551.117");
          values ("0.41, 3.02, 120.5", "0.42, 3.03, 120.6");
        }
        cell_fall (del_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 15.5797, 551.117");
          values ("2.81, 4.44, 45.3", "3.12, 4.75, 45.6");
        }
        fall_transition (del_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 15.5797, 551.117");
          values ("0.33, 1.98, 62.1", "0.34, 1.99, 62.2");
        }
      }
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & SLOW )";
        cell_rise (del_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 15.5797, 551.117");
          values ("4.15, 7.02, 101.3", "4.46, 7.33, 101.6");
        }
        rise_transition (del_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 15.5797, 551.117");
          values ("0.62, 3.31, 121.2", "0.63, 3.32, 121.3");
        }
        cell_fall (del_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 15.5797, 551.117");
          values ("3.64, 5.21, 47.9", "3.95, 5.52, 48.2");
        }
        fall_transition (del_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 15.5797, 551.117");
          values ("0.52, 2.21, 63.0", "0.53, 2.22, 63.1");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "(  DM[2] & DM[1] & !DM[0] & !SLOW )";
        cell_rise (del_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 15.5797, 551.117");
          values ("4.02, 6.55, 91.6", "4.30, 6.84, 91.9");
        }
        rise_transition (del_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 15.5797, 551.117");
          values ("0.45, 3.06, 120.9", "0.46, 3.07, 121.0");
        }
        cell_fall (del_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 15.5797, 551.117");
          values ("3.71, 5.34, 46.2", "4.02, 5.65, 46.5");
        }
        fall_transition (del_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 15.5797, 551.117");
          values ("0.37, 2.02, 62.5", "0.38, 2.03, 62.6");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "(  DM[2] & DM[1] & !DM[0] & !SLOW )";
        cell_rise (del_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 15.5797, 551.117");
          values ("3.79, 3.80, 3.81", "4.06, 4.07, 4.08");
        }
        rise_transition (scalar) {
          values ("0.0000000");
        }
        cell_fall (del_2_3) {
          index_1 ("0.01, 1.5");
          index_2 ("1.12721, 15.5797, 551.117");
          values ("3.46, 3.47, 3.48", "3.78, 3.79, 3.80");
        }
        fall_transition (scalar) {
          values ("0.0000000");
        }
      }
    }
  }
}
