"""ngspice with jemalloc preloaded."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from duty_drift import allocator, spice
from duty_drift.allocator import AllocatorError, Compared
from duty_drift.kit import load_kit

KIT = "ihp-sg13g2"
OUT4 = "sg13g2_IOPadOut4mA"
DECK = "* stand-in deck\n.end\n"
# ld.so's own line for a library it cannot load
LOADER_LINE = ("ERROR: ld.so: object '/nokit/libjemalloc.so.2' from LD_PRELOAD cannot be "
               "preloaded (cannot open shared object file): ignored.")
# The stand-in notes that it started, prints its environment, then DONE; with
# STANDIN_LOADER_LINE it prints ld.so's line on its messages first.
STANDIN = f"""#!{sys.executable}
import os, sys
open("started", "w").close()
if os.environ.get("STANDIN_LOADER_LINE"):
    print({LOADER_LINE!r}, file=sys.stderr)
for name in ("LD_PRELOAD", "OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS"):
    print(name + "=" + os.environ.get(name, ""))
print("DONE")
"""


@pytest.fixture
def standin(tmp_path, monkeypatch):
    """The stand-in first on PATH as ngspice."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(STANDIN)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.delenv("STANDIN_LOADER_LINE", raising=False)
    return program


@pytest.fixture(scope="module")
def kit():
    return load_kit(KIT)


