* A deck of a title and .end only; tests/test_kit.py: spice.run with no ngspice on PATH
.end
