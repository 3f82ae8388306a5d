"""Reader and writer for the Berkeley PLA format (the format espresso reads and writes).

A personality is a list of rows "input-part output-part". Input characters: 0 1 -.
Output characters: 1 0 - ~. What an output character means depends on .type:

    type   '1'      '0'          '-'          '~'          minterms named by no row
    f      on       no meaning   no meaning   no meaning   off
    fd     on       no meaning   don't care   no meaning   off
    fr     on       off          no meaning   no meaning   don't care
    fdr    on       off          don't care   no meaning   don't care

A minterm that is both on and don't care is a don't care. A minterm both on and off is a
contradiction and the file is refused. Every error is a PlaError "file:line: reason".
"""
import os
import tempfile
from dataclasses import dataclass, field

TYPES = ("f", "fd", "fr", "fdr")
DIRECTIVES = (".i", ".o", ".p", ".ilb", ".ob", ".type", ".e", ".end")


class PlaError(Exception):
    """Bad input: names the file, the line (when there is one) and the reason."""

    def __init__(self, file, line, reason):
        self.file, self.line, self.reason = str(file), line, reason
        where = f"{self.file}:{line}" if line else self.file
        super().__init__(f"{where}: {reason}")


@dataclass
class Personality:
    n_in: int
    n_out: int
    cubes: list                      # (input string, output string) per product-term row
    type: str = "f"
    inputs: list = None              # .ilb names, or None
    outputs: list = None             # .ob names, or None
    file: str = "<pla>"
    lines: list = field(default_factory=list)   # source line of each cube, for messages

    def input_names(self):
        return self.inputs or [f"x{i}" for i in range(self.n_in)]

    def output_names(self):
        return self.outputs or [f"y{j}" for j in range(self.n_out)]

    def meaning(self, ch):
        """What output character ch means in this type: 'on', 'off', 'dc' or None."""
        if ch == "1":
            return "on"
        if ch == "0" and self.type in ("fr", "fdr"):
            return "off"
        if ch == "-" and self.type in ("fd", "fdr"):
            return "dc"
        return None

    def unlisted(self):
        """What the minterms named by no row are: 'off' for f and fd, 'dc' for fr and fdr."""
        return "dc" if self.type in ("fr", "fdr") else "off"


def _int(file, n, word, what):
    try:
        v = int(word, 10)
    except ValueError:
        raise PlaError(file, n, f"{what} wants a whole number, got {word!r}") from None
    if v < 1:
        raise PlaError(file, n, f"{what} must be at least 1, got {v}")
    return v


def parse_pla(text, file="<pla>"):
    """Parse the text of a .pla file into a Personality."""
    n_in = n_out = n_p = None
    p_line = None
    kind = None
    inputs = outputs = None
    cubes, lines = [], []
    seen = set()
    last = 0
    for n, raw in enumerate(text.split("\n"), 1):
        last = n
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        key = words[0]
        if key.startswith("."):
            if key not in DIRECTIVES:
                raise PlaError(file, n, f"unsupported directive {key}")
            if key in (".e", ".end"):
                break
            if key in seen:
                raise PlaError(file, n, f"{key} given twice")
            seen.add(key)
            args = words[1:]
            if key in (".i", ".o", ".p", ".type") and len(args) != 1:
                raise PlaError(file, n, f"{key} wants one value, got {len(args)}")
            if key == ".i":
                n_in = _int(file, n, args[0], ".i")
            elif key == ".o":
                n_out = _int(file, n, args[0], ".o")
            elif key == ".p":
                n_p, p_line = _int(file, n, args[0], ".p") if args[0] != "0" else 0, n
            elif key == ".type":
                if args[0] not in TYPES:
                    raise PlaError(file, n, f"unknown .type {args[0]!r} "
                                   f"(known: {', '.join(TYPES)})")
                if cubes:
                    raise PlaError(file, n, ".type after the first product term")
                kind = args[0]
            else:                                         # .ilb / .ob
                want, what = (n_in, ".i") if key == ".ilb" else (n_out, ".o")
                if want is None:
                    raise PlaError(file, n, f"{key} before {what}")
                if len(args) != want:
                    raise PlaError(file, n, f"{key} names {len(args)} signals, {what} is {want}")
                others = (outputs or []) if key == ".ilb" else (inputs or [])
                for i, name in enumerate(args):
                    if name in args[:i] or name in others:
                        raise PlaError(file, n, f"signal name {name!r} used twice")
                if key == ".ilb":
                    inputs = args
                else:
                    outputs = args
            continue
        if n_in is None or n_out is None:
            raise PlaError(file, n, "product term before .i and .o")
        row = "".join(words)      # espresso allows spaces anywhere inside a row
        if len(row) != n_in + n_out:
            raise PlaError(file, n, f"row has {len(row)} characters, .i + .o is {n_in + n_out}")
        inp, out = row[:n_in], row[n_in:]
        for ch in inp:
            if ch not in "01-":
                raise PlaError(file, n, f"input character {ch!r} (allowed: 0 1 -)")
        for ch in out:
            if ch not in "01-~":
                raise PlaError(file, n, f"output character {ch!r} (allowed: 0 1 - ~)")
        cubes.append((inp, out))
        lines.append(n)
    if n_in is None:
        raise PlaError(file, last, "missing .i")
    if n_out is None:
        raise PlaError(file, last, "missing .o")
    if n_p is not None and n_p != len(cubes):
        raise PlaError(file, p_line, f".p says {n_p} product terms, found {len(cubes)}")
    p = Personality(n_in, n_out, cubes, kind or "f", inputs, outputs, str(file), lines)
    _check_contradictions(p)
    return p


