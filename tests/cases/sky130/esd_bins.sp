* a made-up cell file in sky130's form: sky130_fd_pr__esd_nfet_g5v0d10v5 in and out of its model bin, R lines with a model card; tests/test_sky130_netlist.py
.SUBCKT ggnfet IN GATE VGND NBODY
XI1 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1
.ENDS ggnfet
.SUBCKT ggnfet_wide IN GATE VGND NBODY
XI1 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 m=2 w=40.31 l=0.55 mult=1
.ENDS ggnfet_wide
.SUBCKT ggnfet_short IN GATE VGND NBODY
XI1 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.3 mult=1
.ENDS ggnfet_short
.SUBCKT rwrap A B
RI1 A B sky130_fd_pr__res_generic_m2 W=0.26 L=0.01
.ENDS rwrap
.SUBCKT esdcell PAD DM[2] VSSD
Xg0 PAD DM[2] VSSD VSSD ggnfet
Xg1<1> PAD DM[2] VSSD VSSD ggnfet
Xw PAD mid<0> VSSD VSSD ggnfet_wide
RI186 DM[2] mid<0> sky130_fd_pr__res_generic_m1 L=0.035 W=1
Xr<0> PAD mid<0> rwrap
XP mid<0> DM[2] PAD PAD sky130_fd_pr__pfet_g5v0d10v5 m=1 w=7.0 l=0.5
.ENDS esdcell
.SUBCKT esdcell_short PAD VSSD
Xs PAD VSSD VSSD VSSD ggnfet_short
XP VSSD PAD PAD PAD sky130_fd_pr__pfet_g5v0d10v5 m=1 w=7.0 l=0.5
.ENDS esdcell_short
