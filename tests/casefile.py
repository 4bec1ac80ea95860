"""Test inputs that the project writes for its own tests live in tests/cases/; files taken from
elsewhere live in tests/fixtures/ with their source. Each case file's first line is a comment in
the file's own syntax saying what it is and which test uses it (tests/test_cases.py checks)."""
from __future__ import annotations

import tomllib
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"

# first-line comment marker by file suffix
COMMENT = {".toml": "#", ".txt": "#", ".sp": "*", ".lib": "/*", ".patch": "#"}


def case_path(rel: str) -> Path:
    """The path of tests/cases/<rel>; AssertionError if it is not there (a missing input fails)."""
    path = CASES / rel
    assert path.is_file(), f"test input tests/cases/{rel} is missing"
    return path


def case_text(rel: str) -> str:
    return case_path(rel).read_text(encoding="utf-8")


def case_toml(rel: str) -> dict:
    with open(case_path(rel), "rb") as fh:
        return tomllib.load(fh)
