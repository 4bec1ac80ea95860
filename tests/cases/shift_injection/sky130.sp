* One-PMOS cell and an inverter in the form of the sky130_fd_io cell SPICE (lines as its XI36 and XI30 write them); tests/test_shift_injection.py
.subckt one_pmos vdd i nq
XI36 nq i vdd vdd sky130_fd_pr__pfet_g5v0d10v5 m=1 w=3.0 l=0.6
+ mult=1 sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ends one_pmos

.subckt inverter vdd vss i nq
XI36 nq i vdd vdd sky130_fd_pr__pfet_g5v0d10v5 m=1 w=3.0 l=0.6
+ mult=1 sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
XI30 nq i vss vss sky130_fd_pr__nfet_g5v0d10v5 m=1 w=1.0 l=0.6 mult=1
+ sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ends inverter
