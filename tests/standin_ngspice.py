"""Stand-in for ngspice, for tests that run characterise.sweep without a simulator
(tests/test_progress.py puts it on PATH as `ngspice`).

`ngspice --version` prints a version line. `ngspice -b <deck>` (in the run folder) runs the
.control block of a decks/delay_slew.sp deck as characterise.sweep renders it, line by line:
set and destroy are taken as they are; `alter @vin[pulse]` sets the input pulse and `alter cload`
the load; `tran` the stop time; `wrdata <file> v(<in>) v(<out>)` writes the input pulse and an
output that follows it; `echo <text>` prints the text. Any other control line is an error.

The output: its rise starts RISE_DELAY_NS after the input's rise midpoint and lasts RISE_NS; its
fall starts FALL_DELAY_NS after the input's fall midpoint and lasts FALL_NS; its swing is
STANDIN_VOUT volts (environment; there is no default). With STANDIN_ACK set, after each echoed
`POINT_WRITTEN <k>` the stand-in waits for a file ack-<k> in the run folder, which the test writes
when its progress has taken the line; it polls for it ACK_POLLS times at most."""
import os
import re
import sys
import time

RISE_DELAY_NS, RISE_NS = 0.2, 0.5
FALL_DELAY_NS, FALL_NS = 0.3, 0.8
STEPS = 400                    # time points a transient
TRAN_S = 0.25                  # transient CPU seconds a tran, printed by rusage trantime
ACK_POLLS, ACK_POLL_S = 3000, 0.01


def fail(text: str) -> None:
    print(f"error: stand-in ngspice: {text}", file=sys.stderr)
    sys.exit(1)


def ns(word: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)n", word)
    if not m:
        fail(f"{word!r} is not a time in ns")
    return float(m.group(1))


def ramp(t: float, start: float, length: float) -> float:
    return min(max((t - start) / length, 0.0), 1.0)


def main(argv: list[str]) -> int:
    if argv == ["--version"]:
        print("ngspice-nokit (stand-in, tests/standin_ngspice.py)")
        return 0
    if len(argv) != 2 or argv[0] != "-b":
        fail(f"arguments {argv}, expected -b <deck>")
    vout_text = os.environ.get("STANDIN_VOUT")
    if vout_text is None:
        fail("STANDIN_VOUT is not set")
    vout = float(vout_text)
    lines = open(argv[1], encoding="utf-8").read().splitlines()
    if ".control" not in lines or ".endc" not in lines:
        fail("the deck has no .control block")
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    pulse = tstop = None
    trans = 0
    for line in control:
        words = line.split()
        if not words or words[0] in ("set", "destroy") or line.startswith("alter cload"):
            continue
        if line.startswith("alter @vin[pulse] = ["):
            v1, v2, td, tr, tf, pw, _ = line.split("= [", 1)[1].rstrip(" ]").split()
            pulse = (float(v1), float(v2), ns(td), ns(tr), ns(tf), ns(pw))
        elif words[0] == "tran":
            tstop = ns(words[2])
            trans += 1
        elif words[:2] == ["rusage", "trantime"]:
            print(f"Transient analysis time = {TRAN_S * trans:g}", flush=True)
        elif words[0] == "wrdata":
            if pulse is None or tstop is None:
                fail("wrdata before alter @vin[pulse] and tran")
            v1, v2, td, tr, tf, pw = pulse
            rise_mid, fall_mid = td + tr / 2, td + tr + pw + tf / 2
            rows = [f"time {words[2]} {words[3]}"]
            for k in range(STEPS + 1):
                t = tstop * k / STEPS
                vi = v1 + (v2 - v1) * (ramp(t, td, tr) - ramp(t, td + tr + pw, tf))
                vo = vout * (ramp(t, rise_mid + RISE_DELAY_NS, RISE_NS)
                             - ramp(t, fall_mid + FALL_DELAY_NS, FALL_NS))
                rows.append(f"{t * 1e-9:.9e} {vi:.9e} {vo:.9e}")
            with open(words[1], "w", encoding="utf-8") as fh:
                fh.write("\n".join(rows) + "\n")
        elif words[0] == "echo":
            print(" ".join(words[1:]), flush=True)
            if os.environ.get("STANDIN_ACK") and words[1:2] == ["POINT_WRITTEN"]:
                for _ in range(ACK_POLLS):
                    if os.path.exists(f"ack-{words[2]}"):
                        break
                    time.sleep(ACK_POLL_S)
                else:
                    fail(f"no ack-{words[2]} after {ACK_POLLS} polls: the line was not read "
                         "while the stand-in ran")
        else:
            fail(f"control line {line!r} is not one it knows")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
