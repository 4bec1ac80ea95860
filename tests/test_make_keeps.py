"""make keeps every committed file: the project's Makefile runs on a copy of the tree whose
sources are newer than every output, with duty-drift's commands stood in
(tests/standin_make.py), so that make remakes each target of the main job and the chains
between them (a pad's samples between its fresh and aged fragments). Afterwards every committed
file is there, and the files that changed are exactly those that the stand-in wrote. A planted
Makefile fault (tests/cases/make/deletes_samples.patch) shows that the check sees a deleted
file."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
STANDIN = REPO / "tests" / "standin_make.py"
PLANTED = REPO / "tests" / "cases" / "make" / "deletes_samples.patch"
T0 = 1_700_000_000
TARGETS = ("characterise", "samples", "regression", "netlists", "duty")


def committed() -> list[str]:
    out = subprocess.run(["git", "-C", str(REPO), "ls-files", "-z"], check=True,
                         capture_output=True).stdout.decode()
    return [p for p in out.split("\0") if p and (REPO / p).is_file()]


def tree_copy(dest: Path) -> dict[str, bytes]:
    """The committed files copied, all of one age; then the sources one second newer."""
    files = {}
    for rel in committed():
        data = (REPO / rel).read_bytes()
        path = dest / rel
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(data)
        os.utime(path, (T0, T0))
        files[rel] = data
    for rel in files:
        if rel.startswith(("duty_drift/", "decks/", "kits/", "pads/", "agepoints/")):
            os.utime(dest / rel, (T0 + 1, T0 + 1))
    return files


def run_make(folder: Path, targets=TARGETS) -> subprocess.CompletedProcess:
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    python = REPO / ".venv" / "bin" / "python"
    return subprocess.run(
        ["make", "-C", str(folder), "JOBS=4", f"VENV={REPO / '.venv'}",
         f"DD={sys.executable} {STANDIN}", "-o", str(python), *targets],
        env=env, text=True, capture_output=True, stdin=subprocess.DEVNULL)


def changes(folder: Path, files: dict[str, bytes]) -> tuple[set, set]:
    """The committed files that are gone, and those whose bytes changed."""
    gone = {rel for rel in files if not (folder / rel).is_file()}
    changed = {rel for rel in files
               if rel not in gone and (folder / rel).read_bytes() != files[rel]}
    return gone, changed


def test_the_main_job_keeps_every_committed_file(tmp_path):
    files = tree_copy(tmp_path)
    done = run_make(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    made = (tmp_path / "made.txt").read_text().splitlines()
    assert len(made) == len(set(made))                  # each target made once
    gone, changed = changes(tmp_path, files)
    assert not gone, sorted(gone)
    assert changed == {rel for rel in made if rel in files}
    # the chains: every sample file, each fragment of both kits and every duty table remade
    for want in ("surrogate/ihp-sg13g2/sg13g2_IOPadInOut30mA.json",
                 "liberty/ihp-sg13g2/eol/sg13g2_IOPadIn.lib",
                 "liberty/sky130/ref/sky130_fd_io__top_gpiov2/OUT-PAD.lib",
                 "reports/duty/sky130/sky130_fd_io__top_gpiov2.csv"):
        assert want in changed, want
    assert sum(1 for rel in made if rel.startswith("surrogate/ihp-sg13g2/sg13g2_")) == 4


def test_a_makefile_that_deletes_the_samples_is_caught(tmp_path):
    files = tree_copy(tmp_path)
    applied = subprocess.run(["git", "apply", str(PLANTED)], cwd=tmp_path, text=True,
                             capture_output=True)
    assert applied.returncode == 0, applied.stderr
    done = run_make(tmp_path, [t for t in TARGETS if t != "samples"])
    assert done.returncode == 0, done.stdout + done.stderr
    gone, _ = changes(tmp_path, files)
    assert gone == {f"surrogate/ihp-sg13g2/{cell}.json" for cell in (
        "sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadTriOut16mA",
        "sg13g2_IOPadInOut30mA")}


@pytest.mark.parametrize("argv", [["leakage", "--kit", "nokit"], ["characterise", "--kit"]])
def test_the_stand_in_refuses_what_it_does_not_stand_in_for(argv):
    with pytest.raises(SystemExit):
        sys.path.insert(0, str(REPO / "tests"))
        import standin_make
        standin_make.outputs(argv)
