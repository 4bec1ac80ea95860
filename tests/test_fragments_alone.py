"""Each committed sky130 arc fragment read alone by OpenSTA."""
import re

import pytest

from duty_drift.kit import load_pad
from tests.test_committed import SKY_PARTS
from tests.test_liberty import sta_read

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


def without_pin(text, pin):
    """A copy of a fragment's text with one pin group taken out."""
    lines = text.splitlines(keepends=True)
    start = lines.index(f"    pin ({pin}) {{\n")
    end = lines.index("    }\n", start)
    return "".join(lines[:start] + lines[end + 1:])


def test_the_read_fails_on_a_part_whose_function_names_an_undeclared_pin(tmp_path):
    """A deliberate test bug: the PAD -> IN part with its OUT pin taken out, so that PAD's
    function names a pin the part does not declare (the fragment of run r20261220T1534Z-f7d547
    was so written, and OpenSTA ended on signal 11 reading it)."""
    frag = next(f for f in SKY_PARTS if f.stem == "PAD-IN")
    planted = tmp_path / "PAD-IN.lib"
    planted.write_text(without_pin(frag.read_text(), "OUT"))
    status, out = sta_read(planted, tmp_path)
    bad = unlisted(out, set(load_pad("sky130", frag.parent.name).static))
    assert status != 0 or bad
    assert any("function references unknown port OUT" in line for line in bad), out


def test_only_a_when_that_names_a_static_pin_is_a_listed_warning():
    static = {"SLOW", "DM[2]"}
    when = "Warning 1130: a.lib line 149, when references unknown port {}."
    lines = [when.format("SLOW"), when.format("DM[2]"), when.format("OUT"),
             "Warning 1130: a.lib line 229, function references unknown port SLOW.",
             "Error: a.lib line 3, syntax error", "lib_cell x"]
    assert unlisted("\n".join(lines), static) == lines[2:5]
    assert unlisted("\n".join(reversed(lines)), static) == lines[4:1:-1]
    assert unlisted("", static) == []
