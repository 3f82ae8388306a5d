"""Exhaustive truth tables and the verifier.

A truth table keeps, per output, the set of minterms as one Python integer: bit m is minterm m.
Minterm m gives input i (the i-th column, first column most significant) the value
(m >> (n_in - 1 - i)) & 1, so bit order is the order in which `zapla expand` prints the rows.
Whole-set operations are then single integer operations, which keeps the verifier and the
minimiser short and fast up to MAX_TABLE_INPUTS inputs.
"""
from dataclasses import dataclass

from .personality import PlaError

MAX_TABLE_INPUTS = 16


def literal_masks(n):
    """ones[i]: the minterms in which input i is 1."""
    ones = []
    for i in range(n):
        k = n - 1 - i                       # bit of the minterm number that carries input i
        half = 1 << k
        block = ((1 << half) - 1) << half   # 2^k zeros then 2^k ones
        period = 2 * half
        repeat = ((1 << (period << (n - 1 - k))) - 1) // ((1 << period) - 1)
        ones.append(block * repeat)
    return ones


def cube_set(inp, ones, full):
    """Minterms of an input part written as a string of 0 1 -."""
    s = full
    for ch, x in zip(inp, ones):
        if ch == "1":
            s &= x
        elif ch == "0":
            s &= ~x
    return s


@dataclass
class Table:
    """on[j]: minterms where output j must be 1; dc[j]: where it may be anything."""
    n_in: int
    n_out: int
    on: list
    dc: list

    @property
    def full(self):
        return (1 << (1 << self.n_in)) - 1

    def off(self, j):
        return self.full & ~(self.on[j] | self.dc[j])


def check_size(p, what):
    if p.n_in > MAX_TABLE_INPUTS:
        line = p.lines[0] if p.lines else None
        raise PlaError(p.file, line, f"{p.n_in} inputs: {what} works on the exhaustive table, "
                       f"limited to {MAX_TABLE_INPUTS} inputs")


def table_of(p):
    """The specification a personality states: on-set and don't-care set per output."""
    check_size(p, "this")
    ones = literal_masks(p.n_in)
    full = (1 << (1 << p.n_in)) - 1
    sets = {"on": [0] * p.n_out, "off": [0] * p.n_out, "dc": [0] * p.n_out}
    for inp, out in p.cubes:
        s = cube_set(inp, ones, full)
        for j, ch in enumerate(out):
            what = p.meaning(ch)
            if what:
                sets[what][j] |= s
    on, dc = sets["on"], sets["dc"]
    if p.unlisted() == "dc":
        dc = [d | (full & ~(a | b)) for a, b, d in zip(on, sets["off"], dc)]
    return Table(p.n_in, p.n_out, [a & ~d for a, d in zip(on, dc)], dc)


def realised(p):
    """What a PLA built from the personality computes: per output, the union of its '1' rows."""
    check_size(p, "this")
    ones = literal_masks(p.n_in)
    full = (1 << (1 << p.n_in)) - 1
    got = [0] * p.n_out
    for inp, out in p.cubes:
        s = cube_set(inp, ones, full)
        for j, ch in enumerate(out):
            if ch == "1":
                got[j] |= s
    return got


@dataclass
class Difference:
    vector: str        # input values, first input first
    output: str        # output name
    expected: str
    got: str

    def __str__(self):
        return (f"differs at inputs {self.vector}, output {self.output}: "
                f"expected {self.expected}, got {self.got}")


def first_difference(table, got, names=None):
    """The lowest minterm (first row of the table) where got breaks the specification."""
    names = names or [f"y{j}" for j in range(table.n_out)]
    best = None
    for j in range(table.n_out):
        bad = (got[j] ^ table.on[j]) & ~table.dc[j]
        if bad:
            m = (bad & -bad).bit_length() - 1
            if best is None or m < best[0]:
                best = (m, j)
    if best is None:
        return None
    m, j = best
    want = (table.on[j] >> m) & 1
    return Difference(format(m, f"0{table.n_in}b"), names[j], str(want), str(1 - want))


def verify(orig, mini):
    """Compare the PLA of `mini` with the specification of `orig`; None when they agree."""
    if (orig.n_in, orig.n_out) != (mini.n_in, mini.n_out):
        raise PlaError(mini.file, None, f"{mini.n_in} inputs, {mini.n_out} outputs; "
                       f"{orig.file} has {orig.n_in}, {orig.n_out}")
    for mine, theirs, what in ((orig.inputs, mini.inputs, "input"),
                               (orig.outputs, mini.outputs, "output")):
        if mine and theirs and mine != theirs:
            raise PlaError(mini.file, None, f"{what} names differ from {orig.file}")
    return first_difference(table_of(orig), realised(mini), orig.output_names())


def expand_rows(p):
    """The exhaustive table as text rows: inputs, then per output 1, 0 or - (don't care)."""
    t = table_of(p)
    for m in range(1 << p.n_in):
        outs = "".join("-" if t.dc[j] >> m & 1 else "1" if t.on[j] >> m & 1 else "0"
                       for j in range(p.n_out))
        yield f"{m:0{p.n_in}b} {outs}"
