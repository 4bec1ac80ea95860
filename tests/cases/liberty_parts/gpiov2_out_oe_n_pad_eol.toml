# Characterisation record of sky130_fd_io__top_gpiov2, arcs OUT -> PAD and OE_N -> PAD three_state_enable of the drive mode DM = 110 (their when), eol corner; tests/test_liberty_parts.py: part fragments of it (synthetic numbers, not a run)
generator = "duty-drift characterise --kit sky130 --corner eol --cell sky130_fd_io__top_gpiov2"
run_id = "r20261219-2130-0a1b2c"
kit = "sky130"
cell = "sky130_fd_io__top_gpiov2"
nominal_supply = "vccd"     # kits/sky130.toml: nom_voltage is vccd's
age_point_hash = "5e6f7a8b9c0d1e2f"

[corner]
name = "eol"
temp_c = 126.85
process = "tt"
lifetime_s = 3e8
stress_temp_k = 400.0

[age_point]
lifetime_s = 3e8
stress_temp_k = 400.0
probabilities = { OUT = 0.3, OE_N = 0.8, PAD = 0.3 }

# kits/sky130.toml's supplies
[supplies]
vccd = 1.8
vcchib = 1.8
vddio = 3.3
vddio_q = 3.3
vdda = 3.3
vswitch = 3.3
vssd = 0.0
vssio = 0.0
vssio_q = 0.0
vssa = 0.0

[pins.OUT]
direction = "input"
rise_capacitance_pf = 0.0381234
fall_capacitance_pf = 0.0367891

[pins.OE_N]
direction = "input"
rise_capacitance_pf = 0.0254321
fall_capacitance_pf = 0.0243456

[pins.PAD]
direction = "inout"
function = "(OUT)"
three_state = "OE_N"
rise_capacitance_pf = 1.12345
fall_capacitance_pf = 1.11234

# tables (ns) on index_1 (input_net_transition, ns) x index_2 (total_output_net_capacitance, pF)
[[arcs]]
related_pin = "OUT"
pin = "PAD"
timing_sense = "positive_unate"
timing_type = "combinational"
when = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"
index_1 = [0.01, 1.5]
index_2 = [1.12721, 15.5797]

[arcs.tables]
cell_rise = [[3.11, 4.02], [3.27, 4.19]]
cell_fall = [[2.91, 3.84], [3.06, 3.99]]
rise_transition = [[0.41, 1.37], [0.45, 1.42]]
fall_transition = [[0.38, 1.29], [0.42, 1.33]]

[[arcs]]
related_pin = "OE_N"
pin = "PAD"
timing_sense = "negative_unate"
timing_type = "three_state_enable"
when = "DM[2] & DM[1] & !DM[0] & !SLOW"
index_1 = [0.01, 1.5]
index_2 = [1.12721, 15.5797]

[arcs.tables]
cell_rise = [[3.52, 4.47], [3.69, 4.63]]
cell_fall = [[3.33, 4.26], [3.49, 4.41]]
rise_transition = [[0.47, 1.44], [0.51, 1.49]]
fall_transition = [[0.43, 1.36], [0.46, 1.41]]
