* a netlist of sg13g2_IOPadInOut30mA whose header names no age_point_hash (garbled): tests/test_inout_arcs.py refuses it
* sg13g2_IOPadInOut30mA, kit ihp-sg13g2, corner eol
.subckt sg13g2_IOPadInOut30mA vss vdd iovss iovdd p2c c2p c2p_en pad
.ends sg13g2_IOPadInOut30mA
