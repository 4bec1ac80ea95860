# Characterisation record of sg13g2_IOPadTriOut16mA, arcs c2p -> pad and c2p_en -> pad three_state_enable, eol corner; tests/test_liberty_parts.py: whole and part fragments of it (synthetic numbers, not a run)
generator = "duty-drift characterise --kit ihp-sg13g2 --corner eol --cell sg13g2_IOPadTriOut16mA"
run_id = "r20261219-2130-cd34ef"
kit = "ihp-sg13g2"
cell = "sg13g2_IOPadTriOut16mA"
age_point_hash = "3f2a9c0d1e2b4a55"    # as tests/cases/liberty/out4ma_c2p_pad_eol.toml

# corner, age point and supplies as tests/cases/liberty/out4ma_c2p_pad_eol.toml: fragments of
# both cells merge
[corner]
name = "eol"
temp_c = 126.85
process = "tt"
lifetime_s = 3e8
stress_temp_k = 400.0

[age_point]
lifetime_s = 3e8
stress_temp_k = 400.0
probabilities = { c2p = 0.3 }

[supplies]
vdd = 1.2
iovdd = 3.3
vss = 0.0
iovss = 0.0

[pins.pad]
direction = "output"
function = "c2p"
three_state = "c2p_en'"
rise_capacitance_pf = 0.245678
fall_capacitance_pf = 0.241234

[pins.c2p]
direction = "input"
rise_capacitance_pf = 0.0281234
fall_capacitance_pf = 0.0279876

[pins.c2p_en]
direction = "input"
rise_capacitance_pf = 0.0268765
fall_capacitance_pf = 0.0254321

# tables (ns) on index_1 (input_net_transition, ns) x index_2 (total_output_net_capacitance, pF);
# no two entries of the record alike
[[arcs]]
related_pin = "c2p"
pin = "pad"
timing_sense = "positive_unate"
timing_type = "combinational"
index_1 = [0.02, 0.5]
index_2 = [1.0, 4.0, 10.0]

[arcs.tables]
cell_rise = [[1.11, 1.52, 2.33], [1.21, 1.63, 2.45]]
cell_fall = [[1.01, 1.42, 2.24], [1.12, 1.54, 2.36]]
rise_transition = [[0.61, 1.83, 4.27], [0.64, 1.86, 4.31]]
fall_transition = [[0.55, 1.71, 4.03], [0.58, 1.75, 4.08]]

[[arcs]]
related_pin = "c2p_en"
pin = "pad"
timing_sense = "positive_unate"
timing_type = "three_state_enable"
index_1 = [0.02, 0.5]
index_2 = [1.0, 4.0, 10.0]

[arcs.tables]
cell_rise = [[1.31, 1.77, 2.69], [1.43, 1.89, 2.81]]
cell_fall = [[1.27, 1.71, 2.59], [1.38, 1.82, 2.71]]
rise_transition = [[0.66, 1.91, 4.41], [0.69, 1.94, 4.45]]
fall_transition = [[0.59, 1.79, 4.19], [0.62, 1.83, 4.23]]
