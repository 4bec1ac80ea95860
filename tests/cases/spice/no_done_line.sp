* A deck whose control block runs op and ends without the closing echo; tests/test_kit.py: spice.run must refuse the run
V1 a 0 1
R1 a 0 1k
.control
op
.endc
.end
