"""Running decks in parallel"""

import os
import subprocess
import time
from collections import deque
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path
from typing import Callable

from gisel.characterise import deck as decks
from gisel.characterise import parse
from gisel.tech import GiselError


def run_one(job: tuple[decks.Deck, dict[str, list[str]], str]) -> tuple[dict, float]:
    """Run one deck in its own folder and return its parsed runs and its time in seconds."""
    deck, expected, root = job
    folder = Path(root) / deck.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / decks.RESULTS).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck.render())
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


def run(jobs: list[tuple], root: Path, workers: int,
        follow: Callable[[int, dict, float], list[tuple]] | None = None) -> list[dict]:
    """Run every deck on `workers` processes, printing a line as each one ends, and return their runs in order.

    `follow` is called with the index, runs and seconds of each deck as it ends, and may return more decks; they
    run next, ahead of the decks still waiting, and their runs follow the others' in the order in which they were
    returned.
    """
    jobs = list(jobs)
    if not jobs:
        return []
    found: list[dict] = [{} for _ in jobs]
    waiting = deque(range(len(jobs)))
    with ProcessPoolExecutor(max_workers=max(1, workers)) as executor:
        futures = {}

        # keep one deck per worker in flight, so that later decks can still go ahead of the waiting ones
        def fill():
            while waiting and len(futures) < max(1, workers):
                index = waiting.popleft()
                deck, expected = jobs[index]
                futures[executor.submit(run_one, (deck, expected, str(root)))] = index

        fill()
        done = 0
        while futures:
            finished = next(as_completed(futures))
            index = futures.pop(finished)
            try:
                runs, seconds = finished.result()
                found[index] = runs
                done += 1
                deck = jobs[index][0]
                print(f"  {deck.corner.name} {deck.cell} {deck.label}: {deck.summary(runs)} in {seconds:.1f} s "
                      f"({done} of {len(jobs)} decks)", flush=True)
                more = follow(index, runs, seconds) if follow else []
            except Exception:
                executor.shutdown(cancel_futures=True)
                raise
            for item in more:
                jobs.append(item)
                found.append({})
            waiting.extendleft(reversed(range(len(jobs) - len(more), len(jobs))))
            fill()
    return found
