# A characterisation record with one arc of two sessions (synthetic numbers, not a run), as the JSON of build/char holds it; tests/test_cost.py reads it
[char]
kit = "nokit"
cell = "nokit_pad"
run_id = "r20261220T0000Z-000000"
corner = { name = "ref" }

[figures."a->y"]
refinement = []
cost = [
  { user_s = 50.0, wall_s = 51.0, tran_s = 40.0, points = 10, cached = false },
  { user_s = 30.0, wall_s = 30.5, tran_s = 20.0, points = 5, cached = true },
]

[figures]
netlist_sha256 = "0"
