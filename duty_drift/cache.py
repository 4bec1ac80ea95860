"""ngspice run cache (architecture section 4): an accepted run's output, keyed by a SHA-256 of
everything that run read. The key's inputs are the rendered deck text and its name; the contents
of every file the deck names in .include / .lib lines (and source / osdi / pre_osdi commands of
its control blocks), recursively, each path relative to the folder of the file that names it, as
ngspice resolves it; the run folder's .spiceinit, line by line, and the OSDI files it loads; and
ngspice's `--version` output, read once a process. A named file that does not exist is an error.

An entry is build/cache/spice/<key[:2]>/<key>/entry.json under the project root (the folder
$DUTY_DRIFT_CACHE instead when set): ngspice's standard output (the log), its messages (standard
error), the user and wall seconds of the run that made it and the key's inputs. It is written
into a temporary folder beside the entry and moved into place in one rename, so that a failed
or interrupted write leaves no entry. A garbled entry is an error naming it: never a hit, never
a silent rerun.

A characterisation session's entry also holds its measurements (`results`, the values that the
measurement code read from the run's waveform files), keyed with a hash of that code besides
the run's inputs (characterise.run_measured): a hit returns the stored measurements, and a
change of the deck, a named file, ngspice or the measurement code misses."""
from __future__ import annotations

import datetime
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import kit as kitmod

FORMAT = 1
ENTRY_FILE = "entry.json"
ENV = "DUTY_DRIFT_CACHE"


class CacheError(Exception):
    pass


@dataclass
class Entry:
    folder: Path
    log: str
    messages: str
    user_s: float
    wall_s: float
    made_at: str          # UTC time of the run that made the entry
    results: object = None   # a characterisation session's measurements (JSON), else None


def cache_root() -> Path:
    """The cache's folder: $DUTY_DRIFT_CACHE when set, else build/cache/spice of the project."""
    env = os.environ.get(ENV)
    return Path(env) if env else kitmod.ROOT / "build" / "cache" / "spice"


def entry_folder(key: str) -> Path:
    return cache_root() / key[:2] / key


# ngspice's --version output per executable, read once a process.
_VERSIONS: dict[str, str] = {}


def ngspice_version(exe: str | None) -> str | None:
    """ngspice's `--version` output (stripped). With exe None (ngspice not on PATH), the one
    version read earlier in this process, or None when none was read."""
    if exe is None:
        seen = set(_VERSIONS.values())
        if len(seen) > 1:
            raise CacheError("ngspice is not on PATH and this process read more than one "
                             f"ngspice version ({len(seen)}); the cache key is ambiguous")
        return seen.pop() if seen else None
    if exe not in _VERSIONS:
        proc = subprocess.run([exe, "--version"], text=True, stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, stdin=subprocess.DEVNULL)
        text = proc.stdout.strip()
        if proc.returncode != 0 or not re.search(r"ngspice-\S+", text):
            raise CacheError(f"{exe} --version exited {proc.returncode} without an "
                             f"'ngspice-<version>' line: {(text or proc.stderr.strip())[:200]!r}")
        _VERSIONS[exe] = text
    return _VERSIONS[exe]


