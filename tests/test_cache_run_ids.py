"""Run ids and the run cache's keys."""
import dataclasses
from pathlib import Path

import pytest

from duty_drift import adaptation_effect, cache, characterise, duty, header, netlist, switchlevel
from duty_drift import kit as kitmod
from duty_drift.agepoint import load_agepoint
from tests.benches import InlinePool
from tests.standin_dd import committed_duties

KIT = "sky130"
CELL = "sky130_fd_io__top_gpiov2"
CORNER = "eol"
RUNS = ("r20261220T1410Z-06070d", "r20261220T1534Z-f7d547")
CAPS = [0.5, 0.25]          # stored rise and fall capacitance of every pin (pF)


@pytest.fixture(scope="module")
def gpio():
    """sky130_fd_io__top_gpiov2: its kit, pad and the kit's Liberty header."""
    kit = kitmod.load_kit(KIT)
    return kit, kitmod.load_pad(KIT, CELL), header.read_header(kit.liberty_ref, [CELL])


@pytest.fixture
def build(tmp_path, monkeypatch):
    """characterise's BUILD in tmp_path; no ngspice: the duty run's duties from the committed
    duty table (reports/duty/<kit>/<cell>.csv), each arc a record of its call."""
    monkeypatch.setattr(characterise, "BUILD", tmp_path / "build")

    def duty_run(kit, pad, prep, netlist_file, probabilities, temp_k, folder):
        return duty.DutyRun(committed_duties(kit.name, pad.cell), [], [], 0.0, 0.0, False, "",
                            switchlevel.Check())

    def arc(kit, pad, arc, *args, **kwargs):
        return {"arc": characterise.arc_key(arc)}, {}

    monkeypatch.setattr(characterise.duty, "run", duty_run)
    monkeypatch.setattr(characterise, "characterise_arc", arc)
    return tmp_path / "build"


@pytest.fixture
def lookups(monkeypatch):
    """The keys that characterise.run_measured looks up, as (deck, pin, key), the pin being
    that of a pin capacitance; each lookup is a hit whose stored measurements are
    stored[deck], so that no ngspice runs."""
    seen = []
    stored = {"pin_cap.sp": CAPS}
    now = {"pin": None}
    real_cap = characterise.pin_capacitance

    def cap(kit, pad, pin, *args, **kwargs):
        now["pin"] = pin
        return real_cap(kit, pad, pin, *args, **kwargs)

    def lookup(key, inputs):
        seen.append((inputs["deck_name"], now["pin"], key))
        return cache.Entry(Path("stand-in"), "DONE\n", "", 1.0, 1.0, "2026-01-01T00:00:00+00:00",
                           stored[inputs["deck_name"]])

    monkeypatch.setattr(characterise, "pin_capacitance", cap)
    monkeypatch.setattr(cache, "lookup", lookup)
    monkeypatch.setattr(cache, "ngspice_version", lambda exe: "ngspice-stand-in")
    return seen, stored


def _part(gpio, rid, arc):
    """One arc's target at the corner under run rid: its record and the netlist's text."""
    kit, pad, kit_header = gpio
    age = load_agepoint()
    char, _ = characterise.characterise(kit, pad, age, age.corner(CORNER), kit_header, rid,
                                        [arc])
    return char, characterise.netlist_path(CORNER, CELL).read_text()


def _pin_keys(seen):
    keys = {pin: key for deck, pin, key in seen if deck == "pin_cap.sp"}
    assert len(keys) == len([s for s in seen if s[0] == "pin_cap.sp"]), seen
    seen.clear()
    return keys


