* A resistor deck that sources sourced.sp in its control block and includes divider_upper.sp after .endc; tests/test_cache.py: the key follows .control and .endc
V1 a 0 1
.control
source "$inputs/sourced.sp"
.endc
.include "$inputs/divider_upper.sp"
.end
