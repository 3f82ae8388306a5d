"""A small Liberty reader: groups, attributes and tables, enough to read our files and the kit's.

parse(text) gives nested Group(kind, name, attrs, groups); `table()` turns a cell_rise-like group
into (index_1, index_2, values) using its template when the group has no indices of its own.
"""
import re
from dataclasses import dataclass, field

_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    name: str
    attrs: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind: str, name: str | None = None) -> "Group":
        hits = self.find(kind, name)
        if len(hits) != 1:
            raise KeyError(f"{self.kind}({self.name}): {len(hits)} {kind}({name or ''}) groups")
        return hits[0]


def _tokens(text):
    pos = 0
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise ValueError(f"Liberty: cannot read at offset {pos}: {text[pos:pos + 30]!r}")
        pos = m.end()
        if m.group(1) or m.group(4):
            continue
        tok = m.group(2) or m.group(3) or m.group(5)
        if tok is not None:
            yield tok


def _unq(s: str) -> str:
    return s[1:-1] if s.startswith('"') else s


def parse(text: str) -> Group:
    toks = list(_tokens(text))
    i = 0

    def statement(parent: Group):
        nonlocal i
        key = toks[i]
        i += 1
        if toks[i] == ":":                          # simple attribute
            val = toks[i + 1]
            i += 2
            if toks[i] == ";":
                i += 1
            parent.attrs[key] = _unq(val)
            return
        if toks[i] != "(":
            raise ValueError(f"Liberty: unexpected {toks[i]!r} after {key!r}")
        i += 1
        args = []
        while toks[i] != ")":
            if toks[i] != ",":
                args.append(_unq(toks[i]))
            i += 1
        i += 1
        if i < len(toks) and toks[i] == "{":         # group
            i += 1
            g = Group(key, ",".join(args))
            while toks[i] != "}":
                statement(g)
            i += 1
            parent.groups.append(g)
        else:                                       # complex attribute, e.g. values (...)
            if i < len(toks) and toks[i] == ";":
                i += 1
            parent.attrs.setdefault(key, args)

    root = Group("root", "")
    while i < len(toks):
        statement(root)
    return root.groups[0] if len(root.groups) == 1 else root


def _floats(args) -> list[float]:
    return [float(x) for a in args for x in a.replace("\\", " ").replace(",", " ").split()]


def table(lib: Group, g: Group):
    """(index_1, index_2, rows) of a table group, indices from its template if not its own."""
    tmpl = None
    if "index_1" not in g.attrs:
        for kind in ("lu_table_template", "power_lut_template"):
            hits = lib.find(kind, g.name)
            if hits:
                tmpl = hits[0]
    src = g if "index_1" in g.attrs else tmpl
    i1 = _floats(src.attrs["index_1"])
    i2 = _floats(src.attrs["index_2"]) if "index_2" in src.attrs else [0.0]
    flat = _floats(g.attrs["values"])
    return i1, i2, [flat[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]


def interpolate(i1, i2, rows, x: float, y: float) -> float:
    """Bilinear interpolation (linear extrapolation past the edges), as STA tools do."""
    def seg(idx, v):
        k = max(0, min(len(idx) - 2, next((j for j in range(len(idx) - 1) if v <= idx[j + 1]), len(idx) - 2)))
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    r0 = rows[a][b] + fb * (rows[a][b + 1] - rows[a][b])
    r1 = rows[a + 1][b] + fb * (rows[a + 1][b + 1] - rows[a + 1][b])
    return r0 + fa * (r1 - r0)


def lookup(lib: Group, cell: str, out: str, related: str, kind: str, slew: float, load: float) -> float:
    """Value of table `kind` (cell_rise, rise_transition, rise_power...) of the arc related->out."""
    pin = lib.one("cell", cell).one("pin", out)
    for grp in ("timing", "internal_power"):
        for t in pin.find(grp):
            if t.attrs.get("related_pin") == related and t.find(kind):
                return interpolate(*table(lib, t.one(kind)), slew, load)
    raise KeyError(f"{cell} {related}->{out}: no {kind}")
