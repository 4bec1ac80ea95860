* A library of two sections for divider.sp's .lib line: lower (1k to ground) and lower_2k; tests/test_cache.py
.lib lower
R2 b 0 1k
.endl lower
.lib lower_2k
R2 b 0 2k
.endl lower_2k
