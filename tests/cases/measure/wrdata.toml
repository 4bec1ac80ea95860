# ngspice wrdata texts for the read_wrdata tests of tests/test_measure.py
# As wrdata writes them with wr_singlescale and wr_vecnames, the first line is the vector
# names, so each case is held here as `text` and the test writes it to a file as it stands.
# Columns: time, v(a), v(b) unless noted.

# three rows, 0..2 ns
[good]
text = """
 time v(a) v(b)
0 0 1
1e-9 0.5 1
2e-9 1 0
"""

# a word in place of a number
[garbled]
text = """
 time v(a) v(b)
0 0 1
1e-9 abc 1
2e-9 1 0
"""

# two columns: time, v(a)
[columns_2]
text = """
 time v(a)
0 0
1e-9 0.5
2e-9 1
"""

# four columns: time, a, b, c
[columns_4]
text = """
 time a b c
0 0 0 0
1 1 1 1
2 2 2 2
"""

# two rows, one short of the three read_wrdata needs
[two_rows]
text = """
 time v(a) v(b)
0 0 1
1e-9 0.5 1
"""

# time goes 0, 2, 1 ns
[time_not_monotonic]
text = """
 time v(a) v(b)
0 0 1
2e-9 0.5 1
1e-9 1 0
"""

# no bytes at all
[empty]
text = ""
