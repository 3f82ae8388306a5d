"""Multi-output two-level minimiser: as few product terms as we can find, shared between outputs.

A cube is (inp, out). inp holds two bits per input i at bits 2i and 2i+1: bit 2i set means the
cube allows input i = 0, bit 2i+1 set means it allows 1 (both: '-'). out has bit j set when the
product term drives output j. The on-set, don't-care set and off-set of each output are exhaustive
minterm sets (see verify.py), so "is this cube an implicant" is one AND per output.

The flow:
  1. Heuristic, after the loop described for espresso (Brayton et al., "Logic Minimization
     Algorithms for VLSI Synthesis", 1984): EXPAND to primes, IRREDUNDANT, then repeat REDUCE /
     EXPAND / IRREDUNDANT while the cover shrinks, and LAST_GASP when it stops shrinking.
  2. Exact where cheap: all multi-output primes by tagged Quine-McCluskey, then a branch-and-bound
     unate covering bounded by the heuristic's count. When the search completes the count is
     proved minimal; when the prime or work budget runs out, the heuristic result stands.
  3. Output connections that no minterm needs are dropped (fewer OR-plane devices).
Every choice is made in a fixed order, so the same input always gives the same cover.
"""
from dataclasses import dataclass

from .personality import Personality, PlaError
from .verify import MAX_TABLE_INPUTS, first_difference, literal_masks, table_of

PRIME_LIMIT = 200_000     # tagged cubes Quine-McCluskey may make before we call it too dear
COVER_WORK = 60_000       # branch-and-bound effort (rows handled, summed over nodes) for the
                          # exact cover: about a second; counted, not timed, to stay deterministic
IRR_WORK = 5_000          # the same for the small covers inside IRREDUNDANT


def bits(x):
    """Indices of the set bits of x, lowest first."""
    out = []
    while x:
        low = x & -x
        out.append(low.bit_length() - 1)
        x ^= low
    return out


# --- unate covering: pick the fewest columns so that every row holds a picked column ----------

def _reduce(rows, chosen):
    """Essential columns, row dominance and column dominance until nothing changes.
    Returns (rows, chosen), or (None, chosen) when some row can no longer be covered."""
    while True:
        rows = sorted(set(rows), key=lambda x: (x.bit_count(), x))
        if rows and rows[0] == 0:
            return None, chosen
        ess = 0
        for x in rows:
            if x.bit_count() == 1:
                ess |= x
        if ess:
            chosen |= ess
            rows = [x for x in rows if not x & ess]
            continue
        kept = []                   # a row that contains another row is covered with it
        for x in rows:
            if not any(y & x == y for y in kept):
                kept.append(x)
        rows = kept
        col_rows = {}
        for r, x in enumerate(rows):
            for c in bits(x):
                col_rows[c] = col_rows.get(c, 0) | 1 << r
        dropped = 0                 # a column whose rows another column also covers is not needed
        for c in sorted(col_rows):
            common = -1             # the columns present in every row of c
            for r in bits(col_rows[c]):
                common &= rows[r]
            for d in bits(common & ~dropped & ~(1 << c)):
                if col_rows[d] != col_rows[c] or d < c:
                    dropped |= 1 << c
                    break
        if not dropped:
            return rows, chosen
        rows = [x & ~dropped for x in rows]


def _independent(rows):
    """Rows that share no column: each needs its own column, a lower bound on the cover."""
    used = count = 0
    for x in sorted(rows, key=lambda x: (x.bit_count(), x)):
        if not x & used:
            used |= x
            count += 1
    return count


def _greedy(rows):
    chosen = 0
    while rows:
        hits = {}
        for x in rows:
            for c in bits(x):
                hits[c] = hits.get(c, 0) + 1
        c = min(hits, key=lambda c: (-hits[c], c))
        chosen |= 1 << c
        rows = [x for x in rows if not x >> c & 1]
    return chosen


