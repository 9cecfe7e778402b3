import itertools
import re


class LogicError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def tokens(text):
    found = []
    for name, constant, other in TOKEN.findall(text):
        if name or constant:
            found.append(name or constant)
        elif other.strip():
            if other not in "!&|^()":
                raise LogicError(f"unknown symbol {other!r} in {text!r}")
            found.append(other)
    return found


# PARSER
# Liberty precedence, loosest first: | then ^ then & then !
def parse(text):
    items = tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take(expected=None):
        nonlocal position
        item = peek()
        if item is None or (expected and item != expected):
            raise LogicError(f"expected {expected or 'a term'} in {text!r}")
        position += 1
        return item

    def binary(operator, lower):
        def rule():
            node = lower()
            while peek() == operator:
                take(operator)
                node = (operator, node, lower())
            return node
        return rule

    def unary():
        item = peek()
        if item == "!":
            take("!")
            return ("!", unary())
        if item == "(":
            take("(")
            node = either()
            take(")")
            return node
        item = take()
        if item in "&|^)":
            raise LogicError(f"misplaced {item!r} in {text!r}")
        return item

    both = binary("&", unary)
    odd = binary("^", both)
    either = binary("|", odd)
    tree = either()
    if peek() is not None:
        raise LogicError(f"trailing {peek()!r} in {text!r}")
    return tree


def evaluate(tree, values):
    if isinstance(tree, str):
        if tree in ("0", "1"):
            return tree == "1"
        if tree not in values:
            raise LogicError(f"no value for {tree}")
        return bool(values[tree])
    if tree[0] == "!":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left and right, "|": left or right, "^": left != right}[tree[0]]


def names(tree):
    if isinstance(tree, str):
        return set() if tree in ("0", "1") else {tree}
    return set().union(*(names(branch) for branch in tree[1:]))


def verilog(tree):
    if isinstance(tree, str):
        return {"0": "1'b0", "1": "1'b1"}.get(tree, tree)
    if tree[0] == "!":
        return f"~{verilog(tree[1])}"
    return f"({verilog(tree[1])} {tree[0]} {verilog(tree[2])})"


# ARC SENSITISATION
def side_states(function, pin, inputs):
    """Every state of the other inputs in which a change of pin moves the output."""
    tree = parse(function)
    others = [name for name in inputs if name != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        low = evaluate(tree, {**state, pin: 0})
        high = evaluate(tree, {**state, pin: 1})
        if low != high:
            states.append((state, "positive_unate" if high else "negative_unate"))
    return states


def unateness(senses):
    kinds = set(senses)
    if not kinds:
        raise LogicError("the pin never moves the output")
    return kinds.pop() if len(kinds) == 1 else "non_unate"


def when_of(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in sorted(dict(state).items()))
