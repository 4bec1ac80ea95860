# Ref-corner record skeleton of the made-up cell gpio_standin, one drive mode: arc OUT -> PAD combinational when DM=110 !SLOW (written without the kit's enclosing parentheses), with the mode's static control pins, without index_1, index_2 and tables; tests/test_kitmedian.py fills them from tests/cases/kitmedian/gpio_standin_kit.lib
generator = "tests/test_kitmedian.py stand-in record"
run_id = "r20261221-0900-cd34ef"
kit = "stand-in"
cell = "gpio_standin"
age_point_hash = "5b1e7a0c2d3f4e66"

[corner]
name = "ref"
temp_c = 25.0
process = "tt"
lifetime_s = 0.0
stress_temp_k = 298.15

[age_point]
lifetime_s = 0.0

# the mode's static control pins, which its when names, as characterise records them
[static]
"DM[2]" = 1
"DM[1]" = 1
"DM[0]" = 0
SLOW = 0

[supplies]
vdd = 1.8
iovdd = 3.3
vss = 0.0
iovss = 0.0

[pins.OUT]
direction = "input"
rise_capacitance_pf = 0.002
fall_capacitance_pf = 0.002

[pins.OE_N]
direction = "input"
rise_capacitance_pf = 0.002
fall_capacitance_pf = 0.002

[pins.PAD]
direction = "output"
function = "OUT"
three_state = "OE_N"
rise_capacitance_pf = 0.004
fall_capacitance_pf = 0.004

[[arcs]]
related_pin = "OUT"
pin = "PAD"
timing_sense = "positive_unate"
timing_type = "combinational"
when = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"