def min_cover(rows, bound=None, budget=COVER_WORK):
    """Smallest set of columns (as a bit mask) that hits every row, each row being a bit mask of
    the columns covering it. With bound, only a cover smaller than bound is wanted (else None).
    Returns (cover, complete): complete is False when the budget cut the search short."""
    rows, first = _reduce(rows, 0)
    best = first | _greedy(rows)
    if bound is not None and best.bit_count() >= bound:
        best, best_n = None, bound
    else:
        best_n = best.bit_count()
    work = 0
    complete = True

    def search(rows, chosen):
        nonlocal best, best_n, work, complete
        if work >= budget:
            complete = False
            return
        work += len(rows)
        rows, chosen = _reduce(rows, chosen)
        if rows is None:
            return
        if not rows:
            if chosen.bit_count() < best_n:
                best, best_n = chosen, chosen.bit_count()
            return
        if chosen.bit_count() + _independent(rows) >= best_n:
            return
        hits = {}
        for x in rows:
            for c in bits(x):
                hits[c] = hits.get(c, 0) + 1
        row = min(rows, key=lambda x: (x.bit_count(), x))     # fewest choices: least branching
        excluded = 0
        for c in sorted(bits(row), key=lambda c: (-hits[c], c)):
            # later branches leave out the columns tried before: no cover is visited twice
            search([x & ~excluded for x in rows if not x >> c & 1], chosen | 1 << c)
            excluded |= 1 << c

    search(rows, first)
    return best, complete


# --- the minimiser ----------------------------------------------------------------------------

@dataclass
class Result:
    cubes: list          # (inp, out) pairs
    exact: bool          # True: the count is proved minimal
    primes: int          # number of multi-output primes, 0 when not generated


