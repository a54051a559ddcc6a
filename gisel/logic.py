"""Cell functions and their timing arcs"""

import itertools
import re
from dataclasses import dataclass

from gisel.tech import GiselError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*|[01](?![A-Za-z0-9_]))|([!&|^()])|(\S))")


def tokens(function: str) -> list[str]:
    found = []
    for match in TOKEN.finditer(function):
        name, operator, stray = match.groups()
        if stray:
            raise GiselError(f"function '{function}': unexpected '{stray}'")
        found.append(name or operator)
    return found


class Expression:
    """A Liberty function (!, &, |, ^ and parentheses), parsed once and evaluated on input states."""

    def __init__(self, function: str):
        self.function = function
        self.tokens = tokens(function)
        self.position = 0
        self.tree = self.parse_or()
        if self.position != len(self.tokens):
            raise GiselError(f"function '{function}': unexpected '{self.tokens[self.position]}'")

    def peek(self) -> str | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self) -> str:
        token = self.peek()
        if token is None:
            raise GiselError(f"function '{self.function}' ends early")
        self.position += 1
        return token

    # Liberty binds ^ tighter than &, and & tighter than |
    def parse_or(self):
        return self.parse_binary("|", self.parse_and)

    def parse_and(self):
        return self.parse_binary("&", self.parse_xor)

    def parse_xor(self):
        return self.parse_binary("^", self.parse_not)

    def parse_binary(self, operator: str, operand):
        node = operand()
        while self.peek() == operator:
            self.take()
            node = (operator, node, operand())
        return node

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return ("!", self.parse_not())
        token = self.take()
        if token == "(":
            node = self.parse_or()
            if self.take() != ")":
                raise GiselError(f"function '{self.function}': unbalanced parentheses")
            return node
        if token in "&|^)":
            raise GiselError(f"function '{self.function}': unexpected '{token}'")
        if token in ("0", "1"):
            return ("constant", int(token))
        return ("pin", token)

    def pins(self) -> list[str]:
        return sorted({token for token in self.tokens if token not in "!&|^()01"})

    def __call__(self, state: dict[str, int]) -> int:
        return evaluate(self.tree, state)


def evaluate(node, state: dict[str, int]) -> int:
    kind = node[0]
    if kind == "constant":
        return node[1]
    if kind == "pin":
        if node[1] not in state:
            raise GiselError(f"no value for pin {node[1]}")
        return state[node[1]]
    if kind == "!":
        return 1 - evaluate(node[1], state)
    left, right = evaluate(node[1], state), evaluate(node[2], state)
    if kind == "&":
        return left & right
    if kind == "|":
        return left | right
    return left ^ right


@dataclass(frozen=True)
class Arc:
    """A timing arc from an input pin to an output pin, with every side state that lets it switch."""

    related: str
    pin: str
    sense: str
    states: tuple[tuple[tuple[str, int], ...], ...]

    def output_edge(self, state: tuple[tuple[str, int], ...], input_edge: str, function: Expression) -> str:
        """The output edge ('rise' or 'fall') that follows `input_edge` of the related pin in `state`."""
        values = dict(state)
        values[self.related] = 1 if input_edge == "rise" else 0
        return "rise" if function(values) else "fall"


def states(pins: list[str]) -> list[dict[str, int]]:
    """Every input state, in binary order with the first pin most significant."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def arcs(functions: dict[str, str], inputs: list[str]) -> list[Arc]:
    """Every combinational arc of a cell, each with the side states that sensitise it."""
    found = []
    for pin, text in functions.items():
        function = Expression(text)
        unknown = set(function.pins()) - set(inputs)
        if unknown:
            raise GiselError(f"function of {pin} names {', '.join(sorted(unknown))}, which are no inputs")
        for related in inputs:
            side = [name for name in inputs if name != related]
            sensitising = []
            senses = set()
            for state in states(side):
                low = function({**state, related: 0})
                high = function({**state, related: 1})
                if low != high:
                    sensitising.append(tuple(sorted(state.items())))
                    senses.add("positive_unate" if high else "negative_unate")
            if sensitising:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                found.append(Arc(related, pin, sense, tuple(sensitising)))
    return found


def when(state: tuple[tuple[str, int], ...]) -> str:
    """A state as a Liberty condition such as A&!B; an empty state is an empty string."""
    return "&".join(name if value else f"!{name}" for name, value in state)
