# Characterisation record of sg13g2_IOPadOut4mA, arc c2p -> pad, eol corner; tests/test_liberty.py: writer and merge input (synthetic numbers, not a run)
generator = "duty-drift characterise --kit ihp-sg13g2 --corner eol --cell sg13g2_IOPadOut4mA"
run_id = "r20261219-2130-ab12cd"
kit = "ihp-sg13g2"
cell = "sg13g2_IOPadOut4mA"
age_point_hash = "3f2a9c0d1e2b4a55"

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

[pins.c2p]
direction = "input"
rise_capacitance_pf = 0.0412345678
fall_capacitance_pf = 0.0431234567

[pins.pad]
direction = "output"
function = "c2p"

[[arcs]]
related_pin = "c2p"
pin = "pad"
timing_sense = "positive_unate"
timing_type = "combinational"
index_1 = [0.02, 0.1, 0.4, 1.2, 2.5]   # input_net_transition, ns
index_2 = [0.5, 1.0, 2.0, 5.0, 10.0, 20.0]   # total_output_net_capacitance, pF

# each table: base + per_ns * index_1[i] + per_pf * index_2[j] + 1e-4 * i * j, exact in decimal,
# so every entry of a table differs and no two tables are alike
[arcs.tables]
# cell_rise: base 1.234567891, per_ns 0.21, per_pf 0.43
cell_rise = [
  [1.453767891, 1.668767891, 2.098767891, 3.388767891, 5.538767891, 9.838767891],
  [1.470567891, 1.685667891, 2.115767891, 3.405867891, 5.555967891, 9.856067891],
  [1.533567891, 1.748767891, 2.178967891, 3.469167891, 5.619367891, 9.919567891],
  [1.701567891, 1.916867891, 2.347167891, 3.637467891, 5.787767891, 10.088067891],
  [1.974567891, 2.189967891, 2.620367891, 3.910767891, 6.061167891, 10.361567891],
]
# cell_fall: base 1.10101, per_ns 0.05, per_pf 0.4271
cell_fall = [
  [1.31556, 1.52911, 1.95621, 3.23751, 5.37301, 9.64401],
  [1.31956, 1.53321, 1.96041, 3.24181, 5.37741, 9.64851],
  [1.33456, 1.54831, 1.97561, 3.25711, 5.39281, 9.66401],
  [1.37456, 1.58841, 2.01581, 3.29741, 5.43321, 9.70451],
  [1.43956, 1.65351, 2.08101, 3.36271, 5.49861, 9.77001],
]
# rise_transition: base 0.6543219, per_ns 0.001, per_pf 0.897
rise_transition = [
  [1.1028419, 1.5513419, 2.4483419, 5.1393419, 9.6243419, 18.5943419],
  [1.1029219, 1.5515219, 2.4486219, 5.1397219, 9.6248219, 18.5949219],
  [1.1032219, 1.5519219, 2.4491219, 5.1403219, 9.6255219, 18.5957219],
  [1.1040219, 1.5528219, 2.4501219, 5.1414219, 9.6267219, 18.5970219],
  [1.1053219, 1.5542219, 2.4516219, 5.1430219, 9.6284219, 18.5988219],
]
# fall_transition: base 0.5321, per_ns 0.002, per_pf 0.8312
fall_transition = [
  [0.94774, 1.36334, 2.19454, 4.68814, 8.84414, 17.15614],
  [0.9479, 1.3636, 2.1949, 4.6886, 8.8447, 17.1568],
  [0.9485, 1.3643, 2.1957, 4.6895, 8.8457, 17.1579],
  [0.9501, 1.366, 2.1975, 4.6914, 8.8477, 17.16],
  [0.9527, 1.3687, 2.2003, 4.6943, 8.8507, 17.1631],
]
