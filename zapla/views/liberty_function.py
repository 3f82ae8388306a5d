"""Liberty boolean function strings: parse, evaluate, translate to Verilog; read them from a .lib.

Precedence, highest first: ! and postfix ', then ^, then & * or space (AND), then | + (OR).
"""
import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(expr):
    """(kind, text, position) triples; kind is 'id', 'const' or the operator character."""
    out, pos = [], 0
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if m.group(0).strip() == "":  # trailing blanks
            break
        start = m.start(m.lastindex)
        if m.group(1):
            out.append(("id", m.group(1), start))
        elif m.group(2):
            out.append(("const", m.group(2), start))
        elif m.group(3) in "!'^&*|+()":
            out.append((m.group(3), m.group(3), start))
        else:
            raise ValueError(f"malformed Liberty function {expr!r} at position {start}: "
                             f"unexpected {m.group(3)!r}")
        pos = m.end()
    out.append(("end", "", len(expr)))
    return out


class _Parser:
    def __init__(self, expr):
        self.expr, self.toks, self.i = expr, _tokens(expr), 0

    def peek(self):
        return self.toks[self.i]

    def take(self):
        tok = self.toks[self.i]
        self.i += 1
        return tok

    def fail(self, what):
        kind, text, pos = self.peek()
        found = "end of string" if kind == "end" else repr(text)
        raise ValueError(f"malformed Liberty function {self.expr!r} at position {pos}: "
                         f"expected {what}, found {found}")

    def parse(self):
        node = self.or_()
        if self.peek()[0] != "end":
            self.fail("an operator or end of string")
        return node

    def or_(self):
        node = self.and_()
        while self.peek()[0] in "|+":
            self.take()
            node = ("|", node, self.and_())
        return node

    def and_(self):
        node = self.xor()
        while True:
            kind = self.peek()[0]
            if kind in "&*":
                self.take()
            elif kind not in ("id", "const", "(", "!"):  # juxtaposition: "A B" means A & B
                return node
            node = ("&", node, self.xor())

    def xor(self):
        node = self.unary()
        while self.peek()[0] == "^":
            self.take()
            node = ("^", node, self.unary())
        return node

    def unary(self):
        if self.peek()[0] == "!":
            self.take()
            return ("!", self.unary())
        kind, text, _ = self.peek()
        if kind == "id":
            self.take()
            node = ("id", text)
        elif kind == "const":
            self.take()
            node = ("const", int(text))
        elif kind == "(":
            self.take()
            node = self.or_()
            if self.peek()[0] != ")":
                self.fail("')'")
            self.take()
        else:
            self.fail("a pin name, 0, 1, '!' or '('")
        while self.peek()[0] == "'":
            self.take()
            node = ("!", node)
        return node


def parse(expr: str):
    """Syntax tree of nested tuples: ('id', name), ('const', 0|1), ('!', x), (op, a, b)."""
    return _Parser(expr).parse()


def _eval(node, values):
    op = node[0]
    if op == "id":
        return int(values[node[1]]) & 1
    if op == "const":
        return node[1]
    if op == "!":
        return 1 - _eval(node[1], values)
    a, b = _eval(node[1], values), _eval(node[2], values)
    return {"&": a & b, "|": a | b, "^": a ^ b}[op]


def evaluate(expr: str, values: dict) -> int:
    return _eval(parse(expr), values)


def pins(expr: str) -> list:
    """Pin names used by the function, in first-use order."""
    seen = []

    def walk(node):
        if node[0] == "id":
            if node[1] not in seen:
                seen.append(node[1])
        elif node[0] != "const":
            for child in node[1:]:
                walk(child)
    walk(parse(expr))
    return seen


def _verilog(node):
    op = node[0]
    if op == "id":
        return node[1]
    if op == "const":
        return f"1'b{node[1]}"
    # Verilog ranks & above ^ while Liberty ranks ^ above &, so every binary operand is bracketed.
    def operand(child):
        text = _verilog(child)
        return f"({text})" if child[0] in "&|^" else text
    if op == "!":
        return "~" + operand(node[1])
    return f"{operand(node[1])} {op} {operand(node[2])}"


def to_verilog(expr: str) -> str:
    return _verilog(parse(expr))


def read_functions(path) -> dict:
    """{cell: {pin: function}} from a Liberty file; only cell, pin and function are read."""
    text = open(path).read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    groups = re.compile(r'(\w+)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{|(\w+)\s*:\s*("[^"]*"|[^;\n]*)\s*;?|(\})')
    stack, result = [], {}
    for m in groups.finditer(text):
        if m.group(1):
            stack.append((m.group(1), m.group(2).strip()))
        elif m.group(5):
            if stack:
                stack.pop()
        elif m.group(3) == "function" and len(stack) >= 2 and stack[-1][0] == "pin" \
                and stack[-2][0] == "cell":
            result.setdefault(stack[-2][1], {})[stack[-1][1]] = m.group(4).strip().strip('"')
    return result
