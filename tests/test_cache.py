"""ngspice run cache (duty_drift.cache, spice.run with cache=True, architecture section 4): a hit
returns the stored run and runs no ngspice; a change of each input of the key misses; a refused,
interrupted or garbled entry and a missing named file. Resistor decks from tests/cases/cache/
(copied to pytest's tmp_path, the cache in tmp_path through $DUTY_DRIFT_CACHE); one duty.compute
of sg13g2_IOPadOut4mA shows a second compute is a hit with the same duties."""
import json
import re
import shutil
import string

import pytest

from duty_drift import cache, duty, netlist, spice
from duty_drift import kit as kitmod
from duty_drift.kit import Kit
from tests.casefile import case_path, case_text

PARTS = ("divider_upper.sp", "divider_leaf.sp", "divider_lower.sp")


def _nokit():
    return Kit(name="nokit", raw={}, cell_spice="", liberty_ref="", diode_models="",
               model_dir="", models=[], osdi=[], process="tt", supplies={}, substrate="",
               devices={}, spice_options="")


@pytest.fixture
def root(tmp_path, monkeypatch):
    """The cache's folder for this test."""
    folder = tmp_path / "spice_cache"
    monkeypatch.setenv(cache.ENV, str(folder))
    return folder


@pytest.fixture
def parts(tmp_path):
    """The divider's parts, copied from tests/cases/cache/ so that a test may edit them."""
    folder = tmp_path / "parts"
    folder.mkdir()
    for name in PARTS:
        shutil.copyfile(case_path(f"cache/{name}"), folder / name)
    return folder


def _divider(parts, section="lower"):
    return string.Template(case_text("cache/divider.sp")).substitute(inputs=parts,
                                                                      section=section)


def _entries(root):
    return sorted(p for p in root.glob("*/*") if not p.name.startswith(".tmp-"))


def _temporaries(root):
    return sorted(root.glob("*/.tmp-*"))


def _without_ngspice(monkeypatch, tmp_path):
    empty = tmp_path / "bin_without_ngspice"
    empty.mkdir(exist_ok=True)
    monkeypatch.setenv("PATH", str(empty))
    assert shutil.which("ngspice") is None


def _vb(res):
    return spice.printed_values(res.log)["v(b)"]


def test_a_hit_returns_the_stored_run_and_runs_no_ngspice(root, parts, tmp_path, monkeypatch):
    k, deck = _nokit(), _divider(parts)
    first = spice.run(k, tmp_path / "run1", deck, cache=True)
    assert not first.cached
    # R1 = 1k parallel R3 = 1 Meg over R2 = 1k
    upper = 1.0 / (1.0 / 1e3 + 1.0 / 1e6)
    assert _vb(first) == pytest.approx(1e3 / (1e3 + upper), rel=1e-6)
    [entry] = _entries(root)
    record = json.loads((entry / "entry.json").read_text())
    assert (record["log"], record["user_s"], record["wall_s"]) == \
        (first.log, first.user_s, first.wall_s)
    # a marked stored log: the hit returns what the entry holds
    record["log"] = first.log + "nokit_marker = 1\n"
    (entry / "entry.json").write_text(json.dumps(record))
    _without_ngspice(monkeypatch, tmp_path)
    second = spice.run(k, tmp_path / "run2", deck, cache=True)
    assert second.cached
    assert (second.log, second.user_s, second.wall_s) == \
        (record["log"], first.user_s, first.wall_s)
    assert (tmp_path / "run2" / "deck.sp").read_text() == deck
    assert (tmp_path / "run2" / "run.log").read_text().startswith(record["log"])
    assert (tmp_path / "run2" / ".spiceinit").read_text() == spice.spiceinit_text(k)
    # the same call without the cache needs ngspice
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(k, tmp_path / "run3", deck)


def _edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{path.name}: {old!r} is not there once"
    path.write_text(text.replace(old, new))


