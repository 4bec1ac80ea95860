* A resistor deck whose .lib line (line 3) names nokit_absent.lib, a file that is not there; tests/test_cache.py: the error names the line
V1 a 0 1
.lib nokit_absent.lib tt
R1 a 0 1k
.control
op
echo DONE
.endc
.end
