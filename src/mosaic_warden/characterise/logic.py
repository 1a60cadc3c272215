"""Boolean functions of cell.toml and Liberty: !A, A', &, *, |, +, ^, parentheses, 0 and 1."""

import itertools
import re


class FunctionError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        if match.group(1):
            found.append(("name", match.group(1)))
        elif match.group(2):
            found.append(("const", int(match.group(2))))
        elif match.group(3) and not match.group(3).isspace():
            found.append(("op", match.group(3)))
    return found


class Function:
    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        if not self._tokens:
            raise FunctionError(f"empty function {text!r}")
        self.tree = self._or()
        if self._position != len(self._tokens):
            raise FunctionError(f"cannot read {text!r} after token {self._position}")
        self.names = sorted(set(self._names(self.tree)))

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in (("op", "|"), ("op", "+"), ("op", "^")):
            operator = self._take()[1]
            node = ("xor" if operator == "^" else "or", node, self._and())
        return node

    def _and(self):
        node = self._unary()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
                node = ("and", node, self._unary())
            elif kind in ("name", "const") or (kind, value) in (("op", "("), ("op", "!")):
                node = ("and", node, self._unary())
            else:
                return node

    def _unary(self):
        kind, value = self._take()
        if (kind, value) == ("op", "!"):
            node = ("not", self._unary())
        elif (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise FunctionError(f"unbalanced parentheses in {self.text!r}")
        elif kind == "name":
            node = ("name", value)
        elif kind == "const":
            node = ("const", value)
        elif kind is None:
            raise FunctionError(f"unexpected end of {self.text!r}")
        else:
            raise FunctionError(f"unexpected {value!r} in {self.text!r}")
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _names(self, node):
        if node[0] == "name":
            yield node[1]
        for child in node[1:]:
            if isinstance(child, tuple):
                yield from self._names(child)

    def __call__(self, levels):
        def value(node):
            kind = node[0]
            if kind == "name":
                if node[1] not in levels:
                    raise FunctionError(f"{self.text!r} needs {node[1]}")
                return int(levels[node[1]])
            if kind == "const":
                return node[1]
            if kind == "not":
                return 1 - value(node[1])
            left, right = value(node[1]), value(node[2])
            return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]

        return value(self.tree)


def states(pins):
    """Every assignment of 0 and 1 to the pins, in counting order with the first pin most significant."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def when(levels):
    """A Liberty `when` string for a state."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items()) or "1"
