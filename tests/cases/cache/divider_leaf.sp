* A resistor in parallel with R1 of divider_upper.sp, included by that file; tests/test_cache.py
R3 a b 1meg
