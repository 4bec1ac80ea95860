"""The smallest own check that stands in for signoff's logic check on the three-state pads
(signoff/pending, the rows sg13g2_pads:logic:...): signoff's bench pulls a disabled
pad to each rail through about 170 kohm for too short a time to pass its own 10% bound, and
leaves sg13g2_IOPadInOut30mA's pad floating in its ref operating point, which ngspice does not
solve. Here, in DC on the netlists that make netlists writes (build/netlists/<corner>/), for
every combination of c2p and c2p_en and a pull of signoff's strength to each rail:
c2p_en = 0: the pad follows the pull (three_state "c2p_en'"); c2p_en = 1: the pad follows c2p
against the pull (function "c2p"); p2c follows the pad (sg13g2_IOPadInOut30mA). Each within 10%
of its rail, signoff's bound for logic levels."""
import itertools
import string

import pytest

from duty_drift import characterise, kit as kitmod, spice
from duty_drift.agepoint import load_agepoint
from tests.casefile import case_text

pytestmark = pytest.mark.ngspice

KIT = "ihp-sg13g2"
DECK = "pad_float/pull_op.sp"
PULL_OHM = 170e3          # 1 / 5.87 uS, the pull of signoff's logic bench (run of this session)
SHARE = 0.10
CELLS = ("sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA")
COMBOS = list(itertools.product((0, 1), (0, 1), (0, 1)))   # c2p, c2p_en, pull rail


def expected(c2p: int, c2p_en: int, rail: int) -> int:
    return c2p if c2p_en else rail


def within(got: float, level: int, vrail: float) -> bool:
    return abs(got - level * vrail) <= SHARE * vrail


def _run(kit, cell, corner, folder):
    path = characterise.netlist_path(corner, cell)
    assert path.is_file(), f"{path}: run make netlists first"
    loop = []
    has_p2c = "p2c" in kitmod.load_pad(KIT, cell).pins
    for k, (c2p, en, rail) in enumerate(COMBOS):
        loop += [f"alter vc2p dc = {1.2 * c2p:g}", f"alter vc2p_en dc = {1.2 * en:g}",
                 f"alter vrail dc = {3.3 * rail:g}", "op", f"echo COMBO {k}",
                 "print v(pad)"] + (["print v(p2c)"] if has_p2c else []) + ["destroy all"]
    temp_k = load_agepoint().corner(corner).temp_k
    ports = " ".join(kitmod.load_pad(KIT, cell).ports)
    deck = string.Template(case_text(DECK)).substitute(
        model_lines=spice.model_lines(kit), netlist=str(path), temp_c=f"{temp_k - 273.15:.4f}",
        options=kit.spice_options, pull_ohm=f"{PULL_OHM:g}", ports=ports, cell=cell,
        loop="\n".join(loop))
    res = spice.run(kit, folder, deck, "pull_op.sp", op_stepping=True)
    blocks = res.log.split("COMBO ")[1:]
    assert len(blocks) == len(COMBOS), f"{folder}: {len(blocks)} operating points printed"
    return [spice.printed_values(b) for b in blocks]


@pytest.fixture(scope="module")
def kit():
    return kitmod.load_kit(KIT)


@pytest.fixture(scope="module",
                params=[(c, x) for c in ("ref", "fresh", "t1e5", "eol") for x in CELLS],
                ids=lambda p: f"{p[1]}-{p[0]}")
def ops(request, kit, tmp_path_factory):
    corner, cell = request.param
    return cell, _run(kit, cell, corner, tmp_path_factory.mktemp(f"{cell}_{corner}"))


def test_pad_follows_the_pull_when_disabled_and_c2p_when_enabled(ops):
    cell, values = ops
    for (c2p, en, rail), vals in zip(COMBOS, values):
        want = expected(c2p, en, rail)
        assert within(vals["v(pad)"], want, 3.3), \
            f"{cell} c2p={c2p} c2p_en={en} pull to {3.3 * rail:g} V: pad at {vals['v(pad)']:.4g} V"
        if "v(p2c)" in vals:
            assert within(vals["v(p2c)"], want, 1.2), \
                f"{cell} c2p={c2p} c2p_en={en}: p2c at {vals['v(p2c)']:.4g} V"


def test_within_just_past_the_limit():
    assert within(0.329, 0, 3.3) and not within(0.331, 0, 3.3)
    assert within(3.3 - 0.329, 1, 3.3) and not within(3.3 - 0.331, 1, 3.3)
    # a driver that ignored c2p_en, or a pad that ignored c2p, is told apart in both orders
    assert expected(1, 0, 0) == 0 and expected(0, 0, 1) == 1
    assert expected(1, 1, 0) == 1 and expected(0, 1, 1) == 0


def test_missing_netlist_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "BUILD", tmp_path / "nobuild")
    with pytest.raises(AssertionError, match="run make netlists first"):
        _run(kit, CELLS[0], "ref", tmp_path / "run")
