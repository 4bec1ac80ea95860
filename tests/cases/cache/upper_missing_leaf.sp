* An upper resistor that includes nokit_leaf.sp, a file that is not there; tests/test_cache.py: a missing file two levels down
R1 a b 1k
.include nokit_leaf.sp
