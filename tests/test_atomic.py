"""duty_drift.atomic.write_text, the one writer of the project's output files (netlists, Liberty
fragments, merged libraries, duty tables, build/char records): a write that stops leaves the
old file whole and no temporary file; a write that ends replaces the file in one rename."""
import os
import stat

import pytest

from duty_drift import atomic

OLD = "* the old file, whole\n" + "x" * 100_000 + "\n"
NEW = "* the new file\n" + "y" * 200_000 + "\n"


def _old_file(tmp_path):
    path = tmp_path / "out" / "cell.lib"
    path.parent.mkdir()
    path.write_text(OLD)
    return path


def _umask() -> int:
    mask = os.umask(0)
    os.umask(mask)
    return mask


def test_a_write_replaces_the_file_and_leaves_nothing_beside_it(tmp_path):
    path = _old_file(tmp_path)
    assert atomic.write_text(path, NEW) == path
    assert path.read_text() == NEW
    assert sorted(p.name for p in path.parent.iterdir()) == ["cell.lib"]
    assert stat.S_IMODE(path.stat().st_mode) == 0o666 & ~_umask()


def test_a_write_makes_the_missing_folder(tmp_path):
    path = tmp_path / "a" / "b" / "cell.csv"
    atomic.write_text(path, NEW)
    assert path.read_text() == NEW


class Interrupted(BaseException):
    """An interrupt that no `except Exception` catches (as KeyboardInterrupt)."""


def _stop(err):
    def stop(*args):
        raise err
    return stop


@pytest.mark.parametrize("where, err", [
    ("fsync", OSError(28, "No space left on device")),      # after the text went to the file
    ("fsync", Interrupted()),
    ("replace", OSError(18, "Invalid cross-device link")),
])
def test_a_stopped_write_leaves_the_old_file_whole(tmp_path, monkeypatch, where, err):
    path = _old_file(tmp_path)
    written = []
    real_fsync = os.fsync

    def fsync_then(fd):
        written.append(os.fstat(fd).st_size)
        real_fsync(fd)
    monkeypatch.setattr(atomic.os, "fsync", fsync_then if where == "replace" else _stop(err))
    if where == "replace":
        monkeypatch.setattr(atomic.os, "replace", _stop(err))
    with pytest.raises(type(err)):
        atomic.write_text(path, NEW)
    if where == "replace":
        assert written == [len(NEW)]          # the new text was whole in the temporary file
    assert path.read_text() == OLD
    assert sorted(p.name for p in path.parent.iterdir()) == ["cell.lib"]


def test_a_text_that_cannot_be_written_leaves_the_old_file_whole(tmp_path):
    path = _old_file(tmp_path)
    with pytest.raises(UnicodeEncodeError):
        atomic.write_text(path, NEW + "\ud800")               # a lone surrogate: no UTF-8
    assert path.read_text() == OLD
    assert sorted(p.name for p in path.parent.iterdir()) == ["cell.lib"]


def test_a_write_into_a_file_in_place_of_a_folder_fails(tmp_path):
    (tmp_path / "out").write_text("a file, not a folder\n")
    with pytest.raises(OSError):
        atomic.write_text(tmp_path / "out" / "cell.lib", NEW)
    assert (tmp_path / "out").read_text() == "a file, not a folder\n"
