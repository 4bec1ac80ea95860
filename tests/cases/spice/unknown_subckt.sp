* A deck that instances nokit_cell, a subcircuit no file defines; tests/test_kit.py: spice.run must refuse the run
V1 a 0 1
X1 a b nokit_cell
.control
op
echo DONE
.endc
.end
