"""Logic of a cell: Liberty expressions, next state, sensitising states."""

import dataclasses
import functools
import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class ExpressionError(ValueError):
    pass


@functools.lru_cache(maxsize=None)
def parse(text):
    """A Liberty boolean expression as nested tuples: ("not", x), ("and", x, y), ("or", x, y), ("xor", x, y), name or 0/1."""
    tokens = [match.group(1) or match.group(2) or match.group(3) for match in TOKEN.finditer(text) if match.group(0).strip()]
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise ExpressionError(f"{text!r} ends early")
        position += 1
        return tokens[position - 1]

    def either():
        tree = exclusive()
        while peek() in ("|", "+"):
            take()
            tree = ("or", tree, exclusive())
        return tree

    def exclusive():
        tree = both()
        while peek() == "^":
            take()
            tree = ("xor", tree, both())
        return tree

    def both():
        tree = unary()
        while peek() in ("&", "*") or (peek() is not None and (peek() in ("!", "(") or re.match(r"\w", peek()))):
            if peek() in ("&", "*"):
                take()
            tree = ("and", tree, unary())
        return tree

    def unary():
        if peek() == "!":
            take()
            return ("not", unary())
        tree = primary()
        while peek() == "'":
            take()
            tree = ("not", tree)
        return tree

    def primary():
        token = take()
        if token == "(":
            tree = either()
            if take() != ")":
                raise ExpressionError(f"unbalanced parenthesis in {text!r}")
            return tree
        if token in ("0", "1"):
            return int(token)
        if token and re.fullmatch(r"[A-Za-z_]\w*", token):
            return token
        raise ExpressionError(f"cannot read {text!r} at {token!r}")

    tree = either()
    if position != len(tokens):
        raise ExpressionError(f"cannot read {text!r} past {tokens[position]!r}")
    return tree


def names(tree):
    if isinstance(tree, str):
        return {tree}
    if isinstance(tree, tuple):
        return set().union(*(names(part) for part in tree[1:]))
    return set()


def evaluate(text, levels):
    """0 or 1 for the expression at these levels."""
    return _value(parse(text), levels)


def _value(tree, levels):
    if isinstance(tree, int):
        return tree
    if isinstance(tree, str):
        if tree not in levels:
            raise ExpressionError(f"{tree} has no level")
        return int(levels[tree])
    operator, *parts = tree
    values = [_value(part, levels) for part in parts]
    if operator == "not":
        return 1 - values[0]
    if operator == "and":
        return values[0] & values[1]
    if operator == "or":
        return values[0] | values[1]
    return values[0] ^ values[1]


