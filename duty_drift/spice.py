"""ngspice runner: renders a deck template, runs it in its own folder on one thread, and refuses
any run that failed. A failed run is an error naming the deck and the line; nothing is defaulted."""
from __future__ import annotations

import functools
import os
import re
import resource
import shutil
import string
import subprocess
import threading
import time
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from . import cache as run_cache
from .kit import ROOT, Kit

DECKS = ROOT / "decks"

# Lines of ngspice's output that void a run.
FAILURE = re.compile(
    r"(timestep too small|singular matrix|no convergence|simulation\(s\) aborted|"
    r"could not find a valid modelname|error|fatal|unknown subckt|unknown model|"
    r"not available or has zero length|there is no|no such vector|"
    r"undefined|cannot|can't|failed)", re.I)
# Lines that contain one of the words above but are not failures.
BENIGN = re.compile(r"(^\s*$|no compatibility mode|reltol|errors? *= *0|"
                    r"using .*solver|^\s*warning: .*osdi.* already loaded)", re.I)


class SpiceError(Exception):
    pass


# ngspice runs with the jemalloc allocator preloaded (Debian package libjemalloc2): a gpiov2
# transient takes about 0.6 of its time, with bit-identical values (reports/cost.md).
JEMALLOC = "libjemalloc.so.2"
LIBRARY_DIRS = ("/usr/lib/x86_64-linux-gnu", "/usr/lib64", "/usr/lib", "/lib/x86_64-linux-gnu")
# ld.so's word when it cannot preload a library: it goes on with the default allocator
NOT_PRELOADED = re.compile(r"ld\.so: object .* cannot be preloaded", re.I)


def allocator(dirs: tuple[str, ...] | None = None) -> str:
    """The path of jemalloc's shared library (in dirs, default LIBRARY_DIRS), for ngspice's
    LD_PRELOAD; a missing library is an error naming it and its package."""
    dirs = LIBRARY_DIRS if dirs is None else dirs
    for folder in dirs:
        path = Path(folder) / JEMALLOC
        if path.is_file():
            return str(path)
    raise SpiceError(f"{JEMALLOC} is not in {', '.join(dirs)}: install Debian's package "
                     "libjemalloc2 (every ngspice of the project runs with it preloaded)")


def ngspice_env(dirs: tuple[str, ...] | None = None) -> dict[str, str]:
    """ngspice's environment: one thread, and jemalloc preloaded (allocator)."""
    return dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1",
                LD_PRELOAD=allocator(dirs))


@dataclass
class RunResult:
    folder: Path
    log: str
    user_s: float
    wall_s: float
    cached: bool = False      # from the ngspice run cache (duty_drift.cache): no ngspice ran
    made_at: str = ""         # of a cached result: UTC time of the run that made it


def model_lines(kit: Kit) -> str:
    lines = [f".lib {Path(kit.model_dir) / f} {section}" for f, section in kit.models]
    return "\n".join(lines)


def spiceinit_text(kit: Kit) -> str:
    """ngspice's start-up file for a run folder: one thread, the kit's start-up lines and its
    compiled models."""
    lines = ["* written by duty-drift for this run folder", "set num_threads=1"]
    lines += list(kit.spiceinit)
    lines += [f"osdi '{p}'" for p in kit.osdi]
    return "\n".join(lines) + "\n"


@functools.lru_cache(maxsize=None)
def _template(name: str) -> string.Template:
    """A deck template, read once a process (the point template is rendered once a point)."""
    return string.Template((DECKS / name).read_text())


def render(template: str, **values) -> str:
    try:
        return _template(template).substitute(values)
    except KeyError as err:
        raise SpiceError(f"deck {template}: no value for ${err.args[0]}") from None


# An operating point whose first Newton solve met a singular matrix and that ngspice then
# solved by gmin or source stepping: the stepping's completion note follows the warning.
SINGULAR = re.compile(r"warning: singular matrix", re.I)
STEPPING_DONE = re.compile(r"^note: (dynamic gmin|true gmin|source) stepping completed", re.I)
STEPPING_NOTE = re.compile(r"^note: starting (dynamic gmin|true gmin|source) stepping", re.I)


def failure_lines(text: str, op_stepping: bool = False) -> list[str]:
    """The lines of ngspice's output that void a run. With op_stepping (operating-point decks
    only), a singular-matrix warning is no failure when the next lines are ngspice's notes that
    one kind of stepping (dynamic gmin, true gmin or source) started and that it completed."""
    lines = [line.strip() for line in text.splitlines()]
    bad = []
    for k, line in enumerate(lines):
        if not FAILURE.search(line) or BENIGN.search(line):
            continue
        if op_stepping and SINGULAR.search(line):
            rest = [x for x in lines[k + 1:k + 4] if x]
            started = STEPPING_NOTE.match(rest[0]) if rest else None
            done = STEPPING_DONE.match(rest[1]) if len(rest) >= 2 else None
            if started and done and started.group(1).lower() == done.group(1).lower():
                continue
        bad.append(line)
    return bad


MESSAGES_MARK = "\n* ngspice messages:\n"


