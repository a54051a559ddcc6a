"""Reading the characteriser's ngspice results"""

import math
import re

from gisel.tech import GiselError

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
VALUE = re.compile(rf"^\s*(\S+)\s*=\s*(\S+)\s*$")
RUN = re.compile(r"^run\s+(\S+)\s*$")
DECK = re.compile(r"^deck\s+(.+)$")


def results(text: str, expected: dict[str, list[str]], source: str) -> dict[str, dict[str, float]]:
    """Figures of every run in a results file, refusing a missing run or figure, a bad number or a stray line.

    `expected` maps each run key to the figure names that the run must print.
    """
    lines = text.splitlines()
    if not lines or not DECK.match(lines[0]):
        raise GiselError(f"{source}: no deck line at the top, so ngspice did not start the control script")
    runs: dict[str, dict[str, float]] = {}
    current = None
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        run = RUN.match(line)
        if run:
            current = run.group(1)
            if current in runs:
                raise GiselError(f"{source}:{number}: run {current} appears twice")
            runs[current] = {}
            continue
        value = VALUE.match(line)
        if not value or current is None:
            raise GiselError(f"{source}:{number}: cannot read '{line.strip()}'")
        name, figure = value.groups()
        if not re.fullmatch(NUMBER, figure):
            raise GiselError(f"{source}:{number}: {name} is '{figure}', not a number")
        parsed = float(figure)
        if not math.isfinite(parsed):
            raise GiselError(f"{source}:{number}: {name} is not finite")
        if name in runs[current]:
            raise GiselError(f"{source}:{number}: {name} appears twice in run {current}")
        runs[current][name] = parsed

    # every run and figure must be there
    for key, names in expected.items():
        if key not in runs:
            raise GiselError(f"{source}: run {key} is missing, so ngspice stopped early or a measure failed")
        missing = [name for name in names if name not in runs[key]]
        if missing:
            raise GiselError(f"{source}: run {key} lacks {', '.join(missing)} (a failed measure)")
    extra = set(runs) - set(expected)
    if extra:
        raise GiselError(f"{source}: unexpected runs {', '.join(sorted(extra))}")
    return runs