class Minimiser:
    """The minimiser for one specification (a verify.Table)."""

    def __init__(self, table):
        if table.n_in > MAX_TABLE_INPUTS:
            raise ValueError("too many inputs for the exhaustive table")
        self.n, self.m = table.n_in, table.n_out
        self.ones = literal_masks(self.n)
        self.full = table.full
        self.on = table.on                      # must be 1 (don't cares already taken out)
        self.dc = table.dc
        self.off = [table.off(j) for j in range(self.m)]
        self.masks = {}

    # cubes and minterm sets

    def mask(self, inp, keep=True):
        """Minterms of an input part; kept for reuse unless keep is False."""
        s = self.masks.get(inp)
        if s is None:
            s = self.full
            for i in range(self.n):
                f = inp >> 2 * i & 3
                if f == 1:
                    s &= ~self.ones[i]
                elif f == 2:
                    s &= self.ones[i]
                elif f == 0:
                    s = 0
            if keep:
                self.masks[inp] = s
        return s

    def supercube(self, points):
        """Input part of the smallest cube holding a non-empty set of minterms."""
        inp = 0
        for i, x in enumerate(self.ones):
            inp |= (bool(points & ~x) | bool(points & x) << 1) << 2 * i
        return inp

    def cost(self, cubes):
        lits = sum(1 for inp, _ in cubes for i in range(self.n) if inp >> 2 * i & 3 != 3)
        return len(cubes), lits + sum(out.bit_count() for _, out in cubes)

    def minterm_cover(self):
        """One cube per minterm that is on for some output: always a valid start."""
        cubes = {}
        for j in range(self.m):
            for mt in bits(self.on[j]):
                cubes[mt] = cubes.get(mt, 0) | 1 << j
        return [(self.supercube(1 << mt), out) for mt, out in sorted(cubes.items())]

    # EXPAND

    def expand_cube(self, inp, out, covered):
        """Raise literals and outputs one at a time until the cube is a prime. Each step takes the
        raise that covers most on-set points not yet covered by this pass's primes (then most
        on-set points, then the lowest index), so the cube grows toward what is still uncovered.
        (Espresso instead aims at the other cubes of the cover; on our tests that found no
        smaller covers and cost a pass over the cover per cube.)"""
        s = self.mask(inp)
        while True:
            best = None
            outs = bits(out)
            for i in range(self.n):
                f = inp >> 2 * i & 3
                if f == 3:
                    continue
                shift = 1 << (self.n - 1 - i)       # flipping input i moves a minterm this far
                t = s | (s << shift if f == 1 else s >> shift)
                if any(t & self.off[j] for j in outs):
                    continue
                gain = sum((t & self.on[j] & ~covered[j]).bit_count() for j in outs)
                size = sum((t & self.on[j]).bit_count() for j in outs)
                if best is None or (gain, size) > best[0]:
                    best = ((gain, size), inp | 3 << 2 * i, out, t)
            for j in range(self.m):
                if out >> j & 1 or s & self.off[j]:
                    continue
                gain = (s & self.on[j] & ~covered[j]).bit_count()
                size = (s & self.on[j]).bit_count()
                if best is None or (gain, size) > best[0]:
                    best = ((gain, size), inp, out | 1 << j, s)
            if best is None:
                self.masks[inp] = s
                return inp, out
            _, inp, out, s = best

    def expand(self, cubes):
        """Every cube to a prime; a cube whose on-set points the primes made so far already cover
        is dropped. Small cubes first: they have the fewest ways to grow (slightly smaller covers
        than largest-first on our random tests)."""
        order = sorted(cubes, key=lambda c: (self.mask(c[0]).bit_count() * c[1].bit_count(), c))
        covered = [0] * self.m
        primes = []
        for inp, out in order:
            s = self.mask(inp)
            if not any(s & self.on[j] & ~covered[j] for j in bits(out)):
                continue
            p = self.expand_cube(inp, out, covered)
            if p not in primes:
                primes.append(p)
                s = self.mask(p[0])
                for j in bits(p[1]):
                    covered[j] |= s
        return primes

    # IRREDUNDANT

    def _counts(self, cubes):
        once, twice = [0] * self.m, [0] * self.m
        for inp, out in cubes:
            s = self.mask(inp)
            for j in bits(out):
                twice[j] |= once[j] & s
                once[j] |= s
        return once, twice

    def _rows(self, columns, need):
        """Covering rows: the on-set points of `need` (per output), grouped by the set of columns
        that cover them (partition refinement, no per-minterm loop)."""
        rows = set()
        for j in range(self.m):
            classes = {0: need[j]} if need[j] else {}
            for c, (inp, out) in enumerate(columns):
                if not out >> j & 1:
                    continue
                s = self.mask(inp)
                split = {}
                for key, pts in classes.items():
                    a, b = pts & s, pts & ~s
                    if a:
                        split[key | 1 << c] = a
                    if b:
                        split[key] = b
                classes = split
            rows.update(classes)
        return sorted(rows)

    def irredundant(self, cubes, budget=IRR_WORK):
        """Keep the cubes that alone cover some point, and the fewest of the others that cover
        the rest (a small covering problem, as espresso's IRREDUNDANT)."""
        _, twice = self._counts(cubes)
        essential, rest = [], []
        for c in cubes:
            s = self.mask(c[0])
            (essential if any(s & self.on[j] & ~twice[j] for j in bits(c[1])) else rest).append(c)
        cov, _ = self._counts(essential)
        need = [self.on[j] & ~cov[j] for j in range(self.m)]
        rest = [c for c in rest
                if any(self.mask(c[0]) & need[j] for j in bits(c[1]))]
        rows = self._rows(rest, need)
        assert 0 not in rows, "cover lost a point"
        pick, _ = min_cover(rows, budget=budget)
        keep = set(essential) | {rest[c] for c in bits(pick)}
        return [c for c in cubes if c in keep]

    # REDUCE

    def reduce(self, cubes):
        """Shrink each cube in turn to the smallest cube holding the points only it covers
        (largest cubes first, as espresso). A cube with no such point goes."""
        order = sorted(cubes, key=lambda c: (-self.mask(c[0]).bit_count(), c))
        n = len(order)
        after = [[0] * self.m for _ in range(n + 1)]   # union of the cubes after position k
        for k in range(n - 1, -1, -1):
            inp, out = order[k]
            s = self.mask(inp)
            after[k] = [a | s if out >> j & 1 else a for j, a in enumerate(after[k + 1])]
        before = [0] * self.m                            # union of the reduced cubes so far
        result = []
        for k, (inp, out) in enumerate(order):
            s = self.mask(inp)
            own = {j: s & self.on[j] & ~before[j] & ~after[k + 1][j] for j in bits(out)}
            own = {j: pts for j, pts in own.items() if pts}
            if not own:
                continue
            pts = 0
            for p in own.values():
                pts |= p
            cube = (self.supercube(pts), sum(1 << j for j in own))
            result.append(cube)
            t = self.mask(cube[0])
            for j in own:
                before[j] |= t
        return result

    # LAST_GASP

    def last_gasp(self, cubes):
        """Reduce every cube on its own against the whole cover, then look for primes that hold two
        or more of the reduced cubes; add them and let IRREDUNDANT choose."""
        _, twice = self._counts(cubes)
        reduced = []
        for inp, out in cubes:
            s = self.mask(inp)
            own = {j: s & self.on[j] & ~twice[j] for j in bits(out)}
            own = {j: p for j, p in own.items() if p}
            if own:
                pts = 0
                for p in own.values():
                    pts |= p
                reduced.append((self.supercube(pts), sum(1 << j for j in own)))
        new = []
        none = [0] * self.m
        for a in range(len(reduced)):
            for b in range(a + 1, len(reduced)):
                inp = reduced[a][0] | reduced[b][0]     # supercube: union of allowed values
                out = reduced[a][1] | reduced[b][1]
                s = self.mask(inp)
                if any(s & self.off[j] for j in bits(out)):
                    continue
                p = self.expand_cube(inp, out, none)
                if p not in new and p not in cubes:
                    new.append(p)
        if not new:
            return cubes
        return self.irredundant(cubes + new)

    # exact

    def primes(self, limit=PRIME_LIMIT):
        """All multi-output primes by Quine-McCluskey with output tags: a cube's tag is the set of
        outputs whose on+dc set holds it; a cube is prime when no single raise keeps its tag.
        None when more than `limit` cubes would be made."""
        n, low = self.n, (1 << self.n) - 1
        care = [a | b for a, b in zip(self.on, self.dc)]
        level = {}
        for mt in range(1 << n):
            tag = sum(1 << j for j in range(self.m) if care[j] >> mt & 1)
            if tag:
                level[mt] = tag
        found, made = [], len(level)
        while level:
            nxt, merged = {}, set()
            for key, tag in level.items():
                free = low & ~(key | key >> n)          # specified bits that are 0
                while free:
                    b = free & -free
                    free ^= b
                    tag2 = level.get(key | b)
                    if tag2 is None or not tag & tag2:
                        continue
                    both = tag & tag2
                    nxt[key | b << n] = both
                    if both == tag:
                        merged.add(key)
                    if both == tag2:
                        merged.add(key | b)
            found += [(key, tag) for key, tag in level.items() if key not in merged]
            made += len(nxt)
            if made > limit:
                return None
            level = nxt
        primes = []
        for key, tag in found:
            inp = 0
            for i in range(n):
                k = 1 << (n - 1 - i)
                f = 3 if key >> n & k else 2 if key & k else 1
                inp |= f << 2 * i
            s = self.mask(inp)
            if any(s & self.on[j] for j in bits(tag)):      # a prime of don't cares only is no use
                primes.append((inp, tag))
        return sorted(primes)

    def exact(self, bound):
        """A cover smaller than bound from the primes, and whether the search was complete."""
        primes = self.primes()
        if primes is None:
            return None, False, 0
        rows = {}        # point (output j, minterm) -> mask of the primes covering it
        for c, (inp, out) in enumerate(primes):
            s = self.mask(inp)
            for j in bits(out):
                for mt in bits(s & self.on[j]):
                    key = j << self.n | mt
                    rows[key] = rows.get(key, 0) | 1 << c
        rows = sorted(set(rows.values()))
        pick, complete = min_cover(rows, bound=bound)
        cover = [primes[c] for c in bits(pick)] if pick is not None else None
        return cover, complete, len(primes)

    # finishing

    def sparse(self, cubes):
        """Drop output connections whose points other cubes already cover."""
        result = list(cubes)
        for k, (inp, out) in enumerate(result):
            s = self.mask(inp)
            for j in bits(out):
                others = 0
                for k2, (inp2, out2) in enumerate(result):
                    if k2 != k and out2 >> j & 1:
                        others |= self.mask(inp2)
                if not s & self.on[j] & ~others:
                    out &= ~(1 << j)
                    result[k] = (inp, out)
        return [c for c in result if c[1]]

    def heuristic(self, start):
        """EXPAND, IRREDUNDANT, then REDUCE / EXPAND / IRREDUNDANT and LAST_GASP while the cost
        (terms, then literals and output connections) goes down."""
        cubes = self.irredundant(self.expand(start))
        while True:
            while True:
                # the old cover joins the new primes: IRREDUNDANT then never does worse
                pool = self.expand(self.reduce(cubes)) + cubes
                trial = self.irredundant(list(dict.fromkeys(pool)))
                if self.cost(trial) >= self.cost(cubes):
                    break
                cubes = trial
            again = self.last_gasp(cubes)
            if self.cost(again) >= self.cost(cubes):
                return cubes
            cubes = again

    def run(self, start=None, exact=True):
        start = start or self.minterm_cover()
        # Two starts, the better result kept: the rows as given, and one cube per output (a row
        # with many outputs can hardly grow in its inputs; split, each part grows first and then
        # takes on the outputs it can serve).
        split = [(inp, 1 << j) for inp, out in start for j in bits(out)]
        cubes = min(self.heuristic(start), self.heuristic(split), key=self.cost)
        proved, n_primes = False, 0
        if exact:
            better, proved, n_primes = self.exact(len(cubes))
            if better is not None:
                cubes = better
        cubes = self.sparse(cubes)
        return Result(sorted(cubes, key=lambda c: (-c[1], c[0])), proved, n_primes)