def _library(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / spice.JEMALLOC
    path.write_bytes(b"\x7fELF")
    return path


# allocator and ngspice_env

def test_allocator_finds_the_library_in_a_later_folder(tmp_path):
    path = _library(tmp_path / "second")
    (tmp_path / "first").mkdir()
    dirs = (str(tmp_path / "first"), str(tmp_path / "second"))
    assert spice.allocator(dirs) == str(path)


def test_allocator_takes_the_first_folder_that_holds_it(tmp_path):
    first, second = _library(tmp_path / "first"), _library(tmp_path / "second")
    assert spice.allocator((str(tmp_path / "first"), str(tmp_path / "second"))) == str(first)
    assert spice.allocator((str(tmp_path / "second"), str(tmp_path / "first"))) == str(second)


@pytest.mark.parametrize("case", ["empty_folder", "no_folder", "folder_of_its_name", "no_dirs"])
def test_allocator_refuses_when_no_folder_holds_it(case, tmp_path):
    # make each case's folders
    (tmp_path / "empty").mkdir()
    (tmp_path / "named" / spice.JEMALLOC).mkdir(parents=True)
    dirs = {"empty_folder": (str(tmp_path / "empty"),),
            "no_folder": (str(tmp_path / "nokit"),),
            "folder_of_its_name": (str(tmp_path / "named"),),
            "no_dirs": ()}[case]
    with pytest.raises(spice.SpiceError, match=r"libjemalloc\.so\.2 .*libjemalloc2"):
        spice.allocator(dirs)


def test_ngspice_env_preloads_the_library_on_one_thread(tmp_path):
    path = _library(tmp_path / "lib")
    env = spice.ngspice_env((str(tmp_path / "lib"),))
    assert env["LD_PRELOAD"] == str(path)
    assert (env["OMP_NUM_THREADS"], env["OPENBLAS_NUM_THREADS"]) == ("1", "1")


def test_ngspice_env_refuses_without_the_library(tmp_path):
    with pytest.raises(spice.SpiceError, match="libjemalloc2"):
        spice.ngspice_env((str(tmp_path),))


# spice.run on the stand-in

def test_run_hands_ld_preload_to_ngspice(standin, kit, tmp_path):
    got = spice.run(kit, tmp_path / "run", DECK, "deck.sp")
    lines = got.log.splitlines()
    assert f"LD_PRELOAD={spice.allocator()}" in lines
    assert "OMP_NUM_THREADS=1" in lines and "OPENBLAS_NUM_THREADS=1" in lines


def test_run_refuses_the_loaders_line_on_the_messages(standin, kit, tmp_path, monkeypatch):
    monkeypatch.setenv("STANDIN_LOADER_LINE", "1")
    with pytest.raises(spice.SpiceError, match=r"ngspice ran without libjemalloc\.so\.2"):
        spice.run(kit, tmp_path / "run", DECK, "deck.sp")
    assert LOADER_LINE in spice.run_messages(tmp_path / "run")


def test_run_refuses_what_the_loader_itself_says(standin, kit, tmp_path, monkeypatch):
    # The loader, not the stand-in, prints the line for a path that is not there.
    monkeypatch.setattr(spice, "allocator", lambda dirs=(): "/nokit/libjemalloc.so.2")
    with pytest.raises(spice.SpiceError, match=r"cannot be preloaded .*ngspice ran without "
                                               r"libjemalloc\.so\.2"):
        spice.run(kit, tmp_path / "run", DECK, "deck.sp")
    assert (tmp_path / "run" / "started").is_file()


def test_run_refuses_to_start_without_the_library(standin, kit, tmp_path, monkeypatch):
    # pass an empty folder through
    empty = tmp_path / "empty"
    empty.mkdir()
    real = spice.ngspice_env
    monkeypatch.setattr(spice, "ngspice_env", lambda dirs=(str(empty),): real(dirs))
    with pytest.raises(spice.SpiceError, match=r"libjemalloc\.so\.2 .*libjemalloc2"):
        spice.run(kit, tmp_path / "run", DECK, "deck.sp")
    assert not (tmp_path / "run" / "started").exists()


def test_run_reads_library_dirs_when_it_runs(standin, kit, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setattr(spice, "LIBRARY_DIRS", (str(empty),))
    with pytest.raises(spice.SpiceError, match="libjemalloc2"):
        spice.run(kit, tmp_path / "run", DECK, "deck.sp")


# same_files

WAVES = ["p0.txt", "p1.txt"]


def _folders(tmp_path: Path) -> tuple[Path, Path]:
    """Two folders holding the same two waveform files."""
    first, second = tmp_path / "with", tmp_path / "without"
    for folder in (first, second):
        folder.mkdir()
        for k, name in enumerate(WAVES):
            (folder / name).write_text(f"0.0 {k}.5 1.25\n")
    return first, second


def test_same_files_equal(tmp_path):
    assert allocator.same_files(*_folders(tmp_path), WAVES) == []


@pytest.mark.parametrize("changed", ["with", "without"])
def test_same_files_one_byte_changed(changed, tmp_path):
    first, second = _folders(tmp_path)
    # change one byte, same size and time
    path = tmp_path / changed / "p1.txt"
    stat = path.stat()
    path.write_text("0.0 1.5 1.26\n")
    os.utime(path, ns=(stat.st_atime_ns, stat.st_mtime_ns))
    assert allocator.same_files(first, second, WAVES) == ["p1.txt"]


@pytest.mark.parametrize("missing", ["with", "without"])
def test_same_files_refuses_a_missing_file(missing, tmp_path):
    first, second = _folders(tmp_path)
    (tmp_path / missing / "p0.txt").unlink()
    with pytest.raises(AllocatorError, match=rf"{missing}: no p0\.txt"):
        allocator.same_files(first, second, WAVES)


def test_same_files_refuses_an_empty_list(tmp_path):
    with pytest.raises(AllocatorError, match="no waveform file"):
        allocator.same_files(*_folders(tmp_path), [])


# main

def test_main_exits_2_on_a_wrong_kit(tmp_path, capsys):
    argv = ["--kit", "nokit", "--cell", OUT4, "--arc", "c2p-pad", "--slew", "0.17",
            "--load", "3", "--folder", str(tmp_path)]
    assert allocator.main(argv) == 2
    assert "nokit" in capsys.readouterr().err


def test_main_refuses_a_garbled_slew(tmp_path):
    argv = ["--kit", KIT, "--cell", OUT4, "--arc", "c2p-pad", "--slew", "fast",
            "--load", "3", "--folder", str(tmp_path)]
    with pytest.raises(SystemExit) as stop:
        allocator.main(argv)
    assert stop.value.code == 2


def _compared(tmp_path: Path, differing: list[str]) -> Compared:
    return Compared("delay_slew.sp", tmp_path / "with", tmp_path / "without", WAVES,
                    differing, 1.5, 3.0)


@pytest.mark.parametrize("differing, code", [([], 0), (["p1.txt"], 1)],
                         ids=["equal", "differing"])
def test_main_exit_code(differing, code, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(allocator, "compare", lambda *args: _compared(tmp_path, differing))
    argv = ["--kit", KIT, "--cell", OUT4, "--arc", "c2p-pad", "--slew", "0.17",
            "--load", "3", "--folder", str(tmp_path)]
    assert allocator.main(argv) == code
    out = capsys.readouterr().out
    assert "1.50 s with jemalloc, 3.00 s without" in out
    assert ("equal byte for byte" in out) == (code == 0)


def test_main_prints_each_folders_command_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(allocator, "compare", lambda *args: _compared(tmp_path, []))
    argv = ["--kit", KIT, "--cell", OUT4, "--arc", "c2p-pad", "--slew", "0.17",
            "--load", "3", "--folder", str(tmp_path)]
    assert allocator.main(argv) == 0
    assert f"with:    cd {tmp_path / 'with'} && LD_PRELOAD=" in capsys.readouterr().out


# compare on ngspice

@pytest.mark.ngspice
def test_compare_one_point_of_out4(tmp_path):
    got = allocator.compare(KIT, OUT4, "c2p-pad", 0.17, 3.0, tmp_path)
    print(f"\nngspice user {got.user_s_with:.2f} s with jemalloc, "
          f"{got.user_s_without:.2f} s without")
    assert got.waves and got.differing == []
    assert got.user_s_with > 0 and got.user_s_without > 0


def test_main_path_prints_the_library(tmp_path, monkeypatch, capsys):
    (tmp_path / spice.JEMALLOC).write_bytes(b"")
    monkeypatch.setattr(spice, "LIBRARY_DIRS", (str(tmp_path),))
    assert allocator.main(["--path"]) == 0
    assert capsys.readouterr().out.strip() == str(tmp_path / spice.JEMALLOC)


def test_main_path_exits_2_without_the_library(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "LIBRARY_DIRS", (str(tmp_path),))
    assert allocator.main(["--path"]) == 2
    assert "libjemalloc2" in capsys.readouterr().err


@pytest.mark.parametrize("target, config", [("signoff", "signoff/sg13g2_pads.toml"),
                                            ("signoff-full", "signoff/sky130_pads.toml")])
def test_make_hands_jemalloc_to_signoff(target, config):
    # a dry run of the target: the library's path from --path, then signoff with LD_PRELOAD
    repo = Path(__file__).resolve().parent.parent
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    done = subprocess.run(["make", "-n", "-C", str(repo), target], env=env, text=True,
                          capture_output=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    (at,) = [k for k, line in enumerate(lines) if "-m duty_drift.allocator --path" in line]
    assert lines[at].startswith("preload=$(") and lines[at].rstrip().endswith("&& \\")
    assert lines[at + 1].strip() == f"LD_PRELOAD=$preload signoff run {config}"


def test_ngspice_starts_only_through_spice_run():
    # the modules that start processes: spice.py (every ngspice run), cache.py (ngspice
    # --version), allocator.py (plain ngspice for the comparison), surrogate_report.py (git),
    # mainjob.py (make, whose targets run ngspice through spice.py)
    package = Path(__file__).resolve().parent.parent / "duty_drift"
    starting = sorted(p.name for p in package.glob("*.py")
                      if "subprocess." in p.read_text() or "os.system" in p.read_text())
    assert starting == ["allocator.py", "cache.py", "mainjob.py", "spice.py",
                        "surrogate_report.py"]