def _bits(inp):
    """Input part as (care, value) integers, for a fast intersection test."""
    care = value = 0
    for ch in inp:
        care, value = care << 1 | (ch != "-"), value << 1 | (ch == "1")
    return care, value


def _check_contradictions(p):
    """In fr and fdr a minterm may not be both on and off (in f and fd off is the rest)."""
    if p.type not in ("fr", "fdr"):
        return
    rows = []
    for (inp, out), n in zip(p.cubes, p.lines):
        on = sum(1 << j for j, ch in enumerate(out) if ch == "1")
        off = sum(1 << j for j, ch in enumerate(out) if ch == "0")
        rows.append((n, *_bits(inp), on, off))
    ons = [r for r in rows if r[3]]
    for n, care, value, _, off in rows:
        if not off:
            continue
        for m, care2, value2, on, _ in ons:
            both = on & off
            if both and not (value ^ value2) & care & care2:
                j = (both & -both).bit_length() - 1
                first, second = sorted((n, m))
                name = p.output_names()[j]
                raise PlaError(p.file, second, f"output {name} is both on and off for a minterm "
                               f"(rows at lines {first} and {second})")


def read_text(path) -> str:
    """A personality or equation file as text; unreadable or non-UTF-8 input is a PlaError."""
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        raise PlaError(path, None, f"cannot read: {e.strerror}") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as e:
        raise PlaError(path, data[:e.start].count(b"\n") + 1, "not UTF-8 text") from None


def read_pla(path):
    """Read a .pla file; anything wrong with it is a PlaError."""
    text = read_text(path)
    return parse_pla(text, path)


def format_pla(p, comments=()):
    """The text of a personality as a .pla file."""
    out = [f"# {c}" for c in comments]
    out += [f".i {p.n_in}", f".o {p.n_out}"]
    if p.inputs:
        out.append(".ilb " + " ".join(p.inputs))
    if p.outputs:
        out.append(".ob " + " ".join(p.outputs))
    out += [f".type {p.type}", f".p {len(p.cubes)}"]
    out += [f"{inp} {o}" for inp, o in p.cubes]
    out.append(".e")
    return "\n".join(out) + "\n"


def write_whole(path, text):
    """Write text to path whole or not at all: a temporary file beside it, then a rename."""
    path = os.fspath(path)
    fd, tmp = tempfile.mkstemp(prefix=".tmp-", dir=os.path.dirname(os.path.abspath(path)))
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        os.unlink(tmp)
        raise


def write_pla(p, path, comments=()):
    write_whole(path, format_pla(p, comments))
