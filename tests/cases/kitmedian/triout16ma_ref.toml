# Ref-corner record skeleton of sg13g2_IOPadTriOut16mA, arcs c2p -> pad combinational and c2p_en -> pad three_state_disable and three_state_enable, without index_1, index_2 and tables; tests/test_kitmedian.py fills them from the kit's Liberty
generator = "duty-drift characterise --kit ihp-sg13g2 --corner ref --cell sg13g2_IOPadTriOut16mA"
run_id = "r20261219-2130-ab12ce"
kit = "ihp-sg13g2"
cell = "sg13g2_IOPadTriOut16mA"
age_point_hash = "3f2a9c0d1e2b4a55"

[corner]
name = "ref"
temp_c = 25.0
process = "tt"
lifetime_s = 0.0
stress_temp_k = 298.15

[age_point]
lifetime_s = 0.0

[supplies]
vdd = 1.2
iovdd = 3.3
vss = 0.0
iovss = 0.0

[pins.c2p]
direction = "input"
rise_capacitance_pf = 0.027
fall_capacitance_pf = 0.028

[pins.c2p_en]
direction = "input"
rise_capacitance_pf = 0.026
fall_capacitance_pf = 0.025

[pins.pad]
direction = "output"
function = "c2p"
three_state = "c2p_en'"
rise_capacitance_pf = 0.24
fall_capacitance_pf = 0.23

[[arcs]]
related_pin = "c2p"
pin = "pad"
timing_sense = "positive_unate"
timing_type = "combinational"

[[arcs]]
related_pin = "c2p_en"
pin = "pad"
timing_sense = "negative_unate"
timing_type = "three_state_disable"

[[arcs]]
related_pin = "c2p_en"
pin = "pad"
timing_sense = "positive_unate"
timing_type = "three_state_enable"
