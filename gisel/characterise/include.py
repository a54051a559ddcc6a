"""Model include of the thick-oxide devices"""

import os
import re
from pathlib import Path

from gisel.tech import KIT, NFET, PFET, GiselError

DEVICES = (NFET, PFET)
COMBINED = Path("libs.tech") / "combined"
LIBRARY = "sky130.lib.spice"
MODELS_FET = "continuous/models_fet.spice"

# the files of a section that the two devices need: its parameter files and the global models
KEPT = re.compile(r"continuous/(?:parameters_(?:fet|res|cap)_\w+|models_global)\.spice")
NEEDED = ("parameters_fet", "parameters_res", "parameters_cap", "models_global")

# element letters that take no model, as long as their value is a number
PLAIN = "CR"


def kit_folder() -> Path:
    """The kit's combined model folder under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GiselError("PDK_ROOT is not set, so the kit's models cannot be found")
    folder = Path(root) / KIT / COMBINED
    if not (folder / LIBRARY).is_file():
        raise GiselError(f"no model library {folder / LIBRARY}")
    return folder


def read(path: Path) -> str:
    if not path.is_file():
        raise GiselError(f"the kit file {path} is missing")
    return path.read_text()


def section(text: str, process: str, source: Path) -> list[str]:
    """The lines of the `.lib process` section of the kit's library."""
    match = re.search(rf"^\.lib\s+{re.escape(process)}\s*\n(.*?)^\.endl\s+{re.escape(process)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise GiselError(f"{source} has no section '.lib {process}' closed by '.endl {process}'")
    return match.group(1).splitlines()


def subcircuit(text: str, name: str, source: Path) -> str:
    """One subcircuit, from its .subckt line to its own .ends line."""
    found = re.findall(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\s*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(found) != 1:
        raise GiselError(f"{source} holds {len(found)} subcircuits {name} closed by their .ends, not one")
    body = found[0]

    # a subcircuit cut at the wrong place would hold the start of the next one
    if len(re.findall(r"^\.subckt\b", body, re.MULTILINE | re.IGNORECASE)) != 1:
        raise GiselError(f"{source}: subcircuit {name} holds another .subckt before its .ends")
    return body


def include_text(process: str, folder: Path | None = None) -> str:
    """The parameter lines and files of the kit's `process` section and the two devices' subcircuits."""
    folder = folder or kit_folder()
    library = folder / LIBRARY
    lines = section(read(library), process, library)
    parameters = [line for line in lines if re.match(r"\.param\b", line, re.IGNORECASE)]
    included = re.findall(r"^\.include\s+\"?([^\"\s]+)\"?", "\n".join(lines), re.MULTILINE | re.IGNORECASE)
    if MODELS_FET not in included:
        raise GiselError(f"{library}: section {process} does not include {MODELS_FET}, the file whose subcircuits "
                         "are cut")
    kept = [name for name in included if KEPT.fullmatch(name)]
    missing = [part for part in NEEDED if not any(part in name for name in kept)]
    if missing or not parameters:
        raise GiselError(f"{library}: section {process} lacks {', '.join(missing) or 'its .param lines'}")

    # write the section's own lines, then each kept file, then the two devices
    parts = [f"* {KIT} models of the {process} section for {' and '.join(DEVICES)}, cut from {library}",
             *parameters]
    for name in kept:
        parts += [f"* {name}", read(folder / name)]
    models = read(folder / MODELS_FET)
    for device in DEVICES:
        parts += [f"* {device} from {MODELS_FET}", subcircuit(models, device, folder / MODELS_FET)]
    return "\n".join(parts) + "\n"


def path(process: str, out: Path) -> Path:
    return out / f"{KIT}_{process}.spice"


def write(process: str, out: Path, folder: Path | None = None) -> Path:
    """Write the include of `process` into `out`, leaving a file of the same text untouched."""
    text = include_text(process, folder)
    out.mkdir(parents=True, exist_ok=True)
    written = path(process, out)
    if not written.is_file() or written.read_text() != text:
        written.write_text(text)
    return written


def elements(text: str) -> list[list[str]]:
    """The element lines of a netlist, continuation lines joined, as token lists."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        line = line.split(";")[0].strip()
        if line and not line.startswith(("*", ".")):
            found.append(line.split())
    return found


def check_netlist(netlist: Path) -> None:
    """Refuse a netlist whose devices are not the two thick-oxide ones or its own subcircuits."""
    if not netlist.is_file():
        raise GiselError(f"no extracted netlist {netlist}; run make extract first")
    text = netlist.read_text()
    own = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}
    allowed = {device.lower() for device in DEVICES} | own
    for tokens in elements(text):
        name = tokens[0]
        letter = name[0].upper()
        if letter == "X":
            nodes = [token for token in tokens[1:] if "=" not in token]
            if not nodes or nodes[-1].lower() not in allowed:
                raise GiselError(f"{netlist}: {name} is a {nodes[-1] if nodes else 'nameless'} device, but the model "
                                 f"include holds only {' and '.join(DEVICES)}")
        elif letter in PLAIN:
            if len(tokens) < 4 or not re.fullmatch(r"[-+0-9.eE]+[a-zA-Z]*", tokens[3]):
                raise GiselError(f"{netlist}: {name} names a model or has no value, but the model include holds "
                                 f"only {' and '.join(DEVICES)}")
        else:
            raise GiselError(f"{netlist}: {name} is an element of kind {letter}, which the model include cannot "
                             "serve")
