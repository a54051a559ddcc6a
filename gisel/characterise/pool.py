"""Running decks in parallel"""

import os
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from gisel.characterise import deck as decks
from gisel.characterise import parse
from gisel.tech import GiselError


def run_one(job: tuple[decks.Deck, dict[str, list[str]], str]) -> tuple[dict, float]:
    """Run one deck in its own folder and return its parsed runs and its time in seconds."""
    deck, expected, root = job
    folder = Path(root) / deck.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / decks.RESULTS).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(decks.text(deck))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment).returncode
    seconds = time.monotonic() - start
    if status != 0:
        raise GiselError(f"ngspice failed on {folder / 'deck.sp'} with status {status}; see ngspice.log there")
    results = folder / decks.RESULTS
    if not results.is_file():
        raise GiselError(f"ngspice wrote no {results}; see ngspice.log there")
    return parse.results(results.read_text(), expected, str(results)), seconds


def run(jobs: list[tuple[decks.Deck, dict[str, list[str]]]], root: Path, workers: int) -> list[dict]:
    """Run every deck on `workers` processes, printing a line as each one ends, and return their runs in order."""
    if not jobs:
        return []
    payload = [(deck, expected, str(root)) for deck, expected in jobs]
    found: list[dict] = [{} for _ in jobs]
    with ProcessPoolExecutor(max_workers=max(1, workers)) as executor:
        futures = {executor.submit(run_one, item): index for index, item in enumerate(payload)}
        done = 0
        for future in as_completed(futures):
            index = futures[future]
            try:
                runs, seconds = future.result()
            except Exception:
                executor.shutdown(cancel_futures=True)
                raise
            found[index] = runs
            done += 1
            deck = jobs[index][0]
            count = len(deck.transients) or len(deck.states)
            kind = "transients" if deck.transients else "operating points"
            print(f"  {deck.corner.name} {deck.cell} {deck.label}: {count} {kind} in {seconds:.1f} s "
                  f"({done} of {len(jobs)} decks)", flush=True)
    return found