@pytest.mark.parametrize("second", ["OUT-PAD", "OE_N-PAD-three_state_enable"])
def test_two_run_ids_of_one_circuit_give_one_key(gpio, build, lookups, second):
    """OUT-PAD under one run, then the same arc or the enable arc under another: each pin that
    both measure (OE_N, PAD) looks up one key, and the netlist is the same to the byte."""
    seen, _ = lookups
    char_a, text_a = _part(gpio, RUNS[0], "OUT-PAD")
    keys_a = _pin_keys(seen)
    char_b, text_b = _part(gpio, RUNS[1], second)
    keys_b = _pin_keys(seen)
    shared = set(keys_a) & set(keys_b)
    # compare the shared pins' keys
    assert shared >= {"OE_N", "PAD"}
    assert {pin: keys_a[pin] for pin in shared} == {pin: keys_b[pin] for pin in shared}
    assert len(set(keys_a.values())) == len(keys_a)
    # check the netlist: no run, the age point and shifts
    assert text_a == text_b
    assert not any(rid in text_a for rid in RUNS)
    age = load_agepoint()
    kit = gpio[0]
    assert f"\n* age_point_hash {age.hash(age.corner(CORNER), kit.raw)}\n" in text_a
    assert any(line.startswith("vdvth_") and not line.endswith(" dc 0")
               for line in text_a.splitlines())
    # check the records' run ids
    assert (char_a["run_id"], char_b["run_id"]) == RUNS
    assert char_a["pins"]["PAD"]["rise_capacitance_pf"] == CAPS[0]


def _one_w(monkeypatch):
    """The first PMOS written 1% wider."""
    real = netlist.prepare

    def prepare(kit, cell):
        prep = real(kit, cell)
        first = prep.pmos[0].path
        leaves = [dataclasses.replace(leaf, params=netlist._set_param(
                      leaf.params, "w", f"{netlist._param(leaf.params, 'w') * 1.01:.9g}"))
                  if leaf.path == first else leaf for leaf in prep.leaves]
        return dataclasses.replace(prep, leaves=leaves)

    monkeypatch.setattr(netlist, "prepare", prepare)


def _one_shift(monkeypatch):
    """The first stressed PMOS at half its duty: its shift alone changes."""
    real = characterise.duty.run

    def duty_run(*args):
        done = real(*args)
        k = next(k for k, d in enumerate(done.duties) if d.ps > 0)
        done.duties[k] = dataclasses.replace(done.duties[k], ps=done.duties[k].ps / 2)
        return done

    monkeypatch.setattr(characterise.duty, "run", duty_run)


@pytest.mark.parametrize("change", [_one_w, _one_shift], ids=["one W", "one shift"])
def test_a_changed_device_misses(gpio, build, lookups, monkeypatch, change):
    """One run id, one arc: one changed line of the netlist changes every pin's key."""
    seen, _ = lookups
    _, before = _part(gpio, RUNS[0], "OUT-PAD")
    keys_before = _pin_keys(seen)
    change(monkeypatch)
    _, after = _part(gpio, RUNS[0], "OUT-PAD")
    keys_after = _pin_keys(seen)
    changed = [(a, b) for a, b in zip(before.splitlines(), after.splitlines(), strict=True)
               if a != b]
    assert len(changed) == 1, changed
    assert set(keys_before) == set(keys_after) == {"OE_N", "OUT", "PAD"}
    assert all(keys_before[pin] != keys_after[pin] for pin in keys_before)


def test_the_adaptation_effect_s_sessions_keep_their_keys_under_another_run(build, lookups,
                                                                            monkeypatch):
    """adaptation_effect.run under two run ids: its three sessions look up the same three keys,
    on the same netlists; the report names its own run."""
    seen, stored = lookups
    point = [0, adaptation_effect.SLEW_NS, adaptation_effect.LOAD_PF]
    stored["delay_slew.sp"] = [point + [dict.fromkeys(characterise.TABLES, 1.0)]]
    monkeypatch.setattr(adaptation_effect, "ProcessPoolExecutor", InlinePool)
    runs = []
    for rid in RUNS:
        runs.append(adaptation_effect.run(rid))
        runs[-1]["keys"] = [key for deck, _, key in seen]
        seen.clear()
    first, second = runs
    assert all("values" in v for res in runs for v in res["variants"])
    assert first["keys"] == second["keys"] and len(set(first["keys"])) == 3
    assert [v["netlist_sha256"] for v in first["variants"]] == \
        [v["netlist_sha256"] for v in second["variants"]]
    for res, rid in zip(runs, RUNS):
        assert rid in adaptation_effect.report_lines(res)[0]
