"""duty-drift's command line with the operating points stood in, for tests/test_make_jobs.py:
make runs it in place of `python -m duty_drift.cli` (DD=...) in a folder of the test (make -C),
so that build/ and reports/ are those of that folder.

Everything runs as the product runs it (cli.main, characterise.write_netlist and shifts_for,
cli.duty_table, stress, netlist.render) except duty.run, the ngspice operating points: its
stand-in takes the duties of the cell from the committed duty table
(reports/duty/<kit>/<cell>.csv of the repository) and, on the way, checks that no other job
shares its run folder or its netlist:

1. it empties its run folder as spice.run does and writes its process id there (owner.txt);
2. it appends a line {pid, argv, folder, netlist} to runs.jsonl in the make folder;
3. it waits until runs.jsonl holds RUNS lines (the other job is inside its operating points
   too), polling RENDEZVOUS_POLLS times at most: make ran the targets side by side or fails;
4. owner.txt must still hold its process id and the netlist its bytes: a job that shared the
   folder or the netlist would have emptied or rewritten them in between."""
import hashlib
import json
import os
import shutil
import sys
import time
from pathlib import Path

from duty_drift import characterise, cli, duty, dutytable, switchlevel

REPO = Path(__file__).resolve().parent.parent
HERE = Path.cwd()
RUNS = 2
RENDEZVOUS_POLLS, POLL_S = 3000, 0.01


class StandInError(Exception):
    pass


def _sha256(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def committed_duties(kit_name: str, cell: str) -> list[duty.DeviceDuty]:
    _, rows = dutytable.read(REPO / "reports" / "duty" / kit_name / f"{cell}.csv")
    return [duty.DeviceDuty(r["device"], r["model"], r["domain"], r["vth0_v"],
                            r["stress_vgs_v"], r["ps"]) for r in rows]


def run(kit, pad, prep, netlist, probabilities, temp_k, folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    pid = str(os.getpid())
    (folder / "owner.txt").write_text(pid)
    netlist_sha = _sha256(netlist)
    record = {"pid": pid, "argv": sys.argv[1:], "folder": str(folder), "netlist": str(netlist)}
    with open(HERE / "runs.jsonl", "a", encoding="utf-8") as fh:
        fh.write(json.dumps(record) + "\n")
    for _ in range(RENDEZVOUS_POLLS):
        if len((HERE / "runs.jsonl").read_text().splitlines()) >= RUNS:
            break
        time.sleep(POLL_S)
    else:
        raise StandInError(f"no other job entered its operating points in {RENDEZVOUS_POLLS} "
                           "polls: the targets did not run side by side")
    if (folder / "owner.txt").read_text() != pid:
        raise StandInError(f"{folder}: another job emptied or took the run folder")
    if _sha256(netlist) != netlist_sha:
        raise StandInError(f"{netlist}: another job rewrote the netlist")
    duties = committed_duties(kit.name, pad.cell)
    return duty.DutyRun(duties, [], duty.legal_patterns(pad, probabilities), 0.5, 0.5, False,
                        "", switchlevel.Check(0, {}))


def main(argv: list[str]) -> int:
    characterise.BUILD = HERE / "build"
    cli.ROOT = HERE
    cli.DUTY_DIR = HERE / "reports" / "duty"
    duty.run = run
    return cli.main(argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
