* A resistor deck whose control block ends without the closing echo; tests/test_cache.py: the refused run leaves no entry
V1 a 0 1
R1 a 0 1k
.control
op
.endc
.end
