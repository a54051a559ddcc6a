"""Own characterisation of the cells"""

import argparse
import os
import sys
import time
from pathlib import Path

from gisel import cells, corners, tech
from gisel import grid as grids
from gisel.characterise import flow
from gisel.tech import GiselError
from gisel.views import liberty


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="gisel characterise",
                                     description="write Liberty files from ngspice runs on the extracted cells")
    parser.add_argument("--corner", action="append", required=True,
                        help="a corner of the specification by name, or process,vdd,temp such as tt,3.3,25 "
                             "(repeat for several)")
    parser.add_argument("--cells", nargs="*", default=list(cells.CELLS), help="cells to characterise (default: all)")
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--out", default="build/lib", help="folder for the Liberty files (default: build/lib)")
    parser.add_argument("--work", default="build/characterise", help="folder for the decks and their logs")
    parser.add_argument("--models", default="build/models",
                        help="folder for the model include of each process (default: build/models)")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1,
                        help="ngspice processes at once (default: the core count)")
    parser.add_argument("--pdk", default=None, help="process kit (default: $PDK, else sky130A)")
    parser.add_argument("--slews", nargs="+", type=float, default=list(grids.SLEWS_NS),
                        help="input slew index in ns, at least two rising values (default: the library's)")
    parser.add_argument("--loads", nargs="+", type=float, default=list(grids.LOADS_FF),
                        help="load index in fF per unit of drive, at least two rising values (default: the library's)")
    args = parser.parse_args(argv)

    # check every request before the first run
    try:
        tech.check_kit(args.pdk)
        chosen = [corners.parse(text) for text in args.corner]
        named = [corner.name for corner in chosen]
        repeated = sorted({name for name in named if named.count(name) > 1})
        if repeated:
            raise GiselError(f"corner {', '.join(repeated)} given more than once")
        plans = [cells.get(name) for name in args.cells]
        if args.workers < 1:
            raise GiselError(f"--workers {args.workers} must be at least 1")
        grids.grid(1, tuple(args.slews), tuple(args.loads))
    except GiselError as error:
        print(f"gisel: error: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        libraries = flow.characterise(plans, chosen, Path(args.extracted), Path(args.work), args.workers,
                                      Path(args.models), tuple(args.slews), tuple(args.loads))
    except GiselError as error:
        print(f"gisel: error: {error}", file=sys.stderr)
        return 1
    for library in libraries:
        path = out / f"{liberty.library_name(library.corner.name)}.lib"
        path.write_text(liberty.write(library))
        print(f"wrote {path}", flush=True)
    print(f"characterised {len(libraries)} corners in {time.monotonic() - start:.0f} s", flush=True)
    return 0
