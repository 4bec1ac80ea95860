# pads/ihp-sg13g2/sg13g2_IOPadInOut30mA.toml without the three_state of inout pin pad; tests/test_patterns.py: load_pad must refuse it
# sg13g2_IOPadInOut30mA: bidirectional pad, 30 mA three-state driver and pad-to-core input.
cell = "sg13g2_IOPadInOut30mA"
ports = ["vss", "vdd", "iovss", "iovdd", "p2c", "c2p", "c2p_en", "pad"]

[pins.c2p]
direction = "input"
domain = "vdd"
active = "high"        # the probability given for c2p is that of c2p = 1

[pins.c2p_en]
direction = "input"
domain = "vdd"
active = "high"        # the probability given for c2p_en is that of the driver enabled

[pins.pad]
direction = "inout"
domain = "iovdd"
function = "c2p"
follows = "c2p"           # design review R1: while enabled, pad = c2p
active = "high"           # while disabled, the board holds the pad: the probability given for pad is that of pad = 1

[pins.p2c]
direction = "output"
domain = "vdd"
function = "pad"
follows = "pad"           # in every legal pattern

[[arcs]]
related_pin = "c2p"
pin = "pad"
timing_sense = "positive_unate"
timing_type = "combinational"
settle_ns_per_pf = 0.6
settle_base_ns = 4.0

[[arcs]]
related_pin = "c2p_en"
pin = "pad"
timing_sense = "positive_unate"
timing_type = "three_state_enable"
settle_ns_per_pf = 0.6
settle_base_ns = 4.0

[[arcs]]
related_pin = "c2p_en"
pin = "pad"
timing_sense = "negative_unate"
timing_type = "three_state_disable"
settle_ns_per_pf = 0.3     # the release is over within 3 ns; the second figure (the pad 10% off its level through 1 kohm) needs 0.1 ns a pF
settle_base_ns = 4.0

[[arcs]]
related_pin = "pad"
pin = "p2c"
timing_sense = "positive_unate"
timing_type = "combinational"
settle_ns_per_pf = 10.0
settle_base_ns = 4.0