def cube_strings(cube, n, m):
    inp, out = cube
    return ("".join({1: "0", 2: "1", 3: "-"}[inp >> 2 * i & 3] for i in range(n)),
            "".join("1" if out >> j & 1 else "0" for j in range(m)))


def start_cover(p):
    """The personality's own on-rows as cubes: each is an implicant, together they cover."""
    cubes = []
    for inp_s, out_s in p.cubes:
        out = sum(1 << j for j, ch in enumerate(out_s) if ch == "1")
        if out:
            inp = 0
            for i, ch in enumerate(inp_s):
                inp |= {"0": 1, "1": 2, "-": 3}[ch] << 2 * i
            cubes.append((inp, out))
    return cubes


def minimise(p, exact=True):
    """Minimise a personality. Returns (new personality, Result). The new personality keeps the
    source's type and its off / don't-care rows, so it states the same specification and can be
    verified against the source or minimised again; its '1' rows are the minimised cover."""
    table = table_of(p)
    mini = Minimiser(table)
    result = mini.run(start_cover(p), exact)
    no_meaning = "~" if p.type in ("fr", "fdr") else "0"
    cubes = []
    for c in result.cubes:
        inp, out = cube_strings(c, p.n_in, p.n_out)
        cubes.append((inp, out.replace("0", no_meaning)))
    for inp, out in p.cubes:                      # the rest of the specification, unchanged
        out = out.replace("1", no_meaning)
        if any(p.meaning(ch) for ch in out):
            cubes.append((inp, out))
    q = Personality(p.n_in, p.n_out, cubes, p.type, p.inputs, p.outputs, p.file)
    got = [0] * p.n_out
    for inp, out in result.cubes:
        s = mini.mask(inp)
        for j in bits(out):
            got[j] |= s
    bad = first_difference(table, got)
    if bad:                                      # never hand out a wrong cover
        raise PlaError(p.file, None, f"internal error, minimised cover {bad}")
    return q, result
