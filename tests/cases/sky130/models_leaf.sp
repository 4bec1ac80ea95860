* A made-up model file that models_inner.sp includes; tests/test_sky130_netlist.py
.model nokit_res r
