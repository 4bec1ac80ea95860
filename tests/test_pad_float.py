"""DC pull check of the three-state pads."""
import itertools
import re
import string
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from duty_drift import characterise, duty, kit as kitmod, netlist, spice
from duty_drift.agepoint import load_agepoint
from tests.casefile import case_text

pytestmark = pytest.mark.ngspice

# signoff's logic bench pulls a disabled pad towards each rail for too short a time to reach
# its own bound (signoff/pending, the rows *:logic:*). This check holds the same pull in DC on
# the netlist that signoff simulates: a disabled pad follows the pull, an enabled one follows
# its driver's input against it, and each pin that follows the pad follows it.
DECK = "pad_float/pull_op.sp"
SHARE = 0.10              # signoff's bound for logic levels, a share of the pin's rail
# Pull of signoff's logic bench: 0.264 pF over its window, 0.2 to 0.95 of a vector's step
PULL_OHM = {
    "ihp-sg13g2": 170e3,  # 1 / 5.87 uS: 45 ns of a step of 60 ns, as in signoff's runs
    "sky130": 56.8e3,     # 1 / 17.6 uS: 15 ns of step_ns = 20 (signoff/sky130_pads.toml)
}
IHP_CELLS = ("sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA")
GPIO = "sky130_fd_io__top_gpiov2"
# kit, corner, cell: the gpiov2 has netlists at ref only
CASES = [("ihp-sg13g2", corner, cell) for corner in ("ref", "fresh", "t1e5", "eol")
         for cell in IHP_CELLS] + [("sky130", "ref", GPIO)]
COMBOS = list(itertools.product((0, 1), (0, 1), (0, 1)))   # driver's input, enable, pull rail


@dataclass(frozen=True)
class Pins:
    pad: str                   # the three-state pin
    driver: str                # the input that it follows while enabled
    enable: str                # the input of its three_state
    followers: tuple[str, ...]  # outputs that follow the pad