def run_messages(folder: Path) -> str:
    """ngspice's messages (standard error) of the run in folder, from its run.log."""
    text = (folder / "run.log").read_text()
    if MESSAGES_MARK not in text:
        raise SpiceError(f"{folder}/run.log holds no messages section")
    return text.split(MESSAGES_MARK, 1)[1]


def steppings_completed(text: str) -> int:
    """The count of ngspice's notes that a gmin or source stepping completed."""
    return sum(1 for line in text.splitlines() if STEPPING_DONE.match(line.strip()))


def _run_reading_lines(args: list[str], folder: Path, env: dict,
                       on_line: Callable[[str], None]) -> subprocess.CompletedProcess:
    """ngspice with its standard output read line by line while it runs, each line (without its
    line break) handed to on_line; its messages are read by a thread beside it, so that neither
    pipe fills. If on_line raises, ngspice is killed and the error goes on."""
    proc = subprocess.Popen(args, cwd=folder, env=env, text=True, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, stdin=subprocess.DEVNULL)
    messages: list[str] = []
    reader = threading.Thread(target=lambda: messages.append(proc.stderr.read()))
    reader.start()
    lines = []
    try:
        for line in proc.stdout:
            lines.append(line)
            on_line(line.rstrip("\n"))
    except BaseException:
        proc.kill()
        raise
    finally:
        proc.stdout.close()
        proc.wait()
        reader.join()
        proc.stderr.close()
    return subprocess.CompletedProcess(args, proc.returncode, "".join(lines), "".join(messages))


def run(kit: Kit, folder: Path, deck_text: str, deck_name: str = "deck.sp",
        op_stepping: bool = False, cache: bool = False,
        on_line: Callable[[str], None] | None = None) -> RunResult:
    """Run one deck in folder (emptied first). Raises SpiceError on any failure line,
    a non-zero exit, or no output at all. RunResult.log is ngspice's standard output (what the
    deck prints); its messages (standard error) are kept apart, so that a warning cannot split a
    printed line, and both are scanned for failures.

    With cache, the run is looked up in the ngspice run cache (duty_drift.cache) first: a hit
    writes the deck, .spiceinit and run.log into folder as a run would, passes the stored output
    through the same failure checks, and returns it with the stored user and wall seconds and
    cached = True, without running ngspice. A miss runs ngspice and stores the run once it is
    accepted.

    With on_line, each line of ngspice's standard output is handed to on_line as ngspice prints
    it (characterise's progress); a cache hit hands it the stored output's lines once they are
    accepted. The RunResult is the same with or without on_line."""
    exe = shutil.which("ngspice")
    if exe is None and not cache:
        raise SpiceError("ngspice is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = spiceinit_text(kit)
    (folder / ".spiceinit").write_text(init)
    (folder / deck_name).write_text(deck_text)

    def accepted(log: str, messages: str, returncode: int, where: str) -> None:
        (folder / "run.log").write_text(log + MESSAGES_MARK + messages)
        found = NOT_PRELOADED.search(messages)
        if found:
            raise SpiceError(f"{where}: {found.group(0)} (ngspice ran without {JEMALLOC})")
        for text in (messages, log):
            bad = failure_lines(text, op_stepping)
            if bad:
                raise SpiceError(f"{where}: {bad[0]}")
        if returncode != 0:
            raise SpiceError(f"{where}: ngspice exited {returncode}")
        if "DONE" not in log:
            raise SpiceError(f"{where}: the deck did not reach its end (no DONE line)")

    if cache:
        version = run_cache.ngspice_version(exe)
        if version is None:
            raise SpiceError("ngspice is not on PATH (and its version, part of the cache key, "
                             "was not read in this process)")
        inputs = run_cache.key_inputs(folder, deck_name, deck_text, init, version)
        key = run_cache.key_of(inputs)
        hit = run_cache.lookup(key, inputs)
        if hit is not None:
            accepted(hit.log, hit.messages, 0,
                     f"{folder}/{deck_name} (cache entry {hit.folder})")
            (folder / "cache.txt").write_text(f"ngspice run cache hit: entry {hit.folder}\n")
            if on_line is not None:
                for line in hit.log.splitlines():
                    on_line(line)
            return RunResult(folder, hit.log, hit.user_s, hit.wall_s, cached=True,
                             made_at=hit.made_at)
        if exe is None:
            raise SpiceError("ngspice is not on PATH")
    env = ngspice_env()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    if on_line is None:
        proc = subprocess.run([exe, "-b", deck_name], cwd=folder, env=env, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                              stdin=subprocess.DEVNULL)
    else:
        proc = _run_reading_lines([exe, "-b", deck_name], folder, env, on_line)
    wall = time.monotonic() - t0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = proc.stdout
    accepted(log, proc.stderr, proc.returncode, f"{folder}/{deck_name}")
    user = after.ru_utime - before.ru_utime
    if cache:
        run_cache.store(key, inputs, log, proc.stderr, user, wall, folder)
    return RunResult(folder, log, user, wall)


def printed_values(log: str) -> dict[str, float]:
    """'name = number' lines of ngspice's print and echo output."""
    values = {}
    for line in log.splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    return values
