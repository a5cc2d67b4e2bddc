import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(\S))")


class ExpressionError(ValueError):
    pass


def tokens(text):
    position = 0
    found = []
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("constant", int(constant)))
        elif symbol in "!&|*+^()'":
            found.append(("symbol", symbol))
        else:
            raise ExpressionError(f"'{text}': unexpected '{symbol}'")
        position = match.end()
    return found


class Expression:
    """A Liberty boolean expression (function, when) as a tree of tuples."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        if not self.tokens:
            raise ExpressionError("empty expression")
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise ExpressionError(f"'{text}': unexpected '{self.tokens[self.position][1]}'")
        del self.tokens, self.position

    def _peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in (("symbol", "|"), ("symbol", "+")):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("symbol", "^"):
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while self._peek() in (("symbol", "&"), ("symbol", "*")):
            self._take()
            node = ("and", node, self._not())
        return node

    def _not(self):
        if self._peek() == ("symbol", "!"):
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == ("symbol", "'"):
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", value)
        if (kind, value) == ("symbol", "("):
            node = self._or()
            if self._take() != ("symbol", ")"):
                raise ExpressionError(f"'{self.text}': missing ')'")
            return node
        raise ExpressionError(f"'{self.text}': expected a name, 0, 1 or '('")

    def names(self, node=None):
        node = node or self.tree
        if node[0] == "name":
            return {node[1]}
        if node[0] == "constant":
            return set()
        return set().union(*(self.names(child) for child in node[1:]))

    def value(self, values, node=None):
        node = node or self.tree
        kind = node[0]
        if kind == "name":
            try:
                return values[node[1]]
            except KeyError:
                raise ExpressionError(f"'{self.text}': no value for '{node[1]}'") from None
        if kind == "constant":
            return node[1]
        if kind == "not":
            return 1 - self.value(values, node[1])
        left = self.value(values, node[1])
        right = self.value(values, node[2])
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right

    def verilog(self, node=None):
        node = node or self.tree
        kind = node[0]
        if kind == "name":
            return node[1]
        if kind == "constant":
            return f"1'b{node[1]}"
        if kind == "not":
            inner = self.verilog(node[1])
            return f"!{inner}" if node[1][0] in ("name", "not") else f"!({inner})"
        operator = {"and": "&&", "or": "||", "xor": "^"}[kind]
        parts = []
        for child in node[1:]:
            text = self.verilog(child)
            if child[0] not in ("name", "constant", "not", kind):
                text = f"({text})"
            parts.append(text)
        return f" {operator} ".join(parts)