def _sha256_bytes(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def _sha256_file(path: Path) -> str:
    digest = hashlib.sha256()
    with open(path, "rb") as fh:
        for block in iter(lambda: fh.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


TOKEN = re.compile(r'"([^"]*)"|\'([^\']*)\'|(\S+)')
INCLUDE = re.compile(r"^\.inc\w*$", re.I)         # ngspice takes any .inc... as .include
CONTROL_FILE_COMMANDS = ("source", "osdi", "pre_osdi")


def _tokens(text: str) -> list[str]:
    return [next(g for g in m.groups() if g is not None) for m in TOKEN.finditer(text)]


class _Scan:
    """The files a deck names, in the order ngspice meets them, each once."""

    def __init__(self):
        self.files: list[dict] = []
        self._recorded: set[tuple] = set()
        self._scanned: set[str] = set()
        self._sha256: dict[str, str] = {}

    def _name(self, where: str, line_no: int, name: str, folder: Path, kind: str,
              section: str | None = None) -> Path:
        path = Path(os.path.abspath(folder / Path(name).expanduser()))
        if not path.is_file():
            raise CacheError(f"{where} line {line_no}: {kind} names {name!r}, and there is no "
                             f"file {path}")
        if str(path) not in self._sha256:
            self._sha256[str(path)] = _sha256_file(path)
        record = {"file": str(path), "as": kind, "sha256": self._sha256[str(path)]}
        if section is not None:
            record["section"] = section.lower()      # ngspice's section names are not cased
        ident = (record["file"], kind, record.get("section"))
        if ident not in self._recorded:
            self._recorded.add(ident)
            self.files.append(record)
        return path

    def text(self, text: str, where: str, folder: Path, title: bool, control: bool) -> None:
        """Scan one file's lines. title: the first line is the title (a deck or a sourced
        file); control: every line is a control command (.spiceinit)."""
        in_control = control
        for k, raw in enumerate(text.splitlines()):
            if title and k == 0:
                continue
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if not in_control and line[:4].lower() not in (".inc", ".lib", ".con", ".end"):
                continue                              # an element, .param, .model ... line
            words = _tokens(line)
            head = words[0].lower()
            if not control and head == ".control":
                in_control = True
                continue
            if not control and head == ".endc":
                in_control = False
                continue
            if in_control:
                if head not in CONTROL_FILE_COMMANDS:
                    continue
                if len(words) < 2:
                    raise CacheError(f"{where} line {k + 1}: {head} names no file")
                # osdi and pre_osdi load every file the line names (ngspice 45)
                for name in (words[1:] if head != "source" else words[1:2]):
                    path = self._name(where, k + 1, name, folder, head)
                    if head == "source":
                        self.file(path, title=True)
                continue
            if INCLUDE.match(head):
                if len(words) < 2:
                    raise CacheError(f"{where} line {k + 1}: {words[0]} names no file")
                self.file(self._name(where, k + 1, words[1], folder, "include"), title=False)
            elif head == ".lib" and len(words) >= 3:         # .lib <file> <section>
                # ngspice reads the whole file (every section's .include), so all of it is scanned
                self.file(self._name(where, k + 1, words[1], folder, "lib", words[2]),
                          title=False)
            # .lib <section> (one word) opens a section of a library file: no file named

    def file(self, path: Path, title: bool) -> None:
        if str(path) in self._scanned:
            return
        self._scanned.add(str(path))
        self.text(path.read_text(encoding="utf-8", errors="replace"), str(path), path.parent,
                  title=title, control=False)


def key_inputs(folder: Path, deck_name: str, deck_text: str, spiceinit: str,
               version: str) -> dict:
    """What the key of a run in folder is made of (JSON values only)."""
    scan = _Scan()
    scan.text(deck_text, str(folder / deck_name), folder, title=True, control=False)
    scan.text(spiceinit, str(folder / ".spiceinit"), folder, title=False, control=True)
    return {"deck_name": deck_name,
            "deck_sha256": _sha256_bytes(deck_text.encode("utf-8")),
            "spiceinit": spiceinit,
            "files": scan.files,
            "ngspice_version": version}


def key_of(inputs: dict) -> str:
    return _sha256_bytes(json.dumps(inputs, sort_keys=True, separators=(",", ":"))
                         .encode("utf-8"))


def lookup(key: str, inputs: dict) -> Entry | None:
    """The entry of key, or None when there is none. A garbled entry (unreadable, truncated,
    a field missing or of the wrong kind, other inputs than the key's) is a CacheError."""
    folder = entry_folder(key)
    if not folder.exists():
        return None
    path = folder / ENTRY_FILE
    try:
        record = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise CacheError(f"cache entry {folder}: unreadable {ENTRY_FILE} ({err}); remove the "
                         "entry to run the deck again") from None
    if not isinstance(record, dict):
        raise CacheError(f"cache entry {folder}: {ENTRY_FILE} is not a JSON object")
    for field, kinds in (("format", (int,)), ("key", (str,)), ("inputs", (dict,)),
                         ("log", (str,)), ("messages", (str,)), ("user_s", (int, float)),
                         ("wall_s", (int, float))):
        if not isinstance(record.get(field), kinds) or isinstance(record.get(field), bool):
            raise CacheError(f"cache entry {folder}: field {field!r} is missing or not "
                             f"{'/'.join(k.__name__ for k in kinds)}")
    if record["format"] != FORMAT:
        raise CacheError(f"cache entry {folder}: format {record['format']}, not {FORMAT}")
    if record["key"] != key or record["inputs"] != inputs:
        raise CacheError(f"cache entry {folder}: its key or inputs are not those it is filed "
                         "under")
    for field in ("user_s", "wall_s"):
        if not (math.isfinite(record[field]) and record[field] >= 0):
            raise CacheError(f"cache entry {folder}: {field} = {record[field]}")
    if not isinstance(record.get("made_at"), str) or not record["made_at"]:
        raise CacheError(f"cache entry {folder}: field 'made_at' is missing or not str")
    results = record.get("results")
    if "results" in record and not isinstance(results, (dict, list)):
        raise CacheError(f"cache entry {folder}: field 'results' is not a JSON object or list")
    return Entry(folder, record["log"], record["messages"], float(record["user_s"]),
                 float(record["wall_s"]), record["made_at"], results)


def store(key: str, inputs: dict, log: str, messages: str, user_s: float, wall_s: float,
          run_folder: Path, results: dict | list | None = None) -> Path:
    """Write the entry of an accepted run (with its measurements, if given): into a temporary
    folder beside it, then one rename. Whatever stops the write removes the temporary folder; a
    lookup reads only <key>/."""
    folder = entry_folder(key)
    folder.parent.mkdir(parents=True, exist_ok=True)
    record = {"format": FORMAT, "key": key, "inputs": inputs, "log": log, "messages": messages,
              "user_s": user_s, "wall_s": wall_s, "made_in": str(run_folder),
              "made_at": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")}
    if results is not None:
        record["results"] = results
    tmp = Path(tempfile.mkdtemp(prefix=f".tmp-{key}-", dir=folder.parent))
    try:
        os.chmod(tmp, 0o755)                    # mkdtemp makes it 0700; an entry is for all
        with open(tmp / ENTRY_FILE, "w", encoding="utf-8") as fh:
            json.dump(record, fh, indent=1)
            fh.flush()
            os.fsync(fh.fileno())
        try:
            os.replace(tmp, folder)
        except OSError:
            if not (folder / ENTRY_FILE).is_file():
                raise
            # another process stored this key since the lookup: its entry stays
    finally:
        if tmp.exists():
            shutil.rmtree(tmp)
    return folder
