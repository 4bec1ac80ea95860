"""Progress of characterise and sample on standard error. characterise: one refinement pass of
one arc at a time, the grid points done of the pass's total and ngspice's CPU time; sample: a
line as each session ends (SampleProgress) and each session's points as a pass's. Each share of
a pass runs in one ngspice session; each point of its control loop ends with
point_written_line(k), and spice.run hands every line that ngspice prints to PassProgress.line
while ngspice runs. A terminal gets a tqdm bar; anything else (make's log, a pipe, a file) a
plain line a point.

CPU time is that of the arc's finished passes (resource.getrusage after each ngspice session);
the running pass is shown by its wall time, as ngspice's CPU is read once it has ended."""
from __future__ import annotations

import re
import sys
import time

from tqdm import tqdm

POINT_WRITTEN = "POINT_WRITTEN"
MARKER = re.compile(rf"^{POINT_WRITTEN} (\d+)$")


class ProgressError(Exception):
    pass


def point_written_line(k: int) -> str:
    """The control line that ends point k (0, 1, ...) of a sweep's loop, after its wrdata."""
    return f"echo {POINT_WRITTEN} {k}"


def _is_terminal(stream) -> bool:
    isatty = getattr(stream, "isatty", None)
    return bool(isatty and isatty())


class PassProgress:
    """One pass of an arc: `name` (cell, corner, arc), pass label, its count of points, and the
    ngspice CPU seconds of the arc's passes before it. line() takes ngspice's output lines;
    finish() the pass's CPU seconds once ngspice has ended; close() ends a bar left open.
    title, before and unit name another kind of session (a sample session: SampleProgress)."""

    def __init__(self, name: str, pass_label: str, total: int, cpu_before_s: float,
                 stream=None, title: str | None = None,
                 before: str = "the arc's finished passes", unit: str = "pass"):
        if total < 1:
            raise ProgressError(f"{name} pass {pass_label}: {total} points")
        self.stream = sys.stderr if stream is None else stream
        self.title = f"characterise {name} pass {pass_label}" if title is None else title
        self.before = before      # what the CPU seconds before count (none shown for None)
        self.unit = unit
        self.total = total
        self.cpu_before_s = cpu_before_s
        self.done = 0
        self.t0 = time.monotonic()
        self.bar = None
        if _is_terminal(self.stream):
            self.bar = tqdm(total=total, desc=self.title, unit="point", file=self.stream,
                            dynamic_ncols=True)
            self.bar.set_postfix_str(self._cpu_text())
        else:
            self._say(f"0/{total} points; {self._cpu_text()}")

    def _cpu_text(self) -> str:
        wall = f"wall {time.monotonic() - self.t0:.1f} s in this {self.unit}"
        if self.cpu_before_s is None:
            return wall
        return f"ngspice CPU {self.cpu_before_s:.1f} s in {self.before}, {wall}"

    def _say(self, text: str) -> None:
        print(f"{self.title}: {text}", file=self.stream, flush=True)

    def line(self, text: str) -> None:
        """One line of ngspice's output: a POINT_WRITTEN line counts the next point; its number
        must be the count of points done before it, and no more than the pass's points."""
        m = MARKER.match(text.strip())
        if not m:
            return
        k = int(m.group(1))
        if k != self.done or k >= self.total:
            raise ProgressError(f"{self.title}: ngspice printed '{POINT_WRITTEN} {k}' after "
                                f"{self.done} of {self.total} points")
        self.done += 1
        if self.bar is not None:
            self.bar.set_postfix_str(self._cpu_text(), refresh=False)
            self.bar.update(1)
        else:
            self._say(f"{self.done}/{self.total} points; {self._cpu_text()}")

    def finish(self, user_s: float) -> float:
        """The pass's ngspice session has ended with user_s CPU seconds: the last line, and the
        arc's CPU seconds so far. A session that printed markers must have printed one a
        point; one that printed none (a loop without point_written_line) shows its end only."""
        if 0 < self.done < self.total:
            raise ProgressError(f"{self.title}: ngspice ended after {self.done} of "
                                f"{self.total} points")
        cpu = (self.cpu_before_s or 0.0) + user_s
        cpu_text = f"ngspice CPU {user_s:.1f} s in this {self.unit}"
        if self.cpu_before_s is not None:
            cpu_text += f", {cpu:.1f} s in {self.before}"
        text = f"{self.total}/{self.total} points done; {cpu_text}"
        if self.bar is not None:
            self.bar.update(self.total - self.done)
            self.bar.set_postfix_str(cpu_text)
            self.close()
        else:
            self._say(text)
        self.done = self.total
        return cpu

    def close(self) -> None:
        if self.bar is not None:
            self.bar.close()
            self.bar = None


class SampleProgress:
    """`duty-drift sample` of a pad on standard error: a line as each session (one shift vector
    of one arc) ends, with the vectors and points done of the plan's totals and the ngspice CPU
    seconds of the sessions ended. Each session prints its own points (session_progress)."""

    def __init__(self, cell: str, vectors: int, points: int, stream=None):
        if vectors < 1 or points < 1:
            raise ProgressError(f"sample {cell}: {vectors} vectors, {points} points")
        self.stream = sys.stderr if stream is None else stream
        self.title = f"sample {cell}"
        self.vectors, self.points = vectors, points
        self.vectors_done, self.points_done = 0, 0
        self.cpu_s = 0.0
        print(f"{self.title}: 0/{vectors} vectors, 0/{points} points", file=self.stream,
              flush=True)

    def session_done(self, points: int, user_s: float) -> None:
        """A session of `points` points has ended with user_s ngspice CPU seconds."""
        self.vectors_done += 1
        self.points_done += points
        if self.vectors_done > self.vectors or self.points_done > self.points:
            raise ProgressError(f"{self.title}: {self.vectors_done} vectors and "
                                f"{self.points_done} points ended of a plan of {self.vectors} "
                                f"and {self.points}")
        self.cpu_s += user_s
        print(f"{self.title}: {self.vectors_done}/{self.vectors} vectors, "
              f"{self.points_done}/{self.points} points done; ngspice CPU {self.cpu_s:.1f} s "
              "in the sessions ended", file=self.stream, flush=True)


def session_progress(cell: str, what: str, total: int, stream=None) -> PassProgress:
    """One sample session's points (`what`: arc, set and vector), as characterise shows a pass;
    sessions run side by side, so the CPU seconds of the others are SampleProgress's."""
    return PassProgress(cell, what, total, None, stream, title=f"sample {cell} {what}",
                        unit="session")
