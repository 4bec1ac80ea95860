# Four small characterisation records (2 x 2 grids, made-up values, every table corner different) in the form of build/char/<kit>/<corner>/<cell>.json, keyed corner.cell; tests/test_report.py writes them as JSON and builds the report from them.
[ref.sg13g2_IOPadOut4mA.char]
generator = "duty-drift characterise --kit ihp-sg13g2 --corner ref --cell sg13g2_IOPadOut4mA"
run_id = "r20261201T0000Z-0a0001"
kit = "ihp-sg13g2"
cell = "sg13g2_IOPadOut4mA"
age_point_hash = "35d758cd3843218b"
age_point = { corner = "ref", temp_k = 298.15, lifetime_s = 0.0 }
corner = { name = "ref", temp_c = 25.0, process = "tt", lifetime_s = 0.0, stress_temp_k = 298.15 }
supplies = { vdd = 1.2, iovdd = 3.3, vss = 0.0, iovss = 0.0 }
pins.c2p = { direction = "input", rise_capacitance_pf = 0.0404, fall_capacitance_pf = 0.0403 }
pins.pad = { direction = "output", function = "c2p" }
[[ref.sg13g2_IOPadOut4mA.char.arcs]]
related_pin = "c2p"
pin = "pad"
timing_sense = "positive_unate"
timing_type = "combinational"
index_1 = [0.02, 2.5]
index_2 = [1.0, 10.0]
tables.cell_rise = [[1.31, 3.12], [2.93, 6.41]]
tables.cell_fall = [[1.14, 2.81], [2.52, 5.13]]
tables.rise_transition = [[0.91, 8.13], [1.22, 8.44]]
tables.fall_transition = [[0.83, 7.24], [1.05, 7.56]]
[ref.sg13g2_IOPadOut4mA.figures]
netlist_sha256 = "0123456789abcdef"
duty = []
[ref.sg13g2_IOPadOut4mA.figures."c2p->pad"]
cost = [{ user_s = 12.6, wall_s = 13.4, points = 5 }]
refinement = [{ pass = 0, grid = [2, 2], worst_midpoint = { ratio = 0.0368, table = "cell_rise", slew = 1.26, load = 5.5, sim = 3.9, bilinear = 3.44 } }]

[ref.sg13g2_IOPadIn.char]
generator = "duty-drift characterise --kit ihp-sg13g2 --corner ref --cell sg13g2_IOPadIn"
run_id = "r20261201T0000Z-0b0001"
kit = "ihp-sg13g2"
cell = "sg13g2_IOPadIn"
age_point_hash = "35d758cd3843218b"
age_point = { corner = "ref", temp_k = 298.15, lifetime_s = 0.0 }
corner = { name = "ref", temp_c = 25.0, process = "tt", lifetime_s = 0.0, stress_temp_k = 298.15 }
supplies = { vdd = 1.2, iovdd = 3.3, vss = 0.0, iovss = 0.0 }
pins.pad = { direction = "input", rise_capacitance_pf = 1.61, fall_capacitance_pf = 1.63 }
pins.p2c = { direction = "output", function = "pad" }
[[ref.sg13g2_IOPadIn.char.arcs]]
related_pin = "pad"
pin = "p2c"
timing_sense = "positive_unate"
timing_type = "combinational"
index_1 = [0.12, 3.5]
index_2 = [0.024, 0.24]
tables.cell_rise = [[0.074, 0.213], [-0.622, -0.411]]
tables.cell_fall = [[0.431, 0.652], [2.386, 2.617]]
tables.rise_transition = [[0.061, 0.415], [0.072, 0.433]]
tables.fall_transition = [[0.052, 0.361], [0.067, 0.382]]
[ref.sg13g2_IOPadIn.figures]
netlist_sha256 = "fedcba9876543210"
duty = []
[ref.sg13g2_IOPadIn.figures."pad->p2c"]
cost = [{ user_s = 20.2, wall_s = 21.1, points = 5 }, { user_s = 7.1, wall_s = 7.7, points = 4 }]
refinement = [{ pass = 0, grid = [2, 2], worst_midpoint = { ratio = 1.2, table = "cell_rise", slew = 1.81, load = 0.132, sim = -0.2, bilinear = -0.188 } }, { pass = 1, grid = [3, 3], worst_midpoint = { ratio = 0.402, table = "fall_transition", slew = 2.655, load = 0.078, sim = 0.128706, bilinear = 0.13129 } }]

