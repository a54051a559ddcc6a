"""Step control against a reference run"""

import math
from dataclasses import dataclass

from gisel.tech import GiselError

# a time may differ by 1 ps or 1 % of the reference, whichever is larger, and a charge by 2 %
TIME_S = 1e-12
TIME_SHARE = 0.01
CHARGE_SHARE = 0.02
KINDS = ("time", "charge")


@dataclass(frozen=True)
class Difference:
    """One figure of one run against its reference; `share` is the difference over its bound."""

    run: str
    figure: str
    kind: str
    value: float
    reference: float

    @property
    def bound(self) -> float:
        if self.kind == "time":
            return max(TIME_S, TIME_SHARE * abs(self.reference))
        return CHARGE_SHARE * abs(self.reference)

    @property
    def share(self) -> float:
        return abs(self.value - self.reference) / self.bound


def differences(runs: dict[str, dict[str, float]], reference: dict[str, dict[str, float]],
                kinds: dict[str, str]) -> list[Difference]:
    """Every figure named in `kinds` of every reference run, against the same figure of `runs`, largest share first.

    A run or figure missing from either side, a figure that is not finite and a charge whose reference is zero are
    refused, because none of them can be compared.
    """
    if not reference:
        raise GiselError("the reference holds no runs")
    unknown = sorted(set(kinds.values()) - set(KINDS))
    if unknown:
        raise GiselError(f"figure kinds {', '.join(unknown)} are neither time nor charge")
    extra = sorted(set(runs) - set(reference))
    if extra:
        raise GiselError(f"runs {', '.join(extra)} have no reference")
    found = []
    for key, figures in reference.items():
        if key not in runs:
            raise GiselError(f"run {key} of the reference is missing")
        for name, kind in kinds.items():
            if name not in figures or name not in runs[key]:
                raise GiselError(f"run {key} lacks {name} {'in the reference' if name not in figures else ''}".strip())
            value, expected = runs[key][name], figures[name]
            if not (math.isfinite(value) and math.isfinite(expected)):
                raise GiselError(f"run {key}: {name} is {value} against {expected}, not a number")
            if kind == "charge" and expected == 0:
                raise GiselError(f"run {key}: the reference {name} is zero, so no share of it bounds the charge")
            found.append(Difference(key, name, kind, value, expected))
    return sorted(found, key=lambda item: item.share, reverse=True)


def worst(found: list[Difference], kind: str) -> Difference:
    """The difference of `kind` with the largest share."""
    chosen = [item for item in found if item.kind == kind]
    if not chosen:
        raise GiselError(f"no figure of kind {kind} to compare")
    return max(chosen, key=lambda item: item.share)
