# Cell functions, arcs and side states

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


class FunctionError(ValueError):
    pass


@dataclass(frozen=True)
class Node:
    """One node of a parsed function: a pin, a constant, or an operator on its operands."""

    kind: str
    operands: tuple = ()
    name: str = ""

    def value(self, state):
        if self.kind == "pin":
            return state[self.name]
        if self.kind == "const":
            return int(self.name)
        values = [operand.value(state) for operand in self.operands]
        if self.kind == "not":
            return 1 - values[0]
        if self.kind == "and":
            return values[0] & values[1]
        if self.kind == "or":
            return values[0] | values[1]
        return values[0] ^ values[1]

    def pins(self):
        if self.kind == "pin":
            return {self.name}
        return set().union(*[operand.pins() for operand in self.operands]) if self.operands else set()

    def liberty(self):
        """The function in Liberty's syntax, every binary operation in parentheses."""
        if self.kind in ("pin", "const"):
            return self.name
        if self.kind == "not":
            return f"!{self.operands[0].liberty()}"
        symbol = {"and": "&", "or": "|", "xor": "^"}[self.kind]
        return f"({self.operands[0].liberty()}{symbol}{self.operands[1].liberty()})"


def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            found.append(("pin", name))
        elif constant:
            found.append(("const", constant))
        elif symbol and not symbol.isspace():
            found.append(("symbol", symbol))
    return found


def parse(text):
    """A function in the Verilog form that cells carry (~ ! & | ^ and parentheses)."""
    items = tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else (None, None)

    def take():
        nonlocal position
        if position >= len(items):
            raise FunctionError(f"the function {text!r} ends too soon")
        position += 1
        return items[position - 1]

    # precedence from low to high: | then ^ then &
    def binary(kinds, lower):
        def rule():
            left = lower()
            while peek() == ("symbol", kinds[0]):
                take()
                left = Node(kinds[1], (left, lower()))
            return left
        return rule

    def unary():
        kind, value = peek()
        if kind == "symbol" and value in "~!":
            take()
            return Node("not", (unary(),))
        if kind == "symbol" and value == "(":
            take()
            inner = either()
            if take() != ("symbol", ")"):
                raise FunctionError(f"unbalanced parentheses in {text!r}")
            return inner
        if kind in ("pin", "const"):
            take()
            return Node(kind, name=value)
        raise FunctionError(f"cannot read the function {text!r} at {value!r}")

    both = binary(("&", "and"), unary)
    exclusive = binary(("^", "xor"), both)
    either = binary(("|", "or"), exclusive)
    if not items:
        raise FunctionError("the function is empty")
    tree = either()
    if position != len(items):
        raise FunctionError(f"cannot read the function {text!r} past {items[position][1]!r}")
    return tree


def when(state):
    """A Liberty condition for a state of pins, such as A&!B."""
    return "&".join(name if level else f"!{name}" for name, level in state)


def states(names):
    """Every assignment of 0 and 1 to the pins, in binary order."""
    return [tuple(zip(names, levels)) for levels in itertools.product((0, 1), repeat=len(names))]


@dataclass(frozen=True)
class Sensitisation:
    """A side state in which the output follows the input, and how."""

    side: tuple
    sense: str


@dataclass(frozen=True)
class Arc:
    """An input-to-output arc: one plain timing group, or one per side state where the sense changes."""

    input: str
    output: str
    states: tuple
    conditional: bool

    @property
    def sense(self):
        return self.states[0].sense


def arcs(inputs, function):
    """Every arc of a combinational cell, from its function by output."""
    found = []
    for output, text in function.items():
        tree = parse(text)
        unknown = tree.pins() - set(inputs)
        if unknown:
            raise FunctionError(f"{output} = {text} names {', '.join(sorted(unknown))}, which is no input")
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            sensitised = []
            for side in states(others):
                low = tree.value(dict(side, **{pin: 0}))
                high = tree.value(dict(side, **{pin: 1}))
                if low != high:
                    sensitised.append(Sensitisation(side, "positive_unate" if high else "negative_unate"))
            if not sensitised:
                continue
            conditional = len({item.sense for item in sensitised}) > 1
            found.append(Arc(pin, output, tuple(sensitised), conditional))
    return found


def output_edge(sense, input_edge):
    """The output's edge for an input edge ("rise" or "fall") through an arc of a sense."""
    if sense == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"
