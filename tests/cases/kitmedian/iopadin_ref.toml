# Ref-corner record skeleton of sg13g2_IOPadIn, arc pad -> p2c, without index_1, index_2 and tables; tests/test_kitmedian.py fills them from the kit's Liberty
generator = "duty-drift characterise --kit ihp-sg13g2 --corner ref --cell sg13g2_IOPadIn"
run_id = "r20261219-2130-ab12cd"
kit = "ihp-sg13g2"
cell = "sg13g2_IOPadIn"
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

[pins.pad]
direction = "input"
rise_capacitance_pf = 0.05
fall_capacitance_pf = 0.06

[pins.p2c]
direction = "output"
function = "pad"

[[arcs]]
related_pin = "pad"
pin = "p2c"
timing_sense = "positive_unate"
timing_type = "combinational"
