# ------------------------------------------------------------------------------
# functions.py    Liberty logic functions, parsed and evaluated
# ------------------------------------------------------------------------------

import re


class FunctionError(Exception):
    pass


# ------------------------------------------------------------------ parser ---
# Liberty precedence: inversion first, then XOR, then AND, then OR.

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    tokens = []
    for match in TOKEN.finditer(text):
        name, const, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif const:
            tokens.append(("const", int(const)))
        elif symbol and not symbol.isspace():
            tokens.append(("op", symbol))
    return tokens


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise FunctionError(f"function {self.text!r} ends early")
        self.position += 1
        return token

    def parse(self):
        tree = self.disjunction()
        if self.peek() is not None:
            raise FunctionError(f"function {self.text!r}: unexpected {self.peek()[1]!r}")
        return tree

    def disjunction(self):
        tree = self.conjunction()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.exclusive()
        while True:
            token = self.peek()
            if token in (("op", "&"), ("op", "*")):
                self.take()
            elif not (token and (token[0] != "op" or token[1] in "(!")):
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.inversion()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.inversion())
        return tree

    def inversion(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.inversion())
        tree = self.primary()
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        kind, value = self.take()
        if kind == "name":
            return ("var", value)
        if kind == "const":
            return ("const", value)
        if value == "(":
            tree = self.disjunction()
            if self.take() != ("op", ")"):
                raise FunctionError(f"function {self.text!r}: missing ')'")
            return tree
        raise FunctionError(f"function {self.text!r}: unexpected {value!r}")


def parse_function(text):
    return _Parser(text).parse()


def evaluate(tree, values):
    kind = tree[0]
    if kind == "var":
        if tree[1] not in values:
            raise FunctionError(f"no value for pin {tree[1]}")
        return int(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def to_verilog(tree):
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return "~" + to_verilog(tree[1])
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({to_verilog(tree[1])} {symbol} {to_verilog(tree[2])})"


def when_text(state):
    """Liberty condition for a dict of pin levels, '' for an empty state."""
    return " & ".join(pin if level else "!" + pin for pin, level in state.items())
