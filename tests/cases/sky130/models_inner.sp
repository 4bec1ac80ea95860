* A made-up model library for models_top.sp: section inner sets scale 1u and includes models_leaf.sp, section other (never loaded) sets scale 2u; tests/test_sky130_netlist.py
.lib inner
.option scale=1.0u
.include models_leaf.sp
.endl inner
.lib other
.option scale=2.0u
.endl other
