"""duty-drift's command line stood in for tests/test_make_keeps.py: make runs it in place of
`python -m duty_drift.cli` (DD=...) in a copy of the tree (make -C). Each command writes the file
that the real one writes (appending a line to it, so that a remade file differs from the
committed one) and names it in made.txt; it runs no ngspice."""
import argparse
import sys
from pathlib import Path

HERE = Path.cwd()


def outputs(argv: list[str]) -> list[Path]:
    """The files that `duty-drift <argv>` writes."""
    p = argparse.ArgumentParser()
    p.add_argument("cmd")
    p.add_argument("--kit")
    p.add_argument("--corner", default="eol")
    p.add_argument("--cell", action="append", default=[])
    p.add_argument("--arc")
    p.add_argument("--workers")
    p.add_argument("--surrogate", action="store_true")
    p.add_argument("--regression", action="store_true")
    a = p.parse_args(argv)
    if a.cmd == "characterise":
        folder = HERE / "liberty" / a.kit / a.corner
        return [folder / a.cell[0] / f"{a.arc}.lib" if a.arc else folder / f"{a.cell[0]}.lib"]
    if a.cmd == "sample":
        folder = HERE / "surrogate" / a.kit
        return [(folder / "regression" if a.regression else folder) / f"{a.cell[0]}.json"]
    if a.cmd == "netlist":
        return [HERE / "build" / "netlists" / a.corner / f"{x}.sp" for x in a.cell]
    if a.cmd == "duty":
        return [HERE / "reports" / "duty" / a.kit / f"{x}.csv" for x in a.cell]
    if a.cmd == "duty-summary":
        return [HERE / "reports" / "duty" / "summary.md"]
    raise SystemExit(f"stand-in: command {a.cmd!r} is not stood in")


def main(argv: list[str]) -> int:
    for path in outputs(argv):
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "a", encoding="utf-8") as fh:
            fh.write(f"stand-in: duty-drift {' '.join(argv)}\n")
        with open(HERE / "made.txt", "a", encoding="utf-8") as fh:
            fh.write(f"{path.relative_to(HERE)}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
