"""gisel command line"""

import sys

from gisel import build, characterise, datasheet
from gisel.views import verilog

COMMANDS = {"build": build.main, "characterise": characterise.main, "verilog": verilog.main,
            "datasheet": datasheet.main}


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: gisel {{{','.join(COMMANDS)}}} [options]", file=sys.stderr)
        return 2
    return COMMANDS[argv[0]](argv[1:])