def pins_of(pad: kitmod.Pad) -> Pins:
    """The pins of the check, from the pad file."""
    three_state = pad.three_state()
    assert len(three_state) == 1, f"{pad.cell}: three-state pins {three_state}, not one"
    out = three_state[0]
    names = set(re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*", pad.pins[out]["three_state"]))
    enables = [pin for pin in pad.inputs() if pin in names]
    assert len(enables) == 1, f"{pad.cell}: {out}'s three_state names inputs {enables}, not one"
    followers = tuple(pin for pin, spec in pad.pins.items() if spec.get("follows") == out)
    return Pins(out, pad.pins[out]["follows"], enables[0], followers)


def expected(pad: kitmod.Pad, driven: int, enable: int, rail: int) -> int:
    """The pad's level: the pull's rail while its driver is disabled, else the driver's input."""
    pins = pins_of(pad)
    disabled = duty.liberty_bool(pad.pins[pins.pad]["three_state"], {pins.enable: enable})
    return rail if disabled else driven


def rail_volts(kit: kitmod.Kit, pad: kitmod.Pad, pin: str) -> float:
    return kit.supplies[pad.pins[pin]["domain"]]


def within(got: float, level: int, vrail: float) -> bool:
    return abs(got - level * vrail) <= SHARE * vrail


def _run(kit: kitmod.Kit, pad: kitmod.Pad, corner: str, folder: Path):
    """One ngspice session, an operating point a combination: the printed values of each
    and the run."""
    path = characterise.netlist_path(corner, pad.cell)
    assert path.is_file(), f"{path}: run make build/netlists/{corner}/{pad.cell}.sp first"
    # Check the netlist's ports against the kit's cell
    prep = netlist.prepare(kit, pad.cell)
    duty.check_ports(kit, pad, prep)
    subckt = re.search(rf"^\.subckt\s+{re.escape(pad.cell)}\s+(.*)$", path.read_text(),
                       re.M | re.I)
    assert subckt and subckt.group(1).split() == prep.ports, \
        f"{path}: no .subckt {pad.cell} with the ports {' '.join(prep.ports)}"
    # Alter the held inputs and the pull's rail between operating points
    pins = pins_of(pad)
    name = {pin: netlist.spice_name(pin) for pin in (pins.pad, pins.driver, *pins.followers)}
    enable = netlist.spice_name(pins.enable)
    prints = "print " + " ".join(f"v({name[pin]})" for pin in (pins.pad, *pins.followers))
    loop = []
    for k, (driven, en, rail) in enumerate(COMBOS):
        loop += [f"alter v_held_{name[pins.driver]} dc = "
                 f"{rail_volts(kit, pad, pins.driver) * driven:g}",
                 f"alter v_held_{enable} dc = {rail_volts(kit, pad, pins.enable) * en:g}",
                 f"alter vrail dc = {rail_volts(kit, pad, pins.pad) * rail:g}",
                 "op", f"echo COMBO {k}", prints, "destroy all"]
    temp_k = load_agepoint().corner(corner).temp_k
    deck = string.Template(case_text(DECK)).substitute(
        model_lines=spice.model_lines(kit), netlist=str(path), temp_c=f"{temp_k - 273.15:.4f}",
        options=kit.spice_options, supply_lines=characterise.supply_and_static(kit, prep),
        static_lines=characterise.held_lines(kit, pad, {pins.driver: 0, pins.enable: 0}),
        pad=name[pins.pad], pull_ohm=f"{PULL_OHM[kit.name]:g}", ports=" ".join(prep.ports),
        cell=pad.cell, loop="\n".join(loop))
    res = spice.run(kit, folder, deck, "pull_op.sp", op_stepping=True)
    characterise.check_one_thread(res.user_s, res.wall_s, f"{folder}: pull check")
    blocks = res.log.split("COMBO ")[1:]
    assert len(blocks) == len(COMBOS), f"{folder}: {len(blocks)} operating points printed"
    return [spice.printed_values(b) for b in blocks], res


def misses(kit: kitmod.Kit, pad: kitmod.Pad, values: list[dict[str, float]]) -> list[str]:
    """Each pin of each combination that is not within SHARE of its rail, with its volts."""
    pins = pins_of(pad)
    found = []
    for (driven, en, rail), vals in zip(COMBOS, values):
        want = expected(pad, driven, en, rail)
        for pin in (pins.pad, *pins.followers):
            vrail = rail_volts(kit, pad, pin)
            got = vals.get(f"v({netlist.spice_name(pin)})")
            if got is None or not within(got, want, vrail):
                found.append(f"{pad.cell} {pins.driver}={driven} {pins.enable}={en} pull to "
                             f"{rail_volts(kit, pad, pins.pad) * rail:g} V: {pin} at {got} V, "
                             f"not within {SHARE:.0%} of {want * vrail:g} V")
    return found


@pytest.fixture(scope="module", params=CASES, ids=lambda case: f"{case[2]}-{case[1]}")
def ops(request, tmp_path_factory):
    kit_name, corner, cell = request.param
    kit, pad = kitmod.load_kit(kit_name), kitmod.load_pad(kit_name, cell)
    values, _ = _run(kit, pad, corner, tmp_path_factory.mktemp(f"{cell}_{corner}"))
    return kit, pad, values


def test_pad_follows_the_pull_when_disabled_and_its_input_when_enabled(ops):
    kit, pad, values = ops
    missed = misses(kit, pad, values)
    assert not missed, "\n".join(missed)


def test_within_just_past_the_limit():
    assert within(0.329, 0, 3.3) and not within(0.331, 0, 3.3)
    assert within(3.3 - 0.329, 1, 3.3) and not within(3.3 - 0.331, 1, 3.3)
    # a driver that ignored c2p_en, or a pad that ignored c2p, is told apart in both orders
    ihp = kitmod.load_pad("ihp-sg13g2", "sg13g2_IOPadInOut30mA")
    assert expected(ihp, 1, 0, 0) == 0 and expected(ihp, 0, 0, 1) == 1
    assert expected(ihp, 1, 1, 0) == 1 and expected(ihp, 0, 1, 1) == 0


def test_gpiov2_pins_and_active_low_enable():
    gpio = kitmod.load_pad("sky130", GPIO)
    assert pins_of(gpio) == Pins("PAD", "OUT", "OE_N", ("IN", "IN_H"))
    # disabled at OE_N = 1: the pad follows the pull, not OUT, in both orders
    assert expected(gpio, 1, 1, 0) == 0 and expected(gpio, 0, 1, 1) == 1
    # enabled at OE_N = 0: the pad follows OUT against the pull, in both orders
    assert expected(gpio, 1, 0, 0) == 1 and expected(gpio, 0, 0, 1) == 0


def test_gpiov2_in_within_just_past_the_limit():
    kit, gpio = kitmod.load_kit("sky130"), kitmod.load_pad("sky130", GPIO)
    vrail = rail_volts(kit, gpio, "IN")
    assert vrail == 1.8
    assert within(0.179, 0, vrail) and not within(0.181, 0, vrail)
    assert within(vrail - 0.179, 1, vrail) and not within(vrail - 0.181, 1, vrail)


def test_misses_name_the_pin_and_its_volts():
    kit, gpio = kitmod.load_kit("sky130"), kitmod.load_pad("sky130", GPIO)
    good = {}
    for driven, en, rail in COMBOS:
        level = expected(gpio, driven, en, rail)
        good[(driven, en, rail)] = {"v(pad)": 3.3 * level, "v(in)": 1.8 * level,
                                    "v(in_h)": 3.3 * level}
    values = [dict(good[combo]) for combo in COMBOS]
    assert misses(kit, gpio, values) == []
    # IN just past its bound, in the disabled pull to 0 V
    values[COMBOS.index((1, 1, 0))]["v(in)"] = 0.181
    assert misses(kit, gpio, values) == [
        f"{GPIO} OUT=1 OE_N=1 pull to 0 V: IN at 0.181 V, not within 10% of 0 V"]
    # a pin not printed
    del values[COMBOS.index((0, 0, 1))]["v(pad)"]
    assert len(misses(kit, gpio, values)) == 2


def test_gpiov2_deck_holds_the_bias_of_signoff():
    kit, gpio = kitmod.load_kit("sky130"), kitmod.load_pad("sky130", GPIO)
    config = tomllib.loads((kitmod.ROOT / "signoff" / "sky130_pads.toml").read_text())
    corner = config["corner"][0]
    volts = {"vdd": corner["vdd"], "0": 0.0, **corner["params"]}
    prep = netlist.prepare(kit, GPIO)
    lines = "\n".join([characterise.supply_and_static(kit, prep),
                       characterise.held_lines(kit, gpio, {})])
    driven = {m.group(1): float(m.group(2))
              for m in re.finditer(r"^V\S+ (\S+) 0 (\S+)$", lines, re.M)}
    # signoff writes DM[2] as DM_2_, the netlist as dm_2_
    bias = {port.lower(): value for port, value in config["library"]["bias"].items()}
    assert set(driven) == {port for port, value in bias.items() if value != "open"}
    for port, value in bias.items():
        if value != "open":
            assert driven[port] == pytest.approx(volts[value]), f"{port}: {driven[port]} V"
        else:
            assert port in map(netlist.spice_name, [*gpio.open, *gpio.pins]), port


@pytest.mark.parametrize("kit_name, cell", [("ihp-sg13g2", IHP_CELLS[0]), ("sky130", GPIO)],
                         ids=lambda x: x)
def test_missing_netlist_fails(kit_name, cell, tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "BUILD", tmp_path / "nobuild")
    with pytest.raises(AssertionError, match=f"run make build/netlists/ref/{cell}.sp first"):
        _run(kitmod.load_kit(kit_name), kitmod.load_pad(kit_name, cell), "ref", tmp_path / "run")


def test_netlist_of_other_ports_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "BUILD", tmp_path / "build")
    path = characterise.netlist_path("ref", GPIO)
    path.parent.mkdir(parents=True)
    path.write_text(f"* a netlist of other ports\n.subckt {GPIO} pad out oe_n in\n.ends\n")
    with pytest.raises(AssertionError, match="no .subckt"):
        _run(kitmod.load_kit("sky130"), kitmod.load_pad("sky130", GPIO), "ref", tmp_path / "run")