[eol.sg13g2_IOPadOut4mA.char]
generator = "duty-drift characterise --kit ihp-sg13g2 --corner eol --cell sg13g2_IOPadOut4mA"
run_id = "r20261201T0000Z-0a0002"
kit = "ihp-sg13g2"
cell = "sg13g2_IOPadOut4mA"
age_point_hash = "9c1e58e4d71b0a36"
age_point = { corner = "eol", temp_k = 400.0, lifetime_s = 3.0e8, probabilities = { c2p = 0.3, c2p_en = 0.8, pad = 0.3 }, eta = { eta_v_per_s4 = 2.063626242836e-4, vgs_v = 1.0, vth_v = 0.2, tox_nm = 2.15, temp_k = 400.0 } }
corner = { name = "eol", temp_c = 126.85, process = "tt", lifetime_s = 3.0e8, stress_temp_k = 400.0 }
supplies = { vdd = 1.2, iovdd = 3.3, vss = 0.0, iovss = 0.0 }
pins.c2p = { direction = "input", rise_capacitance_pf = 0.0412, fall_capacitance_pf = 0.0409 }
pins.pad = { direction = "output", function = "c2p" }
[[eol.sg13g2_IOPadOut4mA.char.arcs]]
related_pin = "c2p"
pin = "pad"
timing_sense = "positive_unate"
timing_type = "combinational"
index_1 = [0.02, 2.5]
index_2 = [1.0, 10.0]
tables.cell_rise = [[1.72, 3.95], [3.61, 7.93]]
tables.cell_fall = [[1.45, 3.52], [3.18, 6.59]]
tables.rise_transition = [[1.12, 9.91], [1.43, 10.2]]
tables.fall_transition = [[1.01, 8.87], [1.24, 9.16]]
[eol.sg13g2_IOPadOut4mA.figures]
netlist_sha256 = "00112233445566aa"
duty = [
  { path = "xgatelu.xpgate_levelup.xp_lvld", model = "sg13_hv_pmos", domain = "iovdd", vth0_v = 0.5238, stress_vgs_v = 3.3, ps = 0.7, w_um = 0.3, l_um = 0.45, m = 1.0, gate = "xgatelu.xpgate_levelup.lvld_n", dvth_mv = 163.32 },
  { path = "xgatelu.xpgate_levelup.xp_i_inv", model = "sg13_lv_pmos", domain = "vdd", vth0_v = 0.3643, stress_vgs_v = 1.2, ps = 0.7, w_um = 4.75, l_um = 0.13, m = 1.0, gate = "c2p", dvth_mv = 51.34 },
]
[eol.sg13g2_IOPadOut4mA.figures."c2p->pad"]
cost = [{ user_s = 13.2, wall_s = 14.3, points = 5 }]
refinement = [{ pass = 0, grid = [2, 2], worst_midpoint = { ratio = 0.034, table = "cell_fall", slew = 1.26, load = 5.5, sim = 4.6, bilinear = 4.89 } }]

[eol.sg13g2_IOPadIn.char]
generator = "duty-drift characterise --kit ihp-sg13g2 --corner eol --cell sg13g2_IOPadIn"
run_id = "r20261201T0000Z-0b0002"
kit = "ihp-sg13g2"
cell = "sg13g2_IOPadIn"
age_point_hash = "9c1e58e4d71b0a36"
age_point = { corner = "eol", temp_k = 400.0, lifetime_s = 3.0e8, probabilities = { c2p = 0.3, c2p_en = 0.8, pad = 0.3 }, eta = { eta_v_per_s4 = 2.063626242836e-4, vgs_v = 1.0, vth_v = 0.2, tox_nm = 2.15, temp_k = 400.0 } }
corner = { name = "eol", temp_c = 126.85, process = "tt", lifetime_s = 3.0e8, stress_temp_k = 400.0 }
supplies = { vdd = 1.2, iovdd = 3.3, vss = 0.0, iovss = 0.0 }
pins.pad = { direction = "input", rise_capacitance_pf = 1.67, fall_capacitance_pf = 1.69 }
pins.p2c = { direction = "output", function = "pad" }
[[eol.sg13g2_IOPadIn.char.arcs]]
related_pin = "pad"
pin = "p2c"
timing_sense = "positive_unate"
timing_type = "combinational"
index_1 = [0.12, 3.5]
index_2 = [0.024, 0.24]
tables.cell_rise = [[0.091, 0.252], [-0.58, -0.372]]
tables.cell_fall = [[0.439, 0.671], [2.357, 2.598]]
tables.rise_transition = [[0.071, 0.447], [0.083, 0.468]]
tables.fall_transition = [[0.058, 0.392], [0.073, 0.414]]
[eol.sg13g2_IOPadIn.figures]
netlist_sha256 = "8899aabbccddeeff"
duty = [
  { path = "xleveldown.xp_hvinv", model = "sg13_hv_pmos", domain = "vdd", vth0_v = 0.5411, stress_vgs_v = 1.2, ps = 0.7, w_um = 4.65, l_um = 0.45, m = 1.0, gate = "xleveldown.padres", dvth_mv = 32.03 },
]
[eol.sg13g2_IOPadIn.figures."pad->p2c"]
cost = [{ user_s = 30.5, wall_s = 32.4, points = 9 }]
refinement = [{ pass = 0, grid = [2, 2], worst_midpoint = { ratio = 0.393, table = "cell_rise", slew = 1.81, load = 0.132, sim = -0.037729, bilinear = -0.038515 } }]
