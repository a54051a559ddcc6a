"""Sign-off verdict of a run log"""

import pytest

from gisel import verdict

BODY = "signoff 1.6c: gisel (cells, sky130); logs in build/signoff/gisel\nPASS  drc  7 of 7 items passed, 5 s\n"


def write(tmp_path, last):
    log = tmp_path / "signoff.log"
    log.write_text(BODY + last)
    return log


@pytest.mark.parametrize("last, status", [
    ("SIGNOFF PASS gisel (signed off)\n", 0),
    ("SIGNOFF OPEN gisel (not signed off): 9 passed; open: routed\n", 0),
    ("SIGNOFF PARTIAL gisel (not signed off): 6 passed\n", 1),
    ("SIGNOFF FAIL gisel (not signed off): 8 passed; failed: routed\n", 1),
    ("SIGNOFF ERROR gisel: the configuration can't be read\n", 1),
])
def test_verdicts(tmp_path, last, status):
    print(f"reading a log that ends in {last.split()[1]}")
    assert verdict.main([str(write(tmp_path, last))]) == status


@pytest.mark.parametrize("last", [
    "",
    "PASS  abutment 1 of 1 items passed\n",
    "SIGNOFF PASSED gisel\n",
    "SIGNOFF OPEN gisel\nTraceback (most recent call last):\n",
])
def test_garbled_logs_fail(tmp_path, last):
    print(f"reading a log that ends in {last[-30:]!r}")
    assert verdict.main([str(write(tmp_path, last))]) == 1


def test_missing_and_empty_logs_fail(tmp_path):
    print("reading a missing and an empty log")
    assert verdict.main([str(tmp_path / "missing.log")]) == 1
    empty = tmp_path / "empty.log"
    empty.write_text("")
    assert verdict.main([str(empty)]) == 1
    assert verdict.main([]) == 2
