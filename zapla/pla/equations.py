"""Boolean equations in, an exhaustive on-set personality out.

    # a comment
    INORDER = a b c;
    OUTORDER = f g;
    t = a & !b;          # an intermediate: assigned, not an output, usable later
    f = (t | c) ^ 1;
    g = !(a & (b | c));

Operators, loosest first: | then ^ then & then unary ! (as in C), parentheses, constants 0 and 1.
Each output is assigned once; intermediates may be used before their assignment but may not
depend on themselves. Every function is evaluated as a whole truth table (one integer per
signal, bit m = minterm m), so inputs are limited to MAX_TABLE_INPUTS.
"""
import re

from .personality import Personality, PlaError, read_text
from .verify import MAX_TABLE_INPUTS, literal_masks

TOKEN = re.compile(r"\s*(?:(#.*)|([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([=;()&|^!]))")


def _tokens(text, file):
    """(kind, text, line) triples; kind is 'name', 'const' or the operator itself."""
    out = []
    for n, line in enumerate(text.split("\n"), 1):
        pos = 0
        while pos < len(line):
            if line[pos:].strip() == "":
                break
            m = TOKEN.match(line, pos)
            if not m:
                ch = line[pos:].lstrip()[0]
                raise PlaError(file, n, f"unexpected character {ch!r}")
            pos = m.end()
            comment, name, const, op = m.groups()
            if comment:
                break
            if name:
                out.append(("name", name, n))
            elif const:
                out.append(("const", const, n))
            else:
                out.append((op, op, n))
    return out


class _Parser:
    def __init__(self, tokens, file, last_line):
        self.t, self.k, self.file, self.last = tokens, 0, file, last_line

    def peek(self):
        return self.t[self.k][0] if self.k < len(self.t) else None

    def line(self):
        return self.t[self.k][2] if self.k < len(self.t) else self.last

    def take(self, kind):
        if self.peek() != kind:
            got = repr(self.t[self.k][1]) if self.k < len(self.t) else "end of file"
            raise PlaError(self.file, self.line(), f"expected {kind!r}, got {got}")
        self.k += 1
        return self.t[self.k - 1]

    # expressions become nested tuples: ('name', x), ('const', v), ('!', e), (op, a, b)
    def expr(self):
        return self.binary(("|", "^", "&"))

    def binary(self, ops):
        if not ops:
            return self.unary()
        e = self.binary(ops[1:])
        while self.peek() == ops[0]:
            self.k += 1
            e = (ops[0], e, self.binary(ops[1:]))
        return e

    def unary(self):
        kind = self.peek()
        if kind == "!":
            self.k += 1
            return ("!", self.unary())
        if kind == "(":
            self.k += 1
            e = self.expr()
            self.take(")")
            return e
        if kind in ("name", "const"):
            _, text, line = self.t[self.k]
            self.k += 1
            return (kind, text, line)
        got = repr(self.t[self.k][1]) if self.k < len(self.t) else "end of file"
        raise PlaError(self.file, self.line(), f"expected a name, 0, 1, '!' or '(', got {got}")

    def statements(self):
        """[(target, expr or name list, line)]"""
        out = []
        while self.peek() is not None:
            _, target, line = self.take("name")
            self.take("=")
            if target in ("INORDER", "OUTORDER"):
                names = []
                while self.peek() == "name":
                    names.append(self.take("name")[1])
                out.append((target, names, line))
            else:
                out.append((target, self.expr(), line))
            self.take(";")
        return out


def parse_equations(text, file="<eqn>"):
    """Equations text to a type f Personality listing every minterm on in some output."""
    last = text.count("\n") + 1
    try:
        return _build(_Parser(_tokens(text, file), file, last).statements(), file, last)
    except RecursionError:
        raise PlaError(file, None, "expressions nested too deeply") from None


def _build(stmts, file, last):
    order, assigned = {}, {}
    for target, body, line in stmts:
        if target in ("INORDER", "OUTORDER"):
            if target in order:
                raise PlaError(file, line, f"{target} given twice")
            for i, name in enumerate(body):
                if name in body[:i]:
                    raise PlaError(file, line, f"{name!r} listed twice in {target}")
            order[target] = (body, line)
        elif target in assigned:
            raise PlaError(file, line, f"{target!r} assigned twice (first at line "
                           f"{assigned[target][1]})")
        else:
            assigned[target] = (body, line)
    for key in ("INORDER", "OUTORDER"):
        if key not in order or not order[key][0]:
            raise PlaError(file, last, f"missing {key} (or it names nothing)")
    inputs, in_line = order["INORDER"]
    outputs, out_line = order["OUTORDER"]
    if len(inputs) > MAX_TABLE_INPUTS:
        raise PlaError(file, in_line, f"{len(inputs)} inputs: the truth table is limited to "
                       f"{MAX_TABLE_INPUTS}")
    for name in inputs:
        if name in assigned:
            raise PlaError(file, assigned[name][1], f"input {name!r} is assigned")
        if name in outputs:
            raise PlaError(file, out_line, f"{name!r} is both an input and an output")
    for name in outputs:
        if name not in assigned:
            raise PlaError(file, out_line, f"output {name!r} is never assigned")

    n = len(inputs)
    full = (1 << (1 << n)) - 1
    values = dict(zip(inputs, literal_masks(n)))
    busy = set()                     # names being evaluated: meeting one again is a cycle

    def value(name, line):
        if name in values:
            return values[name]
        if name not in assigned:
            raise PlaError(file, line, f"{name!r} is neither an input nor assigned")
        body, where = assigned[name]
        if name in busy:
            raise PlaError(file, where, f"{name!r} depends on itself")
        busy.add(name)
        values[name] = evaluate(body)
        busy.discard(name)
        return values[name]

    def evaluate(e):
        kind = e[0]
        if kind == "const":
            return full if e[1] == "1" else 0
        if kind == "name":
            return value(e[1], e[2])
        if kind == "!":
            return full ^ evaluate(e[1])
        a, b = evaluate(e[1]), evaluate(e[2])
        return a & b if kind == "&" else a | b if kind == "|" else a ^ b

    for name, (_, line) in assigned.items():       # all of them: a cycle anywhere is an error
        value(name, line)
    # each output's table as a string of 0/1, minterm 0 first
    columns = [format(values[o], f"0{1 << n}b")[::-1] for o in outputs]
    cubes = []
    for mt, out in enumerate(zip(*columns)):
        if "1" in out:
            cubes.append((format(mt, f"0{n}b"), "".join(out)))
    return Personality(n, len(outputs), cubes, "f", list(inputs), list(outputs), str(file))


def read_equations(path):
    return parse_equations(read_text(path), path)
