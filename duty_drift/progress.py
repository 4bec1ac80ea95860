"""Progress of characterise on standard error, one refinement pass of one arc at a time: the grid
points done of the pass's total and ngspice's CPU time. The points of a pass run in one ngspice
session; each point of its control loop ends with point_written_line(k), and spice.run hands every
line that ngspice prints to PassProgress.line while ngspice runs. A terminal gets a tqdm bar;
anything else (make's log, a pipe, a file) a plain line a point.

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
    finish() the pass's CPU seconds once ngspice has ended; close() ends a bar left open."""

    def __init__(self, name: str, pass_label: str, total: int, cpu_before_s: float,
                 stream=None):
        if total < 1:
            raise ProgressError(f"{name} pass {pass_label}: {total} points")
        self.stream = sys.stderr if stream is None else stream
        self.title = f"characterise {name} pass {pass_label}"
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
        return (f"ngspice CPU {self.cpu_before_s:.1f} s in the arc's finished passes, "
                f"wall {time.monotonic() - self.t0:.1f} s in this pass")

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
        cpu = self.cpu_before_s + user_s
        text = (f"{self.total}/{self.total} points done; ngspice CPU {user_s:.1f} s in this "
                f"pass, {cpu:.1f} s in the arc's finished passes")
        if self.bar is not None:
            self.bar.update(self.total - self.done)
            self.bar.set_postfix_str(f"ngspice CPU {user_s:.1f} s in this pass, {cpu:.1f} s "
                                     "in the arc's finished passes")
            self.close()
        else:
            self._say(text)
        self.done = self.total
        return cpu

    def close(self) -> None:
        if self.bar is not None:
            self.bar.close()
            self.bar = None
