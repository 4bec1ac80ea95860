* A resistor divider deck that names its parts by .include and .lib, from the folder the test copies them to; tests/test_cache.py
V1 a 0 1
.include "$inputs/divider_upper.sp"
.lib "$inputs/divider_lower.sp" $section
.control
op
print v(b)
echo DONE
.endc
.end
