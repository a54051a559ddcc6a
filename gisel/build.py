"""Build every view of the library"""

import argparse
import sys
from pathlib import Path

from gisel import cells, tech
from gisel.tech import GiselError
from gisel.views import lef, spice, techlef


def render(names: list[str]) -> dict[str, str]:
    """Every view as relative path and text, made in memory so that a refused cell writes nothing."""
    views = {}
    plans = [cells.get(name) for name in names]
    for plan in plans:
        print(f"drawing {plan.name}", flush=True)
        canvas = plan.layout()
        views[f"lef/{plan.name}.lef"] = lef.macro(plan, canvas)
        views[f"spice/{plan.name}.spice"] = spice.schematic(plan)
        views[f"gds/{plan.name}.gds"] = canvas.component
    views["lef/gisel_tech.lef"] = techlef.tech_lef()
    views["lef/gisel_site.lef"] = techlef.site_lef()
    views["flow/tracks.tcl"] = techlef.tracks_tcl()
    return views


def write(views: dict, out: Path, gds: bool) -> None:
    for relative, view in views.items():
        path = out / relative
        if relative.startswith("gds/"):
            if not gds:
                continue
            path.parent.mkdir(parents=True, exist_ok=True)
            view.write_gds(path, with_metadata=False)
        else:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(view)
        print(f"wrote {path}", flush=True)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="gisel build", description="write every view of the cells")
    parser.add_argument("--out", default="build", help="folder to write into (default: build)")
    parser.add_argument("--cells", nargs="*", default=list(cells.CELLS), help="cells to build (default: all)")
    parser.add_argument("--pdk", default=None, help="process kit (default: $PDK, else sky130A)")
    parser.add_argument("--no-gds", action="store_true", help="write the text views only")
    args = parser.parse_args(argv)
    try:
        tech.check_kit(args.pdk)
        views = render(args.cells)
    except GiselError as error:
        print(f"gisel: error: {error}", file=sys.stderr)
        return 2
    write(views, Path(args.out), gds=not args.no_gds)
    return 0
