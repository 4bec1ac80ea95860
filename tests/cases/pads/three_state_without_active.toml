# pads/ihp-sg13g2/sg13g2_IOPadTriOut16mA.toml without the active level of three-state pin pad; tests/test_patterns.py: load_pad must refuse it
# sg13g2_IOPadTriOut16mA: core-to-pad three-state output driver, 16 mA.
cell = "sg13g2_IOPadTriOut16mA"
ports = ["vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"]

[pins.c2p]
direction = "input"
domain = "vdd"
active = "high"        # the probability given for c2p is that of c2p = 1

[pins.c2p_en]
direction = "input"
domain = "vdd"
active = "high"        # the probability given for c2p_en is that of the driver enabled

[pins.pad]
direction = "output"
domain = "iovdd"
function = "c2p"
three_state = "c2p_en'"   # as in the kit's Liberty: undriven while c2p_en = 0
follows = "c2p"           # design review R1: while enabled, pad = c2p

[[arcs]]
related_pin = "c2p"
pin = "pad"
timing_sense = "positive_unate"
timing_type = "combinational"
settle_ns_per_pf = 0.8
settle_base_ns = 4.0

[[arcs]]
related_pin = "c2p_en"
pin = "pad"
timing_sense = "positive_unate"
timing_type = "three_state_enable"
settle_ns_per_pf = 0.8
settle_base_ns = 4.0

[[arcs]]
related_pin = "c2p_en"
pin = "pad"
timing_sense = "negative_unate"
timing_type = "three_state_disable"
settle_ns_per_pf = 0.3     # the release is over within 3 ns; the second figure (the pad 10% off its level through 1 kohm) needs 0.1 ns a pF
settle_base_ns = 4.0