def _change_deck(parts, monkeypatch, deck):
    return deck.replace("V1 a 0 1\n", "V1 a 0 2\n")


def _change_included(parts, monkeypatch, deck):
    _edit(parts / "divider_upper.sp", "R1 a b 1k\n", "R1 a b 2k\n")
    return deck


def _change_included_by_included(parts, monkeypatch, deck):
    _edit(parts / "divider_leaf.sp", "R3 a b 1meg\n", "R3 a b 1k\n")
    return deck


def _change_lib_section_text(parts, monkeypatch, deck):
    _edit(parts / "divider_lower.sp", "R2 b 0 1k\n", "R2 b 0 3k\n")
    return deck


def _change_lib_section_named(parts, monkeypatch, deck):
    return _divider(parts, "lower_2k")


def _change_spiceinit_line(parts, monkeypatch, deck):
    monkeypatch.setattr(spice, "spiceinit_text",
                        lambda kit, real=spice.spiceinit_text: real(kit) + "set filetype=ascii\n")
    return deck


def _change_ngspice_version(parts, monkeypatch, deck):
    exe = shutil.which("ngspice")
    version = cache.ngspice_version(exe)
    monkeypatch.setitem(cache._VERSIONS, exe, re.sub(r"ngspice-(\S+)", r"ngspice-\1.nokit",
                                                     version, count=1))
    return deck


@pytest.mark.parametrize("change, moves_vb", [
    (_change_deck, True), (_change_included, True), (_change_included_by_included, True),
    (_change_lib_section_text, True), (_change_lib_section_named, True),
    (_change_spiceinit_line, False), (_change_ngspice_version, False)],
    ids=lambda x: x.__name__[len("_change_"):] if callable(x) else str(x))
def test_a_changed_input_of_the_key_misses(root, parts, tmp_path, monkeypatch, change, moves_vb):
    k, deck = _nokit(), _divider(parts)
    before = spice.run(k, tmp_path / "run1", deck, cache=True)
    assert not before.cached
    assert spice.run(k, tmp_path / "run2", deck, cache=True).cached
    changed = change(parts, monkeypatch, deck)
    after = spice.run(k, tmp_path / "run3", changed, cache=True)
    assert not after.cached
    assert len(_entries(root)) == 2
    assert spice.run(k, tmp_path / "run4", changed, cache=True).cached
    # an edit of a circuit part shows in v(b): ngspice read the file that the key hashes
    assert (_vb(after) != pytest.approx(_vb(before), rel=1e-6)) == moves_vb


def test_the_key_names_each_file_with_its_section_and_the_osdi_files(parts, tmp_path):
    osdi = tmp_path / "models" / "nokit.osdi"
    osdi.parent.mkdir()
    shutil.copyfile(case_path("cache/osdi_stand_in.txt"), osdi)
    init = f"set num_threads=1\nosdi '{osdi}'\n"
    folder, deck = tmp_path / "run", _divider(parts)
    inputs = cache.key_inputs(folder, "deck.sp", deck, init, "ngspice-nokit")
    named = [(f["file"], f["as"], f.get("section")) for f in inputs["files"]]
    assert named == [(str(parts / "divider_upper.sp"), "include", None),
                     (str(parts / "divider_leaf.sp"), "include", None),
                     (str(parts / "divider_lower.sp"), "lib", "lower"),
                     (str(osdi), "osdi", None)]
    key = cache.key_of(inputs)
    assert cache.key_of(cache.key_inputs(folder, "deck.sp", deck, init, "ngspice-nokit")) == key
    osdi.write_bytes(osdi.read_bytes() + b"\0")
    assert cache.key_of(cache.key_inputs(folder, "deck.sp", deck, init, "ngspice-nokit")) != key


