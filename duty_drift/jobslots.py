"""make's job slots for a target's ngspice sessions.

A target that make starts holds one job slot. Its further sessions side by side each take a slot
from make's jobserver (GNU make 4.4's named pipe, named in MAKEFLAGS as
--jobserver-auth=fifo:PATH) and give it back when the session ends, so that make's -jN counts
every ngspice of the run and a long target uses the slots that the others have left free.

Outside make, the sessions run `workers` side by side. Under a jobserver of another kind (the
file descriptors of an older make, or none handed to the recipe) the target keeps to its own
slot: one session at a time."""
from __future__ import annotations

import os
import re
from collections.abc import Callable, Sequence
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait

# How often a target that waits for a free slot asks the jobserver again.
POLL_S = 0.5
AUTH = re.compile(r"--jobserver-auth=(\S+)")


class SlotError(Exception):
    pass


class Jobserver:
    """make's named pipe: take() reads one token if one is free (None if not), give() writes it
    back."""

    def __init__(self, path: str):
        try:
            self.fd = os.open(path, os.O_RDWR | os.O_NONBLOCK)
        except OSError as err:
            raise SlotError(f"make's jobserver {path}: {err.strerror}") from None
        self.path = path

    def take(self) -> bytes | None:
        # never end of file: this descriptor holds the pipe open for writing too
        try:
            return os.read(self.fd, 1)
        except BlockingIOError:
            return None

    def give(self, token: bytes) -> None:
        os.write(self.fd, token)

    def close(self) -> None:
        os.close(self.fd)


def jobserver_of(makeflags: str | None) -> Jobserver | str | None:
    """The jobserver that MAKEFLAGS names: a Jobserver for a named pipe, "own slot" for any
    other kind, None outside make (no --jobserver-auth). make names it once a level: the last
    one counts."""
    found = AUTH.findall(makeflags or "")
    if not found:
        return None
    auth = found[-1]
    if auth.startswith("fifo:"):
        return Jobserver(auth[len("fifo:"):])
    return "own slot"


def run_each(fn: Callable, jobs: Sequence, workers: int, makeflags: str | None = None,
             on_done: Callable | None = None) -> list:
    """fn(job) for each job in worker processes, at most `workers` at once, and the results in
    the jobs' order. Under make, the first runs on the target's own slot and each further one
    on a slot taken from the jobserver (MAKEFLAGS: makeflags, default the environment's).
    on_done(job, result) is called in this process as each job ends. A failed job is raised
    once the running ones have ended; the jobs not started are not run."""
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise SlotError(f"workers {workers!r} is not a count of at least 1")
    if makeflags is None:
        makeflags = os.environ.get("MAKEFLAGS", "")
    most = min(workers, len(jobs))
    server = jobserver_of(makeflags) if most > 1 else None
    if server == "own slot":
        server, most = None, 1
    if most <= 1:
        out = []
        for job in jobs:
            out.append(fn(job))
            if on_done is not None:
                on_done(job, out[-1])
        return out
    results: dict[int, object] = {}
    held: list[bytes] = []
    running = {}
    todo = list(enumerate(jobs))
    failed = None
    try:
        with ProcessPoolExecutor(max_workers=most) as pool:
            while (todo and failed is None) or running:
                # start what the slots allow
                while todo and failed is None and len(running) < most:
                    if running and server is not None and len(held) < len(running):
                        token = server.take()
                        if token is None:
                            break
                        held.append(token)
                    k, job = todo.pop(0)
                    running[pool.submit(fn, job)] = k
                waiting = bool(todo) and failed is None and len(running) < most
                done, _ = wait(list(running), timeout=POLL_S if waiting else None,
                               return_when=FIRST_COMPLETED)
                for future in done:
                    k = running.pop(future)
                    if future.exception() is not None:
                        failed = failed or future.exception()
                        continue
                    results[k] = future.result()
                    if on_done is not None:
                        on_done(jobs[k], results[k])
                # give back the slots that no running job needs
                while server is not None and len(held) > max(len(running) - 1, 0):
                    server.give(held.pop())
    finally:
        while held:
            server.give(held.pop())
        if server is not None:
            server.close()
    if failed is not None:
        raise failed
    return [results[k] for k in range(len(jobs))]
