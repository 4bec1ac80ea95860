* A resistor deck that includes nokit_absent.sp, a file that is not there; tests/test_cache.py: the cache key refuses it
V1 a 0 1
R1 a 0 1k
.include nokit_absent.sp
.control
op
echo DONE
.endc
.end
