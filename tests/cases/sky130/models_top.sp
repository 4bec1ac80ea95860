* A made-up model library: its section tt loads section inner of models_inner.sp by a .lib line; tests/test_sky130_netlist.py
.lib tt
.lib "models_inner.sp" inner
.endl tt
