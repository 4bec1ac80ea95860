"""Each committed sky130 arc fragment read alone by OpenSTA."""
import re
from pathlib import Path

import pytest

from duty_drift.kit import load_pad
from tests.test_liberty import sta_read

ROOT = Path(__file__).resolve().parent.parent
SKY_PARTS = sorted((ROOT / "liberty" / "sky130").glob("*/*/*.lib"))
# the listed when miss (signoff/pending, duty-drift:when:sky130_fd_io__top_gpiov2): a when that
# names one of the mode's static control pins
WHEN_RE = re.compile(r"^Warning 1130: .* line \d+, when references unknown port (\S+)\.$")


def unlisted(output, static):
    """The warning and error lines of OpenSTA's output other than a when naming a static pin."""
    bad = []
    for line in output.splitlines():
        if "Warning" not in line and "Error" not in line:
            continue
        when = WHEN_RE.match(line)
        if not (when and when.group(1) in static):
            bad.append(line)
    return bad


def test_every_sky130_arc_fragment_is_read():
    assert {f.stem for f in SKY_PARTS} == {"OUT-PAD", "PAD-IN"}


@pytest.mark.parametrize("frag", SKY_PARTS, ids=lambda f: f.stem)
def test_sky130_arc_fragment_reads_alone_with_only_the_listed_when_warnings(frag, tmp_path):
    cell = frag.parent.name
    status, out = sta_read(frag, tmp_path)
    assert status == 0, f"OpenSTA ended with status {status} on {frag.name}:\n{out}"
    bad = unlisted(out, set(load_pad("sky130", cell).static))
    assert not bad, f"OpenSTA on {frag.name}:\n" + "\n".join(bad)
    assert f"lib_cell {cell}" in out, f"OpenSTA did not load {cell}:\n{out}"
