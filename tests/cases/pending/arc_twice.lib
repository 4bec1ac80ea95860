/* A made-up one-cell library whose pad pin holds two c2p combinational timing groups (when c2p_en and when !c2p_en); tests/test_pending.py reads it. */
library (pending_arc_twice) {
  cell (sg13g2_IOPadTriOut16mA) {
    pin (pad) {
      direction : output;
      timing () {
        related_pin : "c2p";
        when : "c2p_en";
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          values ("1.31, 3.12", "2.93, 6.41");
        }
      }
      timing () {
        related_pin : "c2p";
        when : "!c2p_en";
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          values ("1.32, 3.13", "2.94, 6.42");
        }
      }
    }
  }
}
