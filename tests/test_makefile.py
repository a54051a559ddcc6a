"""Exit status of make signoff"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("config, verdict", [
    ("tests/cases/unreadable.toml", "SIGNOFF ERROR"),
    ("tests/cases/missing_layout.toml", "SIGNOFF FAIL"),
])
def test_make_signoff_fails_with_signoff_run(tmp_path, config, verdict):
    print(f"running make signoff on {config}, which signoff run ends in {verdict}")
    assert shutil.which("signoff"), "the signoff command is not on PATH"
    log = tmp_path / "signoff.log"
    result = subprocess.run(["make", "--no-print-directory", "-o", "lib", "signoff", f"CONFIG={config}",
                             f"SIGNOFF_LOG={log}"], cwd=ROOT, capture_output=True, text=True)
    print(f"  make exited with {result.returncode}")
    assert result.returncode != 0, result.stdout + result.stderr
    assert log.read_text().splitlines()[-1].startswith(verdict), log.read_text()