@pytest.mark.parametrize("rel, message", [
    ("cache/divider_unknown_subckt.sp", "unknown subckt"),
    ("cache/divider_no_done.sp", "no DONE line"),
])
def test_a_refused_run_leaves_no_entry(root, tmp_path, rel, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(_nokit(), tmp_path / "run", case_text(rel), cache=True)
    assert not root.exists()


class WriteStopped(Exception):
    pass


def _dump_half(obj, fh, **kw):
    text = json.dumps(obj, **kw)
    fh.write(text[:len(text) // 2])
    raise WriteStopped("json.dump stopped halfway")


def _replace_stopped(src, dst):
    raise WriteStopped("os.replace stopped")


@pytest.mark.parametrize("target, stand_in", [("dump", _dump_half), ("replace", _replace_stopped)])
def test_an_interrupted_write_leaves_no_entry(root, parts, tmp_path, monkeypatch, target,
                                              stand_in):
    k, deck = _nokit(), _divider(parts)
    with monkeypatch.context() as mp:
        mp.setattr(cache.json if target == "dump" else cache.os, target, stand_in)
        with pytest.raises(WriteStopped):
            spice.run(k, tmp_path / "run1", deck, cache=True)
    assert _entries(root) == [] and _temporaries(root) == []
    assert not spice.run(k, tmp_path / "run2", deck, cache=True).cached
    assert spice.run(k, tmp_path / "run3", deck, cache=True).cached


def test_a_temporary_folder_left_by_a_killed_write_is_never_read(root, parts, tmp_path):
    k, deck = _nokit(), _divider(parts)
    spice.run(k, tmp_path / "run1", deck, cache=True)
    [entry] = _entries(root)
    entry.rename(entry.parent / f".tmp-{entry.name}-killed")
    assert not spice.run(k, tmp_path / "run2", deck, cache=True).cached
    assert _entries(root) == [entry]


def _truncated(entry):
    text = (entry / "entry.json").read_text()
    (entry / "entry.json").write_text(text[:len(text) // 2])


def _emptied(entry):
    (entry / "entry.json").write_text("")


def _without_log(entry):
    record = json.loads((entry / "entry.json").read_text())
    del record["log"]
    (entry / "entry.json").write_text(json.dumps(record))


def _other_inputs(entry):
    record = json.loads((entry / "entry.json").read_text())
    record["inputs"]["deck_name"] = "nokit.sp"
    (entry / "entry.json").write_text(json.dumps(record))


def _no_file(entry):
    (entry / "entry.json").unlink()


@pytest.mark.parametrize("garble", [_truncated, _emptied, _without_log, _other_inputs, _no_file],
                         ids=lambda f: f.__name__.strip("_"))
def test_a_garbled_entry_is_an_error_naming_it(root, parts, tmp_path, garble):
    """ngspice stays on PATH: a silent rerun would return a result instead of the error."""
    k, deck = _nokit(), _divider(parts)
    spice.run(k, tmp_path / "run1", deck, cache=True)
    [entry] = _entries(root)
    garble(entry)
    left = sorted((p.name, p.read_bytes()) for p in entry.iterdir())
    with pytest.raises(cache.CacheError, match=re.escape(f"cache entry {entry}")):
        spice.run(k, tmp_path / "run2", deck, cache=True)
    assert sorted((p.name, p.read_bytes()) for p in entry.iterdir()) == left
    assert _entries(root) == [entry]


def test_a_missing_named_file_is_an_error(root, parts, tmp_path):
    with pytest.raises(cache.CacheError, match=r"names 'nokit_absent.sp', and there is no file"):
        spice.run(_nokit(), tmp_path / "run1", case_text("cache/missing_include.sp"), cache=True)
    # two levels down: the deck's included file names a file that is not there
    shutil.copyfile(case_path("cache/upper_missing_leaf.sp"), parts / "divider_upper.sp")
    with pytest.raises(cache.CacheError, match=re.escape(
            f"{parts / 'divider_upper.sp'} line 3: include names 'nokit_leaf.sp'")):
        spice.run(_nokit(), tmp_path / "run2", _divider(parts), cache=True)
    assert not root.exists()


def test_a_stored_run_passes_the_failure_checks_again(root, parts, tmp_path):
    """A hit is checked as a run is: a failure line in the stored messages refuses it."""
    k, deck = _nokit(), _divider(parts)
    spice.run(k, tmp_path / "run1", deck, cache=True)
    [entry] = _entries(root)
    record = json.loads((entry / "entry.json").read_text())
    record["messages"] += "Error: nokit stored message\n"
    (entry / "entry.json").write_text(json.dumps(record))
    with pytest.raises(spice.SpiceError, match=re.escape(f"(cache entry {entry}): Error: nokit")):
        spice.run(k, tmp_path / "run2", deck, cache=True)


def test_a_second_duty_compute_is_a_hit_with_the_same_duties(root, tmp_path, monkeypatch):
    """duty.compute of sg13g2_IOPadOut4mA at 400 K, c2p = 0.3, twice: the second without
    ngspice on PATH."""
    k = kitmod.load_kit("ihp-sg13g2")
    cell = "sg13g2_IOPadOut4mA"
    pad = kitmod.load_pad("ihp-sg13g2", cell)
    prep = netlist.prepare(k, cell)
    path = tmp_path / f"{cell}.sp"
    path.write_text(netlist.render(prep, {}, [f"{cell} fresh, tests/test_cache.py"]))
    results = []

    def recorded(*args, real=spice.run, **kw):
        results.append(real(*args, **kw))
        return results[-1]

    monkeypatch.setattr(duty.spice, "run", recorded)
    first = duty.compute(k, pad, prep, path, {"c2p": 0.3}, 400.0, tmp_path / "op1")
    _without_ngspice(monkeypatch, tmp_path)
    second = duty.compute(k, pad, prep, path, {"c2p": 0.3}, 400.0, tmp_path / "op2")
    assert [r.cached for r in results] == [False, True]
    assert second == first
    assert len(first[0]) == len(prep.pmos) > 0
    print(f"\n{cell} logic_op at 400 K: ngspice user {results[0].user_s:.2f} s, "
          f"wall {results[0].wall_s:.2f} s; {len(first[0])} PMOS")


@pytest.mark.parametrize("stand_in", ["false", "echo"])
def test_an_unreadable_ngspice_version_is_an_error(root, parts, tmp_path, monkeypatch, stand_in):
    """An `ngspice` whose --version exits 1 (false) or prints no ngspice-<version> line (GNU
    echo prints its own version) gives no key; with no ngspice and no version read, no lookup."""
    monkeypatch.setattr(cache, "_VERSIONS", {})
    _without_ngspice(monkeypatch, tmp_path)
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(_nokit(), tmp_path / "run1", _divider(parts), cache=True)
    exe = shutil.which(stand_in, path="/usr/bin:/bin")
    (tmp_path / "bin_without_ngspice" / "ngspice").symlink_to(exe)
    with pytest.raises(cache.CacheError, match="--version exited .* without an 'ngspice-"):
        spice.run(_nokit(), tmp_path / "run2", _divider(parts), cache=True)
    assert not root.exists()


def test_a_second_store_of_a_key_keeps_the_first_entry(root, parts, tmp_path):
    """Two processes that missed the same key both store it: the rename of the second fails on
    the first's entry, which stays; the second's temporary folder goes."""
    inputs = cache.key_inputs(tmp_path / "run", "deck.sp", _divider(parts), "", "ngspice-nokit")
    key = cache.key_of(inputs)
    first = cache.store(key, inputs, "first\nDONE\n", "", 1.0, 1.0, tmp_path / "run1")
    assert cache.store(key, inputs, "second\nDONE\n", "", 2.0, 2.0, tmp_path / "run2") == first
    assert _entries(root) == [first] and _temporaries(root) == []
    assert cache.lookup(key, inputs).log == "first\nDONE\n"


# ---------------------------------------------------------------- the cache's folder and format

def test_the_cache_folder_is_build_cache_spice_unless_the_environment_names_one(tmp_path,
                                                                                 monkeypatch):
    monkeypatch.delenv(cache.ENV, raising=False)
    assert cache.cache_root() == kitmod.ROOT / "build" / "cache" / "spice"
    monkeypatch.setenv(cache.ENV, "")
    assert cache.cache_root() == kitmod.ROOT / "build" / "cache" / "spice"
    monkeypatch.setenv(cache.ENV, str(tmp_path / "nokit_cache"))
    assert cache.cache_root() == tmp_path / "nokit_cache"


def test_an_entry_of_format_1_is_filed_and_written_as_the_module_says(root, parts, tmp_path):
    """<root>/<key[:2]>/<key>/entry.json, with the fields of format 1 and the key's inputs."""
    k, deck = _nokit(), _divider(parts)
    first = spice.run(k, tmp_path / "run1", deck, cache=True)
    [entry] = _entries(root)
    assert entry.parent == root / entry.name[:2]
    record = json.loads((entry / "entry.json").read_text())
    assert cache.entry_folder(record["key"]) == entry
    assert set(record) == {"format", "key", "inputs", "log", "messages", "user_s", "wall_s",
                           "made_in", "made_at"}
    assert record["format"] == cache.FORMAT == 1
    assert set(record["inputs"]) == {"deck_name", "deck_sha256", "spiceinit", "files",
                                     "ngspice_version"}
    assert record["inputs"]["deck_name"] == "deck.sp"
    assert record["made_in"] == str(tmp_path / "run1")
    # a run of ngspice has no made_at; a hit has the entry's
    assert (first.cached, first.made_at) == (False, "")
    second = spice.run(k, tmp_path / "run2", deck, cache=True)
    assert (second.cached, second.made_at) == (True, record["made_at"])
    assert re.fullmatch(r"\d{4}-\d\d-\d\dT\d\d:\d\d:\d\d\+00:00", record["made_at"])


@pytest.mark.parametrize("field, value", [("user_s", -1e-9), ("wall_s", -1.0),
                                          ("user_s", float("inf")), ("wall_s", float("inf"))])
def test_a_negative_or_infinite_stored_time_is_an_error(root, parts, tmp_path, field, value):
    k, deck = _nokit(), _divider(parts)
    spice.run(k, tmp_path / "run1", deck, cache=True)
    [entry] = _entries(root)
    record = json.loads((entry / "entry.json").read_text())
    record[field] = value
    (entry / "entry.json").write_text(json.dumps(record))
    with pytest.raises(cache.CacheError, match=re.escape(f"cache entry {entry}: {field} = ")):
        spice.run(k, tmp_path / "run2", deck, cache=True)


def test_no_ngspice_and_no_version_read_names_the_key(root, parts, tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "_VERSIONS", {})
    _without_ngspice(monkeypatch, tmp_path)
    with pytest.raises(spice.SpiceError, match=re.escape(
            "ngspice is not on PATH (and its version, part of the cache key, was not read in "
            "this process)")):
        spice.run(_nokit(), tmp_path / "run1", _divider(parts), cache=True)


# ---------------------------------------------------------------- what the key's scan reads

def _case_deck(rel, parts):
    """A case deck less its describing first line, its $inputs set to the parts' folder."""
    body = case_text(rel).split("\n", 1)[1]
    return string.Template(body).substitute(inputs=parts)


def _named(inputs):
    return [(f["file"], f["as"]) for f in inputs["files"]]


def test_a_deck_s_title_line_is_never_read(parts, tmp_path):
    deck = _case_deck("cache/title_like_include.sp", parts)
    assert deck.startswith(".include nokit_absent.sp\n")
    inputs = cache.key_inputs(tmp_path / "run", "deck.sp", deck, "", "ngspice-nokit")
    assert _named(inputs) == [(str(parts / "divider_upper.sp"), "include"),
                              (str(parts / "divider_leaf.sp"), "include")]


def test_the_key_follows_control_and_endc(parts, tmp_path):
    """source inside the control block names a file (read as a deck: its title is skipped);
    after .endc, .include is a netlist line again."""
    shutil.copyfile(case_path("cache/sourced.sp"), parts / "sourced.sp")
    deck = _case_deck("cache/control_block.sp", parts)
    inputs = cache.key_inputs(tmp_path / "run", "deck.sp", deck, "", "ngspice-nokit")
    assert _named(inputs) == [(str(parts / "sourced.sp"), "source"),
                              (str(parts / "divider_leaf.sp"), "include"),
                              (str(parts / "divider_upper.sp"), "include")]


def _two_osdi(tmp_path):
    """Two stand-in OSDI files and a .spiceinit that loads both in one osdi line."""
    files = [tmp_path / "models" / f"nokit_{k}.osdi" for k in (1, 2)]
    files[0].parent.mkdir()
    for f in files:
        shutil.copyfile(case_path("cache/osdi_stand_in.txt"), f)
    return files, f"set num_threads=1\nosdi '{files[0]}' '{files[1]}'\n"


def test_an_osdi_line_of_two_files_names_its_first(tmp_path):
    files, init = _two_osdi(tmp_path)
    inputs = cache.key_inputs(tmp_path / "run", "deck.sp", "* nokit deck\n", init,
                              "ngspice-nokit")
    assert _named(inputs)[0] == (str(files[0]), "osdi")


def test_an_osdi_line_of_two_files_names_both(tmp_path):
    """ngspice 45 loads every file of one osdi line (probe: osdi r3_cmc.osdi mosvar.osdi,
    devhelp lists both), so the key names both; it named only the first until this was mended."""
    files, init = _two_osdi(tmp_path)
    inputs = cache.key_inputs(tmp_path / "run", "deck.sp", "* nokit deck\n", init,
                              "ngspice-nokit")
    assert _named(inputs) == [(str(files[0]), "osdi"), (str(files[1]), "osdi")]


@pytest.mark.parametrize("command", ["osdi", "pre_osdi"])
def test_the_spiceinit_s_first_line_is_a_command(tmp_path, command):
    """A .spiceinit has no title: a first line that loads a file names it."""
    osdi = tmp_path / "models" / "nokit.osdi"
    osdi.parent.mkdir()
    shutil.copyfile(case_path("cache/osdi_stand_in.txt"), osdi)
    init = f"{command} '{osdi}'\nset num_threads=1\n"
    inputs = cache.key_inputs(tmp_path / "run", "deck.sp", "* nokit deck\n", init,
                              "ngspice-nokit")
    assert _named(inputs) == [(str(osdi), command)]


def test_a_missing_file_names_the_spiceinit_or_the_deck_and_the_line(tmp_path):
    folder = tmp_path / "run"
    init = "* nokit start-up\nosdi 'nokit_absent.osdi'\n"
    with pytest.raises(cache.CacheError, match=re.escape(
            f"{folder / '.spiceinit'} line 2: osdi names 'nokit_absent.osdi', and there is no "
            "file")):
        cache.key_inputs(folder, "deck.sp", "* nokit deck\n", init, "ngspice-nokit")
    with pytest.raises(cache.CacheError, match=re.escape(
            f"{folder / 'deck.sp'} line 3: lib names 'nokit_absent.lib', and there is no file")):
        cache.key_inputs(folder, "deck.sp", case_text("cache/missing_lib.sp"), "",
                         "ngspice-nokit")


def test_spice_run_takes_no_limit_in_seconds():
    """Limits are counts: spice.run has no time-out parameter (issue 16, item 4)."""
    import inspect
    from duty_drift import spice
    params = inspect.signature(spice.run).parameters
    assert not [p for p in params if "timeout" in p or p.endswith("_s")], list(params)
