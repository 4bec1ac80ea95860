# pads/sky130/sky130_fd_io__top_gpiov2.toml with static pin DM[0] at level 2, just past the levels 0 and 1; tests/test_sky130_netlist.py: load_pad must refuse it
# sky130_fd_io__top_gpiov2: general-purpose bidirectional pad, in one drive mode (architecture
# section 2): DM = 110 (strong push-pull), SLOW = 0, VTRIP_SEL = 0, IB_MODE_SEL = 0.
cell = "sky130_fd_io__top_gpiov2"
# the ports of the kit's .SUBCKT line, in its order and spelling
ports = ["AMUXBUS_A", "AMUXBUS_B", "ANALOG_EN", "ANALOG_POL", "ANALOG_SEL", "DM[2]", "DM[1]",
         "DM[0]", "ENABLE_H", "ENABLE_INP_H", "ENABLE_VDDA_H", "ENABLE_VDDIO", "ENABLE_VSWITCH_H",
         "HLD_H_N", "HLD_OVR", "IB_MODE_SEL", "IN", "IN_H", "INP_DIS", "OE_N", "OUT", "PAD",
         "PAD_A_ESD_0_H", "PAD_A_ESD_1_H", "PAD_A_NOESD_H", "SLOW", "TIE_HI_ESD", "TIE_LO_ESD",
         "VCCD", "VCCHIB", "VDDA", "VDDIO", "VDDIO_Q", "VSSA", "VSSD", "VSSIO", "VSSIO_Q",
         "VSWITCH", "VTRIP_SEL"]

[pins.OUT]
direction = "input"
domain = "vccd"        # the kit's Liberty names VCCHIB as its related_power_pin; both are 1.8 V
active = "high"        # the probability given for OUT is that of OUT = 1

[pins.OE_N]
direction = "input"
domain = "vcchib"      # the kit's Liberty related_power_pin; its level shifter's input inverter is on vcchib
active = "low"         # design review R13: the probability given for OE_N is that of the driver
                       # enabled, OE_N = 0

[pins.PAD]
direction = "inout"
domain = "vddio"
function = "(OUT)"        # as in the kit's Liberty
three_state = "OE_N"      # as in the kit's Liberty: undriven while OE_N = 1
follows = "OUT"           # design review R1: while enabled, PAD = OUT
active = "high"           # while disabled, the board holds the pad: the probability given for PAD is that of PAD = 1

[pins.IN]
direction = "output"
domain = "vcchib"         # the netlist drives IN from vcchib (xipath_q0.xi106.xlvls_q0), as the kit's Liberty says
function = "(PAD)"        # the kit's Liberty: (PAD&!INP_DIS); INP_DIS is static at 0 in this mode and
                          # no pin of the written model (a function may name only its pins)
follows = "PAD"           # in every legal pattern

[pins.IN_H]
direction = "output"
domain = "vddio"          # the netlist drives IN_H from vddio_q (xipath_q0.xi106.xhvls_q0) and the kit's
                          # Liberty names VDDIO_Q; both are 3.3 V here
function = "(PAD)"        # as IN
follows = "PAD"

# Arcs in the drive mode above, with the timing_sense of the kit's Liberty (its groups whose
# when is DM[2] & DM[1] & !DM[0] & !SLOW, and !IB_MODE_SEL & !VTRIP_SEL for PAD -> IN, IN_H).
# settle_*: judged from the kit's tables, not measured (cell_rise of OUT -> PAD runs from
# 3.09 ns to 40.3 ns at 551 pF, about 0.07 ns a pF); the duty run does not use them.
[[arcs]]
related_pin = "OUT"
pin = "PAD"
timing_sense = "positive_unate"
timing_type = "combinational"
when = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"    # the kit's timing group of this mode
settle_ns_per_pf = 0.3
settle_base_ns = 10.0

