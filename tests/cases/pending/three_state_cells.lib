/* Two made-up three-state pad cells for drop_part (2 x 2 tables, values made up, every value different): their pad pins hold combinational, three_state_disable and three_state_enable timing groups, c2p_en related to both three-state groups; tests/test_pending.py reads it. */
library (pending_drop_cases) {
  comment : "a brace in a string, {, opens no group";
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 2.5");
    index_2 ("1, 10");
  }
  cell (sg13g2_IOPadTriOut16mA) {
    pin (pad) {
      direction : output;
      function : "c2p";
      three_state : "c2p_en'";
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          values ("1, 1.01", "1.02, 1.03");
        }
        cell_fall (delay_template_2x2) {
          values ("1.04, 1.05", "1.06, 1.07");
        }
        rise_transition (delay_template_2x2) {
          values ("1.08, 1.09", "1.1, 1.11");
        }
        fall_transition (delay_template_2x2) {
          values ("1.12, 1.13", "1.14, 1.15");
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_2x2) {
          values ("1.16, 1.17", "1.18, 1.19");
        }
        cell_fall (delay_template_2x2) {
          values ("1.2, 1.21", "1.22, 1.23");
        }
        rise_transition (delay_template_2x2) {
          values ("1.24, 1.25", "1.26, 1.27");
        }
        fall_transition (delay_template_2x2) {
          values ("1.28, 1.29", "1.3, 1.31");
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_2x2) {
          values ("1.32, 1.33", "1.34, 1.35");
        }
        cell_fall (delay_template_2x2) {
          values ("1.36, 1.37", "1.38, 1.39");
        }
        rise_transition (delay_template_2x2) {
          values ("1.4, 1.41", "1.42, 1.43");
        }
        fall_transition (delay_template_2x2) {
          values ("1.44, 1.45", "1.46, 1.47");
        }
      }
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.0275;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.0266;
    }
  }
  cell (sg13g2_IOPadInOut30mA) {
    pin (pad) {
      direction : inout;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 2.01;
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_2x2) {
          values ("1.48, 1.49", "1.5, 1.51");
        }
        cell_fall (delay_template_2x2) {
          values ("1.52, 1.53", "1.54, 1.55");
        }
        rise_transition (delay_template_2x2) {
          values ("1.56, 1.57", "1.58, 1.59");
        }
        fall_transition (delay_template_2x2) {
          values ("1.6, 1.61", "1.62, 1.63");
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_2x2) {
          values ("1.64, 1.65", "1.66, 1.67");
        }
        cell_fall (delay_template_2x2) {
          values ("1.68, 1.69", "1.7, 1.71");
        }
        rise_transition (delay_template_2x2) {
          values ("1.72, 1.73", "1.74, 1.75");
        }
        fall_transition (delay_template_2x2) {
          values ("1.76, 1.77", "1.78, 1.79");
        }
      }
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        cell_rise (delay_template_2x2) {
          values ("1.8, 1.81", "1.82, 1.83");
        }
        cell_fall (delay_template_2x2) {
          values ("1.84, 1.85", "1.86, 1.87");
        }
        rise_transition (delay_template_2x2) {
          values ("1.88, 1.89", "1.9, 1.91");
        }
        fall_transition (delay_template_2x2) {
          values ("1.92, 1.93", "1.94, 1.95");
        }
      }
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          values ("1.96, 1.97", "1.98, 1.99");
        }
        cell_fall (delay_template_2x2) {
          values ("2, 2.01", "2.02, 2.03");
        }
        rise_transition (delay_template_2x2) {
          values ("2.04, 2.05", "2.06, 2.07");
        }
        fall_transition (delay_template_2x2) {
          values ("2.08, 2.09", "2.1, 2.11");
        }
      }
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.0318;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.0291;
    }
  }
}
