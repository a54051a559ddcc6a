"""Listed misses"""

import tomllib
from pathlib import Path

import pytest

MISSES = Path(__file__).with_name("misses.toml")
FIELDS = ("case", "run", "seen", "reason")
LISTED = pytest.StashKey[list]()
OUTCOMES = pytest.StashKey[dict]()
FIGURES = pytest.StashKey[list]()


def load_misses() -> list[dict]:
    """Read the listed misses, refusing a missing file or a garbled entry."""
    if not MISSES.is_file():
        raise pytest.UsageError(f"{MISSES} is missing")
    try:
        data = tomllib.loads(MISSES.read_text())
    except tomllib.TOMLDecodeError as error:
        raise pytest.UsageError(f"{MISSES.name}: {error}") from error
    if set(data) - {"miss"}:
        raise pytest.UsageError(f"{MISSES.name}: unknown keys {', '.join(sorted(set(data) - {'miss'}))}")
    entries = data.get("miss", [])
    for number, entry in enumerate(entries, 1):
        if set(entry) != set(FIELDS) or not all(isinstance(entry[key], str) and entry[key].strip() for key in FIELDS):
            raise pytest.UsageError(f"{MISSES.name}: miss {number} needs exactly {', '.join(FIELDS)}, each a "
                                    "non-empty string")
    return entries


def pytest_addoption(parser):
    parser.addoption("--signoff-figures", action="store_true",
                     help="run only the tests that read the figures of the last sign-off run")


def pytest_configure(config):
    config.addinivalue_line("markers", "signoff_figures: reads the figures of the last sign-off run")
    config.stash[LISTED] = load_misses()
    config.stash[OUTCOMES] = {}
    config.stash[FIGURES] = []


@pytest.fixture
def summary(request):
    """A list whose lines are printed at the end of the run, for figures that CI must show."""
    return request.config.stash[FIGURES]


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(session, config, items):
    # tests of the sign-off run's figures run only after it, in a run of their own
    wanted = config.getoption("--signoff-figures")
    kept = [item for item in items if (item.get_closest_marker("signoff_figures") is not None) == wanted]
    if len(kept) != len(items):
        config.hook.pytest_deselected(items=[item for item in items if item not in kept])
        items[:] = kept

    root = config.rootpath
    listed = {entry["case"]: entry for entry in config.stash[LISTED] if entry["run"] == "pytest"}
    collected = {item.nodeid: item for item in items}
    files = {nodeid.split("::")[0] for nodeid in collected}

    # files named down to a test on the command line are not collected whole
    narrowed = set()
    for argument in config.args:
        if "::" in argument:
            path = (config.invocation_params.dir / argument.split("::")[0]).resolve()
            narrowed.add(path.relative_to(root).as_posix() if path.is_relative_to(root) else str(path))

    # mark listed tests, and refuse listed cases that do not exist
    missing = []
    for case, entry in listed.items():
        path = case.split("::")[0]
        if case in collected:
            collected[case].add_marker(pytest.mark.xfail(reason=entry["reason"], strict=False))
        elif not (root / path).is_file() or (path in files and path not in narrowed):
            missing.append(case)
    missing += [entry["case"] for entry in config.stash[LISTED]
                if entry["run"] != "pytest" and not (root / entry["case"]).exists()]
    if missing:
        raise pytest.UsageError(f"{MISSES.name} lists cases that do not exist: {', '.join(missing)}")


@pytest.hookimpl(wrapper=True)
def pytest_runtest_makereport(item, call):
    report = yield
    if report.when == "call" or report.outcome != "passed":
        expected = hasattr(report, "wasxfail") and report.skipped
        item.config.stash[OUTCOMES][item.nodeid] = "xfailed" if expected else report.outcome
    return report


def pytest_terminal_summary(terminalreporter, config):
    figures = config.stash.get(FIGURES, [])
    if figures:
        terminalreporter.write_sep("-", "figures")
        for line in figures:
            terminalreporter.write_line(line)
    listed = config.stash.get(LISTED, [])
    terminalreporter.write_sep("-", f"listed misses: {len(listed)}")
    outcomes = config.stash.get(OUTCOMES, {})
    for entry in listed:
        outcome = outcomes.get(entry["case"], "not run here") if entry["run"] == "pytest" else entry["run"]
        terminalreporter.write_line(f"{entry['case']} ({outcome})")
        terminalreporter.write_line(f"    seen: {entry['seen']}")
        terminalreporter.write_line(f"    reason: {entry['reason']}")
