"""Sign-off verdict of a run log"""

import re
import sys
from pathlib import Path

ACCEPTED = ("PASS", "OPEN")
VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR) ")


def verdict(log: Path) -> str:
    """The verdict on the log's last line; an unreadable log or a line with no verdict is an error."""
    if not log.is_file():
        raise ValueError(f"no sign-off log at {log}")
    lines = log.read_text(errors="replace").splitlines()
    if not lines:
        raise ValueError(f"{log} is empty")
    match = VERDICT.match(lines[-1])
    if not match:
        raise ValueError(f"the last line of {log} is no sign-off verdict: {lines[-1]!r}")
    return match.group(1)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m gisel.verdict LOG", file=sys.stderr)
        return 2
    try:
        result = verdict(Path(argv[0]))
    except ValueError as error:
        print(f"gisel: error: {error}", file=sys.stderr)
        return 1
    if result not in ACCEPTED:
        print(f"gisel: sign-off verdict is {result}", file=sys.stderr)
        return 1
    note = "signed off" if result == "PASS" else "not signed off: every failure is on signoff/pending"
    print(f"gisel: sign-off verdict is {result} ({note})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
