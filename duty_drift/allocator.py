"""ngspice with and without jemalloc.

One grid point of an arc runs twice in one deck: once as the characterisation runs it
(characterise.sweep, jemalloc preloaded, in a run cache of its own so that ngspice runs), once
in a copy of its run folder by plain ngspice without LD_PRELOAD. The waveform files must be
equal byte for byte.

    python -m duty_drift.allocator --kit K --cell C --arc OUT-PAD --slew 0.26 --load 3.46242
                                   [--folder build/allocator/<run>]

It prints both runs' ngspice user seconds and each folder's command line, for timing the two
side by side; it exits 1 when the waveforms differ and 2 on an error.

    python -m duty_drift.allocator --path

prints the library's path (for LD_PRELOAD of the signoff runs), or exits 2 naming the missing
library."""
from __future__ import annotations

import argparse
import filecmp
import os
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cache as run_cache
from . import characterise as ch
from . import header, spice
from .agepoint import load_agepoint
from .kit import ROOT, load_kit, load_pad


class AllocatorError(Exception):
    pass


@dataclass
class Compared:
    deck: str                 # the deck's file name in both folders
    with_folder: Path         # run by characterise.sweep, jemalloc preloaded
    without_folder: Path      # the same deck by plain ngspice
    waves: list[str]          # the waveform files compared
    differing: list[str]      # those that differ
    user_s_with: float
    user_s_without: float


def same_files(first: Path, second: Path, names: list[str]) -> list[str]:
    """The names whose files in the two folders differ; a file missing from either is an
    error."""
    if not names:
        raise AllocatorError(f"{first}: no waveform file to compare")
    for folder in (first, second):
        missing = [n for n in names if not (folder / n).is_file()]
        if missing:
            raise AllocatorError(f"{folder}: no {', '.join(missing)}")
    return [n for n in names if not filecmp.cmp(first / n, second / n, shallow=False)]


def plain_ngspice(folder: Path, deck: str) -> float:
    """Run the deck in folder with ngspice on one thread and no LD_PRELOAD; its user seconds."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise AllocatorError("ngspice is not on PATH")
    env = {k: v for k, v in os.environ.items() if k != "LD_PRELOAD"}
    env |= {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run([exe, "-b", deck], cwd=folder, env=env, text=True,
                          capture_output=True, stdin=subprocess.DEVNULL)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    bad = spice.failure_lines(done.stdout) + spice.failure_lines(done.stderr)
    if done.returncode != 0 or bad or "DONE" not in done.stdout:
        raise AllocatorError(f"{folder}/{deck}: plain ngspice failed: "
                             f"{bad[0] if bad else f'exit {done.returncode}'}")
    return used


def compare(kit_name: str, cell: str, arc_slug: str, slew: float, load: float,
            folder: Path) -> Compared:
    kit = load_kit(kit_name)
    pad = load_pad(kit_name, cell)
    (arc,) = ch.pad_arcs(pad, [arc_slug])
    if arc["timing_type"] != "combinational":
        raise AllocatorError(f"{cell} {arc_slug}: a combinational arc only")
    corner = load_agepoint().corner("ref")
    netlist_file = ch.netlist_path("ref", cell)
    if not netlist_file.is_file():
        raise AllocatorError(f"{netlist_file}: missing: run make netlists first")
    kit_header = header.read_header(kit.liberty_ref, [cell])
    th = ch.thresholds(kit_header)
    prep = ch.netlist.prepare(kit, cell)
    with_folder, without_folder = folder / "with", folder / "without"
    # run through a cache of its own, emptied, so that ngspice runs
    own_cache = folder / "cache"
    shutil.rmtree(own_cache, ignore_errors=True)
    saved = os.environ.get(run_cache.ENV)
    os.environ[run_cache.ENV] = str(own_cache)
    try:
        got = ch.sweep(kit, pad, arc, prep, netlist_file, corner, th, [ch.Point(slew, load)],
                       with_folder)
    finally:
        if saved is None:
            del os.environ[run_cache.ENV]
        else:
            os.environ[run_cache.ENV] = saved
    cost = got.pop("_cost")
    if cost["cached"]:
        raise AllocatorError(f"{with_folder}: a cache hit, no ngspice run")
    deck = "delay_slew.sp"
    waves = sorted(p.name for p in with_folder.glob("p*.txt"))
    shutil.rmtree(without_folder, ignore_errors=True)
    without_folder.mkdir(parents=True)
    for name in (deck, ".spiceinit"):
        shutil.copy(with_folder / name, without_folder / name)
    user_without = plain_ngspice(without_folder, deck)
    return Compared(deck, with_folder, without_folder, waves,
                    same_files(with_folder, without_folder, waves), cost["user_s"],
                    user_without)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m duty_drift.allocator")
    ap.add_argument("--path", action="store_true", help="print the library's path only")
    ap.add_argument("--kit")
    ap.add_argument("--cell")
    ap.add_argument("--arc")
    ap.add_argument("--slew", type=float)
    ap.add_argument("--load", type=float)
    ap.add_argument("--folder", type=Path)
    a = ap.parse_args(argv)
    if a.path:
        try:
            print(spice.allocator())
        except spice.SpiceError as err:
            print(f"allocator: {err}", file=sys.stderr)
            return 2
        return 0
    given = {"--kit": a.kit, "--cell": a.cell, "--arc": a.arc, "--slew": a.slew,
             "--load": a.load}
    if None in given.values():
        ap.error(f"{', '.join(k for k, v in given.items() if v is None)} required without --path")
    rid = ch.run_id(a.kit, a.cell, "allocator", a.arc, f"{a.slew:g}", f"{a.load:g}")
    folder = a.folder or ROOT / "build" / "allocator" / rid
    try:
        got = compare(a.kit, a.cell, a.arc, a.slew, a.load, folder)
        preload = spice.allocator()
    except Exception as err:
        print(f"allocator: {type(err).__name__}: {err}", file=sys.stderr)
        return 2
    print(f"run {rid}, {folder}")
    print(f"{a.cell} {a.arc} at {a.slew:g} ns, {a.load:g} pF: ngspice user "
          f"{got.user_s_with:.2f} s with jemalloc, {got.user_s_without:.2f} s without")
    print(f"waveforms {', '.join(got.waves)}: "
          + ("equal byte for byte" if not got.differing else
             f"{', '.join(got.differing)} differ"))
    print(f"with:    cd {got.with_folder} && LD_PRELOAD={preload} ngspice -b {got.deck}")
    print(f"without: cd {got.without_folder} && ngspice -b {got.deck}")
    return 1 if got.differing else 0


if __name__ == "__main__":
    sys.exit(main())
