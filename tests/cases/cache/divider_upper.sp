* The upper resistor of divider.sp, which includes divider_leaf.sp by a path relative to this file; tests/test_cache.py
R1 a b 1k
.include divider_leaf.sp
