# A main-job record as python -m duty_drift.mainjob writes it (synthetic numbers, not a run); tests/test_cost.py reads it
command = "make -j5 ihp-sg13g2"
note = "synthetic record for the test."
jobs = 5
wall_s = 3000.0
user_s = 12000.0
sys_s = 500.0
sample_s = 5.0
samples_by_count = [10, 20, 30, 40, 50, 450]
all_slots_until_s = 2400.0
made = ["liberty/ihp-sg13g2/ref/sg13g2_IOPadIn.lib r20261221T0246Z-c6ab37", "surrogate/ihp-sg13g2/sg13g2_IOPadIn.json r20261221T0301Z-0a1b2c"]
