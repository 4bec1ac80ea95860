* capcell: one pin with a plain 1 pF capacitor to vss, the kit-free pin-capacitance fixture of tests/test_pincap.py
.subckt capcell vss vdd pin
c_pin pin vss 1p
.ends capcell
