* One-PMOS cell and an inverter in the form of the ihp-sg13g2 IO cell SPICE (lines as sg13g2_io_inv_x1 writes them); tests/test_shift_injection.py
.subckt one_pmos vdd i nq
Xpmos vdd i nq vdd sg13_lv_pmos l=0.13um w=4.41um
.ends one_pmos

.subckt inverter vdd vss i nq
Xnmos vss i nq vss sg13_lv_nmos l=0.13um w=3.93um
Xpmos vdd i nq vdd sg13_lv_pmos l=0.13um w=4.41um
.ends inverter
