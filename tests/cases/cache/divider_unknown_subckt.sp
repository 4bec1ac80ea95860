* A resistor deck that instances nokit_cell, a subcircuit no file defines; tests/test_cache.py: the failed run leaves no entry
V1 a 0 1
R1 a 0 1k
X1 a b nokit_cell
.control
op
echo DONE
.endc
.end
