"""Every test input in tests/cases/ says in its first line what it is and which test uses it,
and that test reads it."""
import re
from pathlib import Path

import pytest

from tests.casefile import CASES, COMMENT

TESTS = Path(__file__).resolve().parent
FILES = sorted(p for p in CASES.rglob("*") if p.is_file())


def test_cases_folder_is_not_empty():
    assert FILES, "tests/cases/ holds no test input"


@pytest.mark.parametrize("path", FILES, ids=lambda p: str(p.relative_to(CASES)))
def test_first_line_says_what_it_is_and_which_test_uses_it(path):
    assert path.suffix in COMMENT, f"{path.name}: a case file is one of {sorted(COMMENT)}"
    first = path.read_text(encoding="utf-8").split("\n", 1)[0]
    assert first.startswith(COMMENT[path.suffix]), f"{path.name}: first line is not a comment"
    users = re.findall(r"tests/(test_\w+\.py)", first)
    assert users, f"{path.name}: first line names no test (tests/test_<name>.py)"
    rel = str(path.relative_to(CASES))
    for user in users:
        test_file = TESTS / user
        assert test_file.is_file(), f"{path.name}: names {user}, which does not exist"
        text = test_file.read_text(encoding="utf-8")
        # the test names the file, or the folder it reads the file from
        assert rel in text or str(Path(rel).parent) + "/" in text, \
            f"{user} does not read tests/cases/{rel}"
