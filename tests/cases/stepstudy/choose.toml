# A step study of sg13g2_IOPadInOut30mA (one grid point an arc, made-up values, ns) for stepstudy.choose; read by tests/test_stepstudy.py, which works out each pair by hand
# Each arc varies in one table; the others are equal in every run. user_s 10, 40, 160 at 32, 128, 512.
kit = "ihp-sg13g2"
cell = "sg13g2_IOPadInOut30mA"
corner = "ref"
run_id = "rtest"
ladder = [32, 128, 512]
# the count that the kit-median changes are taken from (the test writes the changes by hand)
reference = 512

# cell_rise 1.0100, 1.0010, 1.0000: pair 32 9 ps / 5.005 ps = 1.7982 (past), pair 128 1 ps / 5 ps = 0.2
[arcs."c2p->pad"]
class = "core_to_pad"
[arcs."c2p->pad".runs.32]
user_s = 10.0
wall_s = 11.0
points."0.17,3" = {cell_rise = 1.0100, cell_fall = 0.9, rise_transition = 0.7, fall_transition = 0.6}
[arcs."c2p->pad".runs.128]
user_s = 40.0
wall_s = 41.0
points."0.17,3" = {cell_rise = 1.0010, cell_fall = 0.9, rise_transition = 0.7, fall_transition = 0.6}
[arcs."c2p->pad".runs.512]
user_s = 160.0
wall_s = 161.0
points."0.17,3" = {cell_rise = 1.0000, cell_fall = 0.9, rise_transition = 0.7, fall_transition = 0.6}

# fall_transition 0.7600, 0.7520, 0.7510: pair 32 8 ps / 3.76 ps = 2.1277 (past), pair 128 1 ps / 3.755 ps = 0.2663
[arcs."c2p_en->pad three_state_enable"]
class = "three_state_enable"
[arcs."c2p_en->pad three_state_enable".runs.32]
user_s = 10.0
wall_s = 11.0
points."0.17,3" = {cell_rise = 1.69, cell_fall = 1.32, rise_transition = 0.895, fall_transition = 0.7600}
[arcs."c2p_en->pad three_state_enable".runs.128]
user_s = 40.0
wall_s = 41.0
points."0.17,3" = {cell_rise = 1.69, cell_fall = 1.32, rise_transition = 0.895, fall_transition = 0.7520}
[arcs."c2p_en->pad three_state_enable".runs.512]
user_s = 160.0
wall_s = 161.0
points."0.17,3" = {cell_rise = 1.69, cell_fall = 1.32, rise_transition = 0.895, fall_transition = 0.7510}

# rise_transition 0.03015, 0.03005, 0.03000 (30 ps: 0.2 ps is the bound): pair 32 0.1 ps / 0.2 ps = 0.5, pair 128 0.05 ps / 0.2 ps = 0.25
[arcs."c2p_en->pad three_state_disable"]
class = "three_state_disable"
[arcs."c2p_en->pad three_state_disable".runs.32]
user_s = 10.0
wall_s = 11.0
points."0.17,3" = {cell_rise = 1.107, cell_fall = 1.644, rise_transition = 0.03015, fall_transition = 0.707}
[arcs."c2p_en->pad three_state_disable".runs.128]
user_s = 40.0
wall_s = 41.0
points."0.17,3" = {cell_rise = 1.107, cell_fall = 1.644, rise_transition = 0.03005, fall_transition = 0.707}
[arcs."c2p_en->pad three_state_disable".runs.512]
user_s = 160.0
wall_s = 161.0
points."0.17,3" = {cell_rise = 1.107, cell_fall = 1.644, rise_transition = 0.03000, fall_transition = 0.707}

# cell_rise 0.5003, 0.5001, 0.5000: pair 32 0.2 ps / 2.5005 ps = 0.07998, pair 128 0.1 ps / 2.5 ps = 0.04
[arcs."pad->p2c"]
class = "pad_to_core"
[arcs."pad->p2c".runs.32]
user_s = 10.0
wall_s = 11.0
points."0.48,0.096" = {cell_rise = 0.5003, cell_fall = 0.45, rise_transition = 0.1, fall_transition = 0.08}
[arcs."pad->p2c".runs.128]
user_s = 40.0
wall_s = 41.0
points."0.48,0.096" = {cell_rise = 0.5001, cell_fall = 0.45, rise_transition = 0.1, fall_transition = 0.08}
[arcs."pad->p2c".runs.512]
user_s = 160.0
wall_s = 161.0
points."0.48,0.096" = {cell_rise = 0.5000, cell_fall = 0.45, rise_transition = 0.1, fall_transition = 0.08}
