import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()'*+01])|(\S))")


class FunctionError(ValueError):
    pass


def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        name, operator, other = match.groups()
        if other is not None:
            raise FunctionError(f"{text!r}: unexpected {other!r}")
        found.append(name or operator)
    return found


class Parser:
    """Liberty function syntax: ! and a trailing ' invert, & or * and, | or + or, ^ exclusive or, 0 and 1 constants."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.at = 0

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else None

    def take(self):
        item = self.peek()
        if item is None:
            raise FunctionError(f"{self.text!r}: ends too early")
        self.at += 1
        return item

    def parse(self):
        if not self.items:
            raise FunctionError("empty function")
        tree = self.either()
        if self.peek() is not None:
            raise FunctionError(f"{self.text!r}: unexpected {self.peek()!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("and", tree, self.unary())
        return tree

    def unary(self):
        item = self.take()
        if item == "!":
            tree = ("not", self.unary())
        elif item == "(":
            tree = self.either()
            if self.take() != ")":
                raise FunctionError(f"{self.text!r}: unbalanced parentheses")
        elif item in ("0", "1"):
            tree = ("constant", int(item))
        elif item[0].isalpha() or item[0] == "_":
            tree = ("pin", item)
        else:
            raise FunctionError(f"{self.text!r}: unexpected {item!r}")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return Parser(text).parse()


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(pins(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "constant":
        return bool(tree[1])
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"no value for pin {tree[1]}")
        return bool(values[tree[1]])
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def states(names):
    """Every assignment of the names, counting up with the first name as the highest bit."""
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def when(values):
    """A Liberty condition for one state, such as A&!B."""
    return "&".join(name if value else f"!{name}" for name, value in values.items())


def sdf_condition(values):
    return " && ".join(f"{name} == 1'b{value}" for name, value in values.items())