class Model:
    """The cell's outputs and stored bit for a dict of levels: every input, and IQ for a flip-flop."""

    def __init__(self, cell):
        self.cell, self.storage = cell, cell.storage

    def outputs(self, levels):
        return {pin: evaluate(function, levels) for pin, function in self.cell.outputs.items()}

    def cleared(self, levels):
        return bool(self.storage) and evaluate(self.storage.clear, levels) == 1

    def next_state(self, levels):
        return evaluate(self.storage.next_state, levels)

    def apply(self, levels, pin, level):
        """The levels after one input moves, with IQ updated as the flip-flop does."""
        after = dict(levels, **{pin: level})
        if self.storage:
            if self.cleared(after):
                after["IQ"] = 0
            elif pin == self.storage.clocked_on and levels[pin] == 0 and level == 1:
                after["IQ"] = self.next_state(levels)
        return after

    def vectors(self, pins, fixed=None):
        """Every assignment of pins, in counting order, merged over fixed."""
        for values in itertools.product((0, 1), repeat=len(pins)):
            yield dict(fixed or {}, **dict(zip(pins, values)))

    def sensitising(self, pin, output):
        """[(side levels, output level with pin low, with pin high)] where the pin moves the output."""
        others = [name for name in self.cell.inputs if name != pin]
        found = []
        for side in self.vectors(others):
            low, high = (evaluate(self.cell.outputs[output], dict(side, **{pin: level})) for level in (0, 1))
            if low != high:
                found.append((side, low, high))
        return found

    def sides(self, pin, output):
        """The sensitising states of an arc that the cell's side rule keeps; every one where the cell has no rule."""
        found = self.sensitising(pin, output)
        if self.cell.sides is None:
            return found
        kept = [entry for entry in found if self.cell.sides(self.cell.outputs[output], pin, entry[0])]
        if found and not kept:
            raise ExpressionError(f"{self.cell.name}: the side rule keeps no state of {pin} to {output}")
        return kept

    def sense(self, pin, output):
        levels = {high for _, _, high in self.sensitising(pin, output)}
        return {frozenset({1}): "positive_unate", frozenset({0}): "negative_unate"}.get(frozenset(levels), "non_unate")

    def idle(self):
        """Levels with the clock low and the clear inactive, before any data is chosen."""
        storage = self.storage
        levels = dict.fromkeys(self.cell.inputs, 0)
        for pin in self.cell.inputs:
            if self.cleared(dict(levels, IQ=0)) and not self.cleared(dict(levels, **{pin: 1}, IQ=0)):
                levels[pin] = 1
        levels[storage.clocked_on] = 0
        return levels

    def storing(self, level, base=None):
        """Input levels, clock low and clear inactive, at which a rising clock stores level whatever is stored, nearest to base."""
        base = dict(base or self.idle(), **{self.storage.clocked_on: 0})
        for pin, idle in self.idle().items():
            if pin in names(parse(self.storage.clear)):
                base[pin] = idle
        data = [pin for pin in self.cell.inputs if pin in names(parse(self.storage.next_state))]
        choices = []
        for values in self.vectors(data):
            levels = dict(base, **values)
            if all(self.next_state(dict(levels, IQ=stored)) == level for stored in (0, 1)):
                changed = sum(levels[pin] != base[pin] for pin in data)
                choices.append((changed, [levels[pin] for pin in data], levels))
        if not choices:
            raise ExpressionError(f"{self.cell.name}: no input stores {level}")
        return min(choices, key=lambda choice: choice[:2])[2]


@dataclasses.dataclass(frozen=True)
class Multiplexer:
    """The side states that set the worst case of each arc of a multiplexer tree.

    A data arc keeps the inputs that are not selected all low and all high.
    A select arc keeps the two inputs it chooses between, which the arc sets
    at opposite levels, with every other input all low, all high, or at the
    level of the chosen input on its own side of the select, so that every
    node the select switches moves the same way; the other selects take
    every level.

    The last of these is the slowest state of rmux4's first-level select,
    though it moves the unselected nodes only: every tri-state that turns on
    then swings its inner node, and their Miller charge slows the tail of
    the select inverter that all of them share.
    """

    selects: tuple

    def __call__(self, function, pin, side):
        levels = dict(side)
        data = sorted(names(parse(function)) - set(self.selects))
        if pin not in self.selects:
            return len({levels[name] for name in data if name != pin}) <= 1
        chosen = [selected(function, data, dict(levels, **{pin: level})) for level in (0, 1)]
        rest = [name for name in data if name not in chosen]
        along = all(levels[name] == levels[chosen[level_of(function, self.selects, pin, name)]] for name in rest)
        return along or len({levels[name] for name in rest}) <= 1


@functools.lru_cache(maxsize=None)
def level_of(function, selects, pin, name):
    """The level of the select pin at which the selects choose input name."""
    data = sorted(names(parse(function)) - set(selects))
    for values in itertools.product((0, 1), repeat=len(selects)):
        levels = dict(dict.fromkeys(data, 0), **dict(zip(selects, values)))
        if selected(function, data, levels) == name:
            return levels[pin]
    raise ExpressionError(f"no level of {' '.join(selects)} chooses {name} in {function}")


def selected(function, data, levels):
    """The one input of data that the output follows at these levels."""
    level = evaluate(function, levels)
    following = [name for name in data if evaluate(function, dict(levels, **{name: 1 - levels[name]})) != level]
    if len(following) != 1:
        raise ExpressionError(f"{function} follows {following or 'no input'} at {levels}, not one input")
    return following[0]
