"""Characterisation corners"""

import re
from dataclasses import dataclass

from gisel.tech import GiselError

PROCESSES = ("tt", "ff", "ss", "sf", "fs")

# supply range of the thick-oxide devices, and temperature range of the kit's models
VDD_RANGE = (1.62, 5.5)
TEMP_RANGE = (-40.0, 125.0)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corner_name(process: str, vdd: float, temp: float) -> str:
    """Name a corner the way the kit names its Liberty files, such as tt_027C_3v00 or ff_n40C_3v30."""
    degrees = round(temp)
    volts = f"{vdd:.2f}".replace(".", "v")
    if degrees < 0:
        return f"{process}_n{-degrees:02d}C_{volts}"
    return f"{process}_{degrees:03d}C_{volts}"


SPEC_CORNERS = {
    corner.name: corner
    for corner in (
        Corner("ff_000C_3v30", "ff", 3.3, 0.0),
        Corner("tt_027C_3v00", "tt", 3.0, 27.0),
        Corner("ss_085C_2v70", "ss", 2.7, 85.0),
    )
}
TYPICAL = "tt_027C_3v00"


def parse(text: str) -> Corner:
    """Return a corner of the specification by name, or a user's corner given as process,vdd,temp."""
    text = text.strip()
    if text in SPEC_CORNERS:
        return SPEC_CORNERS[text]
    if "," not in text:
        raise GiselError(f"unknown corner '{text}'; give one of {', '.join(SPEC_CORNERS)} "
                         "or your own as process,vdd,temp (for example tt,3.3,25)")
    fields = [field.strip() for field in text.split(",")]
    if len(fields) != 3:
        raise GiselError(f"corner '{text}' must have three fields, process,vdd,temp")
    process, vdd_text, temp_text = fields
    if process not in PROCESSES:
        raise GiselError(f"corner '{text}': process '{process}' is not one of {', '.join(PROCESSES)}")
    number = r"[+-]?\d+(\.\d*)?"
    if not re.fullmatch(number, vdd_text) or not re.fullmatch(number, temp_text):
        raise GiselError(f"corner '{text}': supply and temperature must be plain numbers in V and C")
    vdd, temp = float(vdd_text), float(temp_text)
    if not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        raise GiselError(f"corner '{text}': supply {vdd} V lies outside {VDD_RANGE[0]} to {VDD_RANGE[1]} V")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise GiselError(f"corner '{text}': temperature {temp} C lies outside {TEMP_RANGE[0]:g} to "
                         f"{TEMP_RANGE[1]:g} C")
    # refuse what the name cannot tell apart, so that two corners never share a Liberty file
    if temp != round(temp) or abs(vdd * 100 - round(vdd * 100)) > 1e-6:
        raise GiselError(f"corner '{text}': give the temperature in whole degrees and the supply in steps of 10 mV")
    return Corner(corner_name(process, vdd, temp), process, vdd, temp)
