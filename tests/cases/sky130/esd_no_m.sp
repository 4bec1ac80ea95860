* A made-up cell file in sky130's form whose bin-less esd_nfet and whose PMOS state no m (m is 1); tests/test_sky130_netlist.py
.SUBCKT ggnfet_no_m IN GATE VGND NBODY
XI1 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 w=5.4 l=0.6 mult=1
.ENDS ggnfet_no_m
.SUBCKT esdcell_no_m PAD VSSD
Xg PAD VSSD VSSD VSSD ggnfet_no_m
XP VSSD PAD PAD PAD sky130_fd_pr__pfet_g5v0d10v5 w=7.0 l=0.5
.ENDS esdcell_no_m
