from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def tokens(text: str) -> list[str]:
    out = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            break
        position = match.end()
        token = match.group(1) or match.group(2) or match.group(3)
        if token is None:
            continue
        if match.group(3) and token not in "!'&*|+^()":
            raise FunctionError(f"unexpected {token!r} in the function {text!r}")
        out.append(token)
    return out


class Parser:
    """Liberty function syntax: ! and ' for not, & * or juxtaposition for and, | + for or, ^ for xor."""

    def __init__(self, text: str):
        self.text = text
        self.items = tokens(text)
        self.position = 0

    def peek(self) -> str | None:
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self) -> str:
        token = self.peek()
        if token is None:
            raise FunctionError(f"the function {self.text!r} ends too early")
        self.position += 1
        return token

    def parse(self):
        if not self.items:
            raise FunctionError("the function is empty")
        node = self.either()
        if self.peek() is not None:
            raise FunctionError(f"unexpected {self.peek()!r} in the function {self.text!r}")
        return node

    def either(self):
        node = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.both()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.both())
        return node

    def both(self):
        node = self.negation()
        while self.peek() is not None and (self.peek() in ("&", "*", "!", "(") or self.peek()[0].isalnum() or self.peek()[0] == "_"):
            if self.peek() in ("&", "*"):
                self.take()
            node = ("and", node, self.negation())
        return node

    def negation(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.negation())
        node = self.primary()
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def primary(self):
        token = self.take()
        if token == "(":
            node = self.either()
            if self.take() != ")":
                raise FunctionError(f"unbalanced parentheses in the function {self.text!r}")
            return node
        if token in ("0", "1"):
            return ("const", token == "1")
        if token[0].isalpha() or token[0] == "_":
            return ("pin", token)
        raise FunctionError(f"unexpected {token!r} in the function {self.text!r}")


def parse(text: str):
    return Parser(text).parse()


def variables(node) -> set[str]:
    kind = node[0]
    if kind == "pin":
        return {node[1]}
    if kind == "const":
        return set()
    return set().union(*(variables(child) for child in node[1:]))


def evaluate(node, state: dict[str, bool]) -> bool:
    kind = node[0]
    if kind == "pin":
        if node[1] not in state:
            raise FunctionError(f"no value for {node[1]}")
        return state[node[1]]
    if kind == "const":
        return node[1]
    if kind == "not":
        return not evaluate(node[1], state)
    left, right = evaluate(node[1], state), evaluate(node[2], state)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def condition(state: dict[str, bool]) -> str:
    return "&".join(name if value else f"!{name}" for name, value in sorted(state.items()))


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    # side-input states that let the pin through, each with its sense: True for positive
    sides: tuple[tuple[tuple[tuple[str, bool], ...], bool], ...]

    @property
    def sense(self) -> str:
        senses = {positive for _, positive in self.sides}
        if senses == {True}:
            return "positive_unate"
        if senses == {False}:
            return "negative_unate"
        return "non_unate"


def states(inputs: list[str]) -> list[dict[str, bool]]:
    return [dict(zip(inputs, values)) for values in itertools.product((False, True), repeat=len(inputs))]


def arcs(inputs: list[str], functions: dict[str, str]) -> list[Arc]:
    found = []
    for output, text in functions.items():
        node = parse(text)
        unknown = variables(node) - set(inputs)
        if unknown:
            raise FunctionError(f"{output}'s function {text!r} reads {', '.join(sorted(unknown))}, which is no input")
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            sides = []
            for side in states(others):
                low = evaluate(node, {**side, pin: False})
                high = evaluate(node, {**side, pin: True})
                if low != high:
                    sides.append((tuple(sorted(side.items())), high))
            if sides:
                found.append(Arc(pin, output, tuple(sides)))
    return found
