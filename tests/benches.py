"""Benches of the ngspice tests: the netlists at a corner as the characterisation writes them
(characterise.write_netlist), in a folder of the test's own (characterise.BUILD patched)."""
import time
from concurrent.futures import Future
from dataclasses import dataclass
from pathlib import Path

import pytest

from duty_drift import characterise, header, kit as kitmod, measure, netlist
from duty_drift.agepoint import Corner, load_agepoint


@dataclass
class Bench:
    pad: kitmod.Pad
    prep: netlist.Prepared
    netlist: Path
    th: measure.Thresholds
    kit_header: object
    corner: Corner
    base: Path


def make_benches(kit, cells, base: Path, corner_name: str = "ref") -> dict[str, Bench]:
    """One bench a cell: its netlist at the corner under base, its kit header and thresholds."""
    age = load_agepoint()
    corner = age.corner(corner_name)
    out = {}
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(characterise, "BUILD", base / "build")
        for cell in cells:
            pad = kitmod.load_pad(kit.name, cell)
            nl, prep, _ = characterise.write_netlist(kit, pad, age, corner)
            assert nl.is_relative_to(base)
            kh = header.read_header(kit.liberty_ref, [cell])
            out[cell] = Bench(pad, prep, nl, characterise.thresholds(kh), kh, corner,
                              base / cell)
    return out


class InlinePool:
    """ProcessPoolExecutor's stand-in: the jobs one after another in this process, where a
    test's stand-ins hold."""

    def __init__(self, max_workers):
        self.max_workers = max_workers

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def map(self, fn, jobs):
        return [fn(job) for job in jobs]

    def submit(self, fn, job):
        """fn(job) now; a finished future holding its result or its error."""
        future = Future()
        try:
            future.set_result(fn(job))
        except Exception as err:        # handed on as a process pool's future would
            future.set_exception(err)
        return future


MEET_POLLS, MEET_POLL_S = 400, 0.01


def meet(folder: Path, name: str, count: int) -> int:
    """For jobs in worker processes: mark `name` running in folder and wait until `count` marks
    are there, MEET_POLLS polls at most; the count of marks seen."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).touch()
    seen = 0
    for _ in range(MEET_POLLS):
        seen = len(list(folder.iterdir()))
        if seen >= count:
            break
        time.sleep(MEET_POLL_S)
    return seen
