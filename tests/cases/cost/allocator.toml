# Two timings of ngspice with and without jemalloc (synthetic numbers, not a run), as reports/allocator.toml holds them; tests/test_cost.py reads it
note = "synthetic timings for the test"

[[timing]]
kit = "nokit"
deck = "nokit_pad a -> y, one point"
run = "r20261220T0000Z-000000"
pairs = 3
user_s_with = 30.0
user_s_without = 50.0
ratio_median = 0.6
ratio_least = 0.55
ratio_greatest = 0.7
waveforms = "equal"

[[timing]]
kit = "nokit"
deck = "nokit_pad a -> y, a session"
run = "r20261220T0000Z-000001"
pairs = 5
user_s_with = 10.0
user_s_without = 10.0
ratio_median = 1.0
ratio_least = 1.0
ratio_greatest = 1.0
waveforms = "differ"
