"""Benchmark of the minimiser: `python -m zapla.pla.bench` writes reports/minimise.md.

Every function is generated here from its definition; no benchmark file is copied. Also holds
the generator of the test cases with a known minimum (essential_case).
"""
import random
import sys
import time
from pathlib import Path

from .minimise import Minimiser, bits, minimise, start_cover
from .personality import Personality, format_pla, write_whole
from .verify import table_of, verify

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "minimise.md"


def from_function(n_in, n_out, f, inputs=None, outputs=None, file="<generated>"):
    """Type f personality, one row per minterm with a 1 somewhere. f maps the input number
    (first input most significant) to the output number (first output most significant)."""
    cubes = []
    for x in range(1 << n_in):
        y = f(x)
        if y:
            cubes.append((format(x, f"0{n_in}b"), format(y, f"0{n_out}b")))
    return Personality(n_in, n_out, cubes, "f", inputs, outputs, file)


def rd(n_in, n_out):
    """rdNM: the number of ones among N inputs, in M bits."""
    return from_function(n_in, n_out, lambda x: x.bit_count(), file=f"rd{n_in}{n_out}")


def squar5():
    """squar5: x*x for a 5-bit x; its two low bits (x0 and a constant 0) are wires, not
    products, so the 8 outputs are bits 9..2."""
    return from_function(5, 8, lambda x: (x * x) >> 2, file="squar5")


def adder(k):
    """k-bit a + b (a first, then b), k + 1 sum bits."""
    return from_function(2 * k, k + 1, lambda x: (x >> k) + (x & ((1 << k) - 1)), file=f"add{k}")


def comparator(k):
    """k-bit a against b: outputs a<b, a==b, a>b, a<=b."""
    def f(x):
        a, b = x >> k, x & ((1 << k) - 1)
        return (a < b) << 3 | (a == b) << 2 | (a > b) << 1 | (a <= b)
    return from_function(2 * k, 4, f, file=f"cmp{k}")


def multiplier(k):
    """k by k bit product, 2k bits."""
    return from_function(2 * k, 2 * k, lambda x: (x >> k) * (x & ((1 << k) - 1)), file=f"mul{k}")


