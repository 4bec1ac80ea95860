/* A made-up one-cell library with one closing brace too many after its pin group; tests/test_pending.py reads it. */
library (pending_unbalanced) {
  cell (sg13g2_IOPadOut4mA) {
    pin (pad) {
      direction : output;
      timing () {
        related_pin : "c2p";
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          values ("1.31, 3.12", "2.93, 6.41");
        }
      }
    }
    }
  }
}
