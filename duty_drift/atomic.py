"""Output files written whole or not at all. The text goes to a temporary file in the file's own
folder, which is then renamed onto the file's name (os.replace: one step within a file system).
A reader, or a make job beside the writer, finds the old file or the new one, never part of
one; a write that stops (an error, an interrupt) leaves the old file and no temporary file."""
from __future__ import annotations

import os
import secrets
from pathlib import Path

TMP_PART = ".tmp-"        # temporary files are named .<name>.tmp-<pid>-<random>


def write_text(path: Path | str, text: str) -> Path:
    """Write text (UTF-8) to path through a temporary file beside it; the folder is made when
    missing. The new file has the mode that the umask gives a new file (as open() does)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}{TMP_PART}{os.getpid()}-{secrets.token_hex(4)}")
    fd = os.open(tmp, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
    try:
        with open(fd, "w", encoding="utf-8") as fh:
            fh.write(text)
            fh.flush()
            os.fsync(fh.fileno())
        os.replace(tmp, path)
    except BaseException:
        tmp.unlink(missing_ok=True)
        raise
    return path