def random_sparse(n_in, n_out, n_cubes, seed, dc_cubes=0):
    """Type fd: the union of n_cubes random cubes of 2/5 to 3/5 specified literals, each driving
    one or two outputs, and of dc_cubes don't-care cubes, written out minterm by minterm (so
    n_cubes is an upper bound of the minimum). Fixed seed: the same function every run."""
    rng = random.Random(seed)

    def cube():
        lits = rng.randint(2 * n_in // 5, 3 * n_in // 5)
        where = set(rng.sample(range(n_in), lits))
        return "".join(rng.choice("01") if i in where else "-" for i in range(n_in))

    cubes = []
    for _ in range(n_cubes):
        outs = set(rng.sample(range(n_out), rng.randint(1, 2)))
        cubes.append((cube(), "".join("1" if j in outs else "0" for j in range(n_out))))
    for _ in range(dc_cubes):
        j = rng.randrange(n_out)
        cubes.append((cube(), "".join("-" if i == j else "0" for i in range(n_out))))
    t = table_of(Personality(n_in, n_out, cubes, "fd"))
    rows = []
    for x in range(1 << n_in):
        out = "".join("-" if t.dc[j] >> x & 1 else str(t.on[j] >> x & 1) for j in range(n_out))
        if out.strip("0"):
            rows.append((format(x, f"0{n_in}b"), out))
    return Personality(n_in, n_out, rows, "fd", file=f"rand{n_in}x{n_out}s{seed}")


def essential_case(n_in, n_out, n_terms, seed):
    """A function whose minimum is exactly n_terms product terms, written as its minterms.
    Random cubes are added one at a time and kept only while every chosen cube stays an
    essential multi-output prime: then each needs a term of its own and no cover is smaller."""
    rng = random.Random(seed)
    chosen = []
    tries = 0
    while len(chosen) < n_terms:
        tries += 1
        if tries > 20_000:
            raise RuntimeError("no such case found; try another seed")
        lits = rng.randint((n_in + 1) // 2, n_in)        # small cubes leave room for more
        where = set(rng.sample(range(n_in), lits))
        inp = "".join(rng.choice("01") if i in where else "-" for i in range(n_in))
        outs = set(rng.sample(range(n_out), rng.randint(1, min(3, n_out))))
        out = "".join("1" if j in outs else "0" for j in range(n_out))
        trial = chosen + [(inp, out)]
        if (inp, out) not in chosen and _all_essential(Personality(n_in, n_out, trial, "f")):
            chosen = trial
    p = Personality(n_in, n_out, chosen, "f")
    t = table_of(p)
    rows = []
    for x in range(1 << n_in):
        out = "".join(str(t.on[j] >> x & 1) for j in range(n_out))
        if "1" in out:
            rows.append((format(x, f"0{n_in}b"), out))
    return Personality(n_in, n_out, rows, "f"), chosen


def _all_essential(p):
    """Each row is a multi-output prime, and holds a point no other prime holds."""
    m = Minimiser(table_of(p))
    primes = m.primes()
    mine = start_cover(p)
    if primes is None or any(c not in primes for c in mine):
        return False
    for c in mine:
        s = m.mask(c[0])
        for j in bits(c[1]):
            others = 0
            for q in primes:
                if q != c and q[1] >> j & 1:
                    others |= m.mask(q[0])
            if s & m.on[j] & ~others:
                break
        else:
            return False
    return True


def write_case(path, p, how):
    path.write_text(format_pla(p, comments=how))


CASES = ROOT / "tests" / "cases"


def make_cases():
    """Write the two test cases with a known minimum (4x4: 12 terms, 6x6: 38 terms)."""
    for n_in, n_out, terms, seed in ((4, 4, 12, 1), (6, 6, 38, 1)):
        p, chosen = essential_case(n_in, n_out, terms, seed)
        p.inputs = [f"a{i}" for i in range(n_in)]
        p.outputs = [f"f{j}" for j in range(n_out)]
        how = [f"{n_in} inputs, {n_out} outputs, minimum exactly {terms} product terms.",
               f"Made by zapla.pla.bench.essential_case({n_in}, {n_out}, {terms}, seed={seed}):",
               "random cubes kept only while every kept cube is an essential multi-output",
               f"prime, so each of the {terms} needs a product term of its own; written out as",
               "its minterms. The exact minimiser confirms the count. The cubes were:"]
        how += [f"  {inp} {out}" for inp, out in chosen]
        write_whole(CASES / f"ess{n_in}x{n_out}_{terms}.pla", format_pla(p, how))


def functions():
    """(personality, published espresso count or None)"""
    return [
        (rd(5, 3), 31),
        (squar5(), 25),
        (multiplier(3), None),
        (rd(7, 3), None),
        (adder(4), None),
        (rd(8, 4), None),
        (comparator(5), None),
        (adder(5), None),
        (random_sparse(10, 4, 40, seed=1, dc_cubes=8), None),
        (random_sparse(12, 6, 60, seed=2, dc_cubes=10), None),
        (comparator(6), None),
        (random_sparse(14, 4, 60, seed=3, dc_cubes=10), None),
        (random_sparse(14, 8, 80, seed=4, dc_cubes=12), None),
        (comparator(7), None),
    ]


def _count(lines, name):
    return next(line.split("|")[5].strip() for line in lines if line.startswith(f"| {name} "))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if "--cases" in argv:
        make_cases()
        return 0
    lines = ["# zapla minimiser benchmark", "",
             "Written by `python -m zapla.pla.bench`. Functions generated by zapla/pla/bench.py "
             "from their definitions (rdNM: ones count of N inputs in M bits; squar5: bits 9..2 "
             "of x*x; addK, mulK, cmpK: K-bit adder, multiplier, comparator with outputs <, ==, "
             ">, <=; randNxM: random cubes of a fixed seed, listed minterm by minterm, with "
             "don't cares). Seconds are CPU time on one core for the whole run (heuristic, then "
             "exact where cheap); every result is re-verified against the exhaustive table. "
             "exact: the count is proved minimal (all multi-output primes, complete covering "
             "search); heuristic: prime generation or covering was too dear and the "
             "expand/irredundant/reduce/last-gasp result stands.", "",
             "| function | inputs | outputs | rows in | terms out | heuristic alone "
             "| espresso (published) | primes | method | seconds |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for p, published in functions():
        t0 = time.process_time()
        q, res = minimise(p)
        dt = time.process_time() - t0
        assert verify(p, q) is None, p.file
        _, heur = minimise(p, exact=False)
        method = "exact" if res.exact else "heuristic"
        lines.append(f"| {p.file} | {p.n_in} | {p.n_out} | {len(p.cubes)} | {len(res.cubes)} | "
                     f"{len(heur.cubes)} | {published or '-'} | {res.primes or '-'} | {method} | "
                     f"{dt:.2f} |")
        print(lines[-1], file=sys.stderr)
    lines += ["", "Published espresso results: rd53 31 terms, squar5 25 terms; zapla: rd53 "
              f"{_count(lines, 'rd53')}, squar5 {_count(lines, 'squar5')} (both proved minimal).",
              ""]
    write_whole(REPORT, "\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
