"""Boolean functions of the cells, their arcs and their side states."""

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class LogicError(Exception):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|()01]))")


@dataclass(frozen=True)
class Expression:
    """A parsed expression: ('var', name), ('const', bit), ('not', e), ('and', a, b) or ('or', a, b)."""

    tree: tuple
    text: str

    def value(self, levels):
        return _evaluate(self.tree, levels)

    def names(self):
        return sorted(_names(self.tree))

    def verilog(self):
        return _verilog(self.tree)


def parse(text):
    tokens = []
    position = 0
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = _TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read '{text}' at '{text[position:]}'")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()

    def expression(i):
        left, i = term(i)
        while i < len(tokens) and tokens[i] == "|":
            right, i = term(i + 1)
            left = ("or", left, right)
        return left, i

    def term(i):
        left, i = factor(i)
        while i < len(tokens) and tokens[i] == "&":
            right, i = factor(i + 1)
            left = ("and", left, right)
        return left, i

    def factor(i):
        if i >= len(tokens):
            raise LogicError(f"'{text}' ends too early")
        token = tokens[i]
        if token == "!":
            inner, i = factor(i + 1)
            return ("not", inner), i
        if token == "(":
            inner, i = expression(i + 1)
            if i >= len(tokens) or tokens[i] != ")":
                raise LogicError(f"'{text}' lacks a ')'")
            return inner, i + 1
        if token in ("0", "1"):
            return ("const", int(token)), i + 1
        if token in ("&", "|", ")"):
            raise LogicError(f"'{text}' has '{token}' where a name belongs")
        return ("var", token), i + 1

    if not tokens:
        raise LogicError("an empty expression")
    tree, end = expression(0)
    if end != len(tokens):
        raise LogicError(f"'{text}' has more after '{tokens[end - 1]}'")
    return Expression(tree, text)


def _evaluate(tree, levels):
    kind = tree[0]
    if kind == "var":
        if tree[1] not in levels:
            raise LogicError(f"no level for {tree[1]}")
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - _evaluate(tree[1], levels)
    if kind == "and":
        return _evaluate(tree[1], levels) & _evaluate(tree[2], levels)
    return _evaluate(tree[1], levels) | _evaluate(tree[2], levels)


def _names(tree):
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(_names(part) for part in tree[1:]))


def _verilog(tree):
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{_verilog(tree[1])}"
    operator = " & " if kind == "and" else " | "
    return f"({_verilog(tree[1])}{operator}{_verilog(tree[2])})"


@dataclass
class Arc:
    """Output `output` follows input `pin` with the given sense, under each of `states`."""

    pin: str
    output: str
    positive: bool
    states: list  # each a dict of the other inputs' levels


@dataclass
class Function:
    name: str
    inputs: list
    outputs: dict  # output -> Expression
    legal: Expression = None
    pairs: list = field(default_factory=list)  # dual-rail input pairs, for the Verilog model

    def is_legal(self, levels):
        return self.legal is None or self.legal.value(levels) == 1

    def static_states(self):
        """Every legal assignment of the inputs."""
        states = []
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            levels = dict(zip(self.inputs, bits))
            if self.is_legal(levels):
                states.append(levels)
        return states

    def arcs(self):
        found = []
        for output, expression in self.outputs.items():
            for pin in self.inputs:
                if pin not in expression.names():
                    continue
                others = [name for name in self.inputs if name != pin]
                senses, states = set(), []
                for bits in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, bits))
                    low, high = {**side, pin: 0}, {**side, pin: 1}
                    if not (self.is_legal(low) and self.is_legal(high)):
                        continue
                    before, after = expression.value(low), expression.value(high)
                    if before == after:
                        continue
                    senses.add(after == 1)
                    states.append(side)
                if not states:
                    continue
                if len(senses) != 1:
                    raise LogicError(f"{self.name}: {output} is not unate in {pin}")
                found.append(Arc(pin, output, senses.pop(), states))
        return found


def load(path):
    """The functions of cells/library.toml, by function name (inv_4, tap, ...)."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LogicError(f"{path}: {error}") from error
    functions = {}
    for name, entry in table.items():
        unknown = set(entry) - {"inputs", "outputs", "legal", "pairs"}
        if unknown:
            raise LogicError(f"{path}: {name}: unknown keys {sorted(unknown)}")
        texts = list(entry.get("outputs", {}).values()) + ([entry["legal"]] if "legal" in entry else [])
        for text in texts:
            # a bare 1 or 0 reads as a TOML integer, which the expression reader never sees
            if not isinstance(text, str):
                raise LogicError(f"{path}: {name}: {text!r} is not a quoted expression")
        inputs = list(entry.get("inputs", []))
        outputs = {pin: parse(text) for pin, text in entry.get("outputs", {}).items()}
        legal = parse(entry["legal"]) if "legal" in entry else None
        for expression in list(outputs.values()) + ([legal] if legal else []):
            stray = set(expression.names()) - set(inputs)
            if stray:
                raise LogicError(f"{path}: {name}: '{expression.text}' names {sorted(stray)}, which are not inputs")
        functions[name] = Function(name, inputs, outputs, legal, [list(pair) for pair in entry.get("pairs", [])])
    return functions
