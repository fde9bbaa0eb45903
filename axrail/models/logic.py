import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class ExpressionError(Exception):
    pass


class Expression:
    """A Boolean expression in Liberty's notation: ! & ^ | and parentheses, in that order of binding."""

    def __init__(self, text):
        self.text = text
        self.tokens = []
        for name, constant, symbol in TOKEN.findall(text.strip()):
            if symbol and symbol not in "!&|^()":
                raise ExpressionError(f"{text!r}: unexpected {symbol!r}")
            self.tokens.append(name or constant or symbol)
        self.position = 0
        self.tree = self.parse_or()
        if self.position != len(self.tokens):
            raise ExpressionError(f"{text!r}: unexpected {self.tokens[self.position]!r}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise ExpressionError(f"{self.text!r}: ends too soon")
        self.position += 1
        return token

    def parse_or(self):
        node = self.parse_xor()
        while self.peek() == "|":
            self.take()
            node = ("|", node, self.parse_xor())
        return node

    def parse_xor(self):
        node = self.parse_and()
        while self.peek() == "^":
            self.take()
            node = ("^", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_not()
        while self.peek() == "&":
            self.take()
            node = ("&", node, self.parse_not())
        return node

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return ("!", self.parse_not())
        token = self.take()
        if token == "(":
            node = self.parse_or()
            if self.take() != ")":
                raise ExpressionError(f"{self.text!r}: missing )")
            return node
        if token in "01" and len(token) == 1:
            return ("const", int(token))
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            raise ExpressionError(f"{self.text!r}: unexpected {token!r}")
        return ("name", token)

    def names(self, node=None):
        node = node or self.tree
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.names(child) for child in node[1:]))

    def __call__(self, values, node=None):
        node = node or self.tree
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise ExpressionError(f"{self.text!r}: no value for {node[1]}")
            return bool(values[node[1]])
        if kind == "const":
            return bool(node[1])
        if kind == "!":
            return not self(values, node[1])
        first, second = self(values, node[1]), self(values, node[2])
        return {"&": first and second, "|": first or second, "^": first != second}[kind]

    def verilog(self, node=None):
        node = node or self.tree
        kind = node[0]
        if kind == "name":
            return node[1]
        if kind == "const":
            return f"1'b{node[1]}"
        if kind == "!":
            return f"~{self.verilog(node[1])}"
        return f"({self.verilog(node[1])} {kind} {self.verilog(node[2])})"


def states(names):
    """Every assignment of the names, in counting order."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def minterm(values):
    return "&".join(name if value else f"!{name}" for name, value in values.items())