[[arcs]]
related_pin = "OE_N"
pin = "PAD"
timing_sense = "negative_unate"
timing_type = "three_state_enable"
when = "DM[2] & DM[1] & !DM[0] & !SLOW"
settle_ns_per_pf = 0.3
settle_base_ns = 10.0

[[arcs]]
related_pin = "OE_N"
pin = "PAD"
timing_sense = "positive_unate"
timing_type = "three_state_disable"
when = "DM[2] & DM[1] & !DM[0] & !SLOW"
settle_ns_per_pf = 3.0     # as the IHP pads: the pull's 1 kohm takes the pad from 90% to 10% in 2.2 ns a pF
settle_base_ns = 10.0

[[arcs]]
related_pin = "PAD"
pin = "IN"
timing_sense = "positive_unate"
timing_type = "combinational"
when = "!IB_MODE_SEL & !VTRIP_SEL"                 # the kit's timing group of this mode
settle_ns_per_pf = 10.0
settle_base_ns = 4.0

[[arcs]]
related_pin = "PAD"
pin = "IN_H"
timing_sense = "positive_unate"
timing_type = "combinational"
when = "!IB_MODE_SEL & !VTRIP_SEL"
settle_ns_per_pf = 10.0
settle_base_ns = 4.0

# Static control pins (architecture section 2, design review R8): held at level * the volts
# of their domain's supply in every deck, and declared to signoff as bias. Levels: the drive
# mode above, the pad powered and out of hold (probe notes, sky130 gpiov2: ENABLE_H = HLD_H_N =
# ENABLE_VDDA_H = 3.3 V, ENABLE_VDDIO = 1.8 V, the others 0 except DM[2] = DM[1] = 1); domains:
# the pin's related_power_pin in the kit's Liberty.
[static]
"DM[2]" = { level = 1, domain = "vccd" }
"DM[1]" = { level = 1, domain = "vccd" }
"DM[0]" = { level = 2, domain = "vccd" }
SLOW = { level = 0, domain = "vccd" }
VTRIP_SEL = { level = 0, domain = "vccd" }
IB_MODE_SEL = { level = 0, domain = "vccd" }
INP_DIS = { level = 0, domain = "vccd" }               # the input buffer on
HLD_OVR = { level = 0, domain = "vccd" }
ANALOG_EN = { level = 0, domain = "vccd" }             # the analog mux off
ANALOG_POL = { level = 0, domain = "vccd" }
ANALOG_SEL = { level = 0, domain = "vccd" }
ENABLE_H = { level = 1, domain = "vddio" }
HLD_H_N = { level = 1, domain = "vddio" }              # not in hold: the latches follow their inputs
ENABLE_INP_H = { level = 0, domain = "vddio" }
ENABLE_VDDA_H = { level = 1, domain = "vdda" }
ENABLE_VSWITCH_H = { level = 0, domain = "vswitch" }
ENABLE_VDDIO = { level = 1, domain = "vcchib" }

# Analog ports that the design leaves unconnected. The bench leaves each open too (no source,
# no load), so that the operating point sees them as the design does.
[open]
AMUXBUS_A = "analog mux bus A: with ANALOG_EN = 0 the cell's mux switches to it are off and the design connects nothing, so the bus floats; the .op takes its level from those switches' leakage, and the PMOS on it age by that bias (design review R3)"
AMUXBUS_B = "analog mux bus B: as AMUXBUS_A"
PAD_A_ESD_0_H = "analog pad tap: joined to PAD inside the cell by two sky130_fd_io__res75only_small resistors; open, it carries no current and sits at PAD's level"
PAD_A_ESD_1_H = "analog pad tap: as PAD_A_ESD_0_H, by its own two resistors"
PAD_A_NOESD_H = "analog pad tap: joined to PAD inside the cell by three metal resistors (RS0<2:0>); open, it sits at PAD's level"
TIE_HI_ESD = "tie-high output of the cell, driven inside it; nothing of the design reads it, so it carries no load"
TIE_LO_ESD = "tie-low output of the cell, driven inside it; nothing of the design reads it, so it carries no load"
