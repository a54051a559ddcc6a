"""Local runs of the sign-off benches"""

import math
import os
import re
import subprocess
from pathlib import Path

from gisel.characterise.parse import NUMBER
from gisel.corners import Corner
from gisel.tech import GiselError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# the figures that each bench prints once, as sign-off reads them
FIGURES = {
    "carry2_lsb": ("errors", "delay_ns", "delay_clk_ns", "delay_en_ns"),
    "carry2_setup": ("margin_ps",),
    "carry2_offset": ("margin_mv", "correct", "margin_ideal_mv", "margin_tie_mv"),
    "carry2_chain": ("wrong", "ripple_ns", "done_ns", "low_ns", "en_v", "early"),
    "carry2_chain_driven": ("wrong", "ripple_ns", "done_ns", "low_ns", "en_v", "early"),
}

INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)
VALUE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")

# lines of an ngspice log that void a run
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|Undefined parameter|^Warning: .*limit|"
                   r"\.?meas(?:ure)?\s+\w+\s+\S+.*failed!", re.IGNORECASE)


def body(deck: Path) -> str:
    """A bench deck without its title line and its .end, as sign-off joins it to its own header."""
    if not deck.is_file():
        raise GiselError(f"no bench deck {deck}")
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise GiselError(f"{deck}: the first line must be the deck's title")
    kept = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue

        # an include of the project's own names a file beside the deck, as sign-off reads it
        include = INCLUDE.match(line)
        if include and not Path(include.group(2)).is_absolute():
            line = f"{include.group(1)}{(deck.parent / include.group(2)).resolve()}"
        kept.append(line)
    return "\n".join(kept)


def deck_text(deck: Path, cells: list[Path], corner: Corner, models: Path | None,
              parameters: dict[str, float] | None = None) -> str:
    """The whole deck of one run: models, corner, cells, the bench, and the corner's supply last, so that it wins."""
    lines = [f"* {deck.stem} at {corner.name}"]
    if models is not None:
        lines.append(f".include {models.resolve()}")
    lines += [".option seed=1", f".temp {corner.temp:g}"]
    for cell in cells:
        if not cell.is_file():
            raise GiselError(f"no cell netlist {cell}")
        lines.append(f".include {cell.resolve()}")
    lines.append(body(deck))
    lines += [f".param {name}={value:g}" for name, value in (parameters or {}).items()]
    lines += [f".param vdd={corner.vdd:g}", ".end"]
    return "\n".join(lines) + "\n"


def run(deck: Path, cells: list[Path], corner: Corner, models: Path | None, folder: Path,
        parameters: dict[str, float] | None = None) -> str:
    """Run one bench in its own folder with one thread, and return ngspice's output, refusing any error line."""
    folder.mkdir(parents=True, exist_ok=True)
    written = folder / f"{deck.stem}.sp"
    written.write_text(deck_text(deck, cells, corner, models, parameters))

    # ngspice starts two threads of its own unless its init file says otherwise
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", written.name], cwd=folder, capture_output=True, text=True,
                          env=environment)
    text = done.stdout + done.stderr
    (folder / f"{deck.stem}.log").write_text(text)
    if done.returncode != 0:
        raise GiselError(f"ngspice failed on {written} with status {done.returncode}; see {deck.stem}.log there")
    faults = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if faults:
        raise GiselError(f"{written}: {faults[0]}")
    return text


def figures(text: str, names: tuple[str, ...], source: str) -> dict[str, float]:
    """Each named figure of a bench's output, which must be printed exactly once as a finite number."""
    found: dict[str, list[str]] = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))
    result = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise GiselError(f"{source}: {name} is printed {len(values)} times, not once")
        if not re.fullmatch(NUMBER, values[0]) or not math.isfinite(float(values[0])):
            raise GiselError(f"{source}: {name} is '{values[0]}', not a number")
        result[name] = float(values[0])
    return result
