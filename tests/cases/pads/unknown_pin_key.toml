# pads/ihp-sg13g2/sg13g2_IOPadOut4mA.toml with an unknown key polarity on pin c2p; tests/test_kit.py: load_pad must refuse it
# sg13g2_IOPadOut4mA: core-to-pad output driver, always enabled.
cell = "sg13g2_IOPadOut4mA"
ports = ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]

[pins.c2p]
direction = "input"
domain = "vdd"
polarity = 1
active = "high"        # the probability given for c2p is that of c2p = 1

[pins.pad]
direction = "output"
domain = "iovdd"
function = "c2p"
follows = "c2p"        # design review R1: the driver is always on, so pad = c2p in every legal pattern

[[arcs]]
related_pin = "c2p"
pin = "pad"
timing_sense = "positive_unate"
timing_type = "combinational"
# transient length: each half period is this many ns per pF of load plus the ramp, plus a base
settle_ns_per_pf = 2.5
settle_base_ns = 4.0
