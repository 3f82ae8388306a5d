"""What zapla promises and what it does not keep yet: every target figure, and every cell, feature
and planted fault of the specification (docs/specification.md), declared once here with the
section that states it and the evidence that shows it kept.

    python -m zapla.figures             # make figures: reports/figures.md (not met, then met)
    python -m zapla.figures --not-met   # print the not-met table only (.ci/run, pass or fail)
    python -m zapla.figures --audit     # make test's last step: the committed list still true

A figure names a results file that the flow writes (OUTPUTS) and a dotted key in it; met or not
met is decided here from the value and the target, never declared. A row (cell, feature, planted
fault) is built when every piece of its evidence is there: a MACRO in a LEF, a cell in every
corner's Liberty, a verdict in a results file, a make target, an option of the `zapla` command, or
a record that a test of the suite wrote when it passed (build/records/, tests/conftest.py). Nothing
is typed into the list: a row leaves the not-met table when its evidence appears and returns when
it goes.

Sources under build/ are written by `make test` on every CI run; those under reports/ by `make`
(the main job) or a 2-core clean-clone `.ci/run`, and committed. A declared source that its make
target writes but that is missing, or a key that is not a number, is an error naming the figure:
no figure is given a default or dropped. A figure that needs a row not yet built has no value
and stands in the not-met table as "not built".
"""
import json
import math
import operator
import os
import re
import sys
from dataclasses import dataclass
from fnmatch import fnmatch
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "reports" / "figures.md"
SPEC = "docs/specification.md"
RECORDS = "build/records"
OPS = {"<=": operator.le, "<": operator.lt, ">=": operator.ge, ">": operator.gt}

# Every file a figure or a row reads, with what writes it. A path outside this map is an error:
# a typo must not leave a row waiting for a file nothing will ever write. Those whose make target
# does not exist yet are what the specification's unbuilt parts will write.
OUTPUTS = {
    "build/results/cells.json": "make cells",
    "build/results/drc.json": "make drc",
    "build/results/lvs.json": "make lvs",
    "build/results/xor.json": "make xor",
    "build/results/functional.json": "make char",
    "build/results/kit_bench.json": "make report",
    "build/results/tiles.json": "make testarray",
    "build/results/test_array.json": "make testarray",
    "build/array/results.json": "make array",
    "build/drvcol/results.json": "make drvcol",
    "build/macros/results.json": "make macros",
    "build/block/summary.json": "make block",
    "build/records/*.json": "make test",
    "lef/zapla.lef": "make views",
    "lef/zapla_array.lef": "make views",
    "lib/zapla_*.lib": "make views",
    "reports/seu.json": "make seu",
    "reports/setf.json": "make seu",
    "reports/pla_power.json": "make macro-power",
    "reports/bench.json": "make bench",
    "reports/ci_time_2cores.json": ".ci/run",
    "reports/ci_time_8cores.json": ".ci/run",
    # written once the parts of the specification that make them are built
    "reports/corners.json": "make corners",
    "build/gf/results.json": "make gf-demo",
    "reports/seu_macro.json": "make seu-macro",
    "build/crosscheck/results.json": "make crosscheck",
    "build/sweep/results.json": "make sweep-ci",
    "reports/sweep.json": "make sweep",
    "build/char_sweep/results.json": "make char-sweep-ci",
    "reports/char_sweep.json": "make char-sweep",
    "reports/large.json": "make large",
    "build/fsm/results.json": "make fsm",
    "build/block2/summary.json": "make block2",
}


class FigureError(RuntimeError):
    """A figure without a value it should have, or a declaration that cannot stand; the message
    names the figure or row and the file."""


def written_by(path: str) -> str:
    """The command that writes `path`; FigureError if no part of the flow does."""
    for pattern, maker in OUTPUTS.items():
        if fnmatch(path, pattern):
            return maker
    raise FigureError(f"{path} is not a file the flow writes (zapla.figures.OUTPUTS)")


def make_targets(root: Path = ROOT) -> set[str]:
    """The rules of the Makefile (the project's one map)."""
    text = (root / "Makefile").read_text() if (root / "Makefile").is_file() else ""
    names = set()
    for m in re.finditer(r"^([A-Za-z0-9_./ -]+?)\s*:(?![=])", text, re.M):
        names.update(m.group(1).split())
    return names


_TEXT: dict = {}


def _text(p: Path) -> str:
    """A file's text, read once per version (the LEF and Liberty files are read for every cell)."""
    key = (p, p.stat().st_mtime_ns, p.stat().st_size)
    if key not in _TEXT:
        _TEXT[key] = p.read_text()
    return _TEXT[key]


def _json_key(root: Path, source: str, path: str):
    """(value, None) or (None, why not)."""
    src = root / source
    if not src.is_file():
        return None, f"{source} is missing"
    try:
        node = json.loads(_text(src))
    except ValueError as e:
        return None, f"{source} is not JSON ({e})"
    for part in path.split("."):
        if not isinstance(node, dict) or part not in node:
            return None, f"{source} has no key {path!r} (at {part!r})"
        node = node[part]
    return node, None


# --- evidence: each piece answers lacks(root) -> None (it is there) or what is missing ---------
@dataclass(frozen=True)
class Lef:
    """MACRO `macro` in the committed LEF `file`."""
    file: str
    macro: str

    def paths(self):
        return (self.file,)

    def lacks(self, root):
        p = root / self.file
        if not p.is_file():
            return f"{self.file} is missing"
        if not re.search(rf"^MACRO {re.escape(self.macro)}\s*$", _text(p), re.M):
            return f"no MACRO {self.macro} in {self.file}"
        return None


def corner_names() -> tuple[str, ...]:
    """The corners zapla characterises (zapla.char.spice.CORNERS, the one list)."""
    from zapla.char.spice import CORNERS
    return tuple(CORNERS)


def kit_corner_names() -> tuple[str, ...]:
    """The corners the kit's standard-cell library ships, read from its Liberty file names."""
    from zapla.checks.kit import KIT
    folder = KIT / "libs.ref" / "sg13g2_stdcell" / "lib"
    libs = sorted(folder.glob("sg13g2_stdcell_*.lib"))
    if not libs:
        raise FigureError(f"no sg13g2_stdcell_*.lib in {folder}: the kit's corners are unknown")
    return tuple(p.stem.removeprefix("sg13g2_stdcell_") for p in libs)


@dataclass(frozen=True)
class Liberty:
    """Cell `cell` in lib/zapla_<corner>.lib for every corner (zapla's own list by default)."""
    cell: str
    corners: tuple = ()

    def _corners(self):
        return self.corners or corner_names()

    def paths(self):
        return tuple(f"lib/zapla_{c}.lib" for c in self._corners())

    def lacks(self, root):
        for f in self.paths():
            p = root / f
            if not p.is_file():
                return f"{f} is missing"
            if self.cell and not re.search(rf'^\s*cell\s*\(\s*"?{re.escape(self.cell)}"?\s*\)',
                                           _text(p), re.M):
                return f"no cell {self.cell} in {f}"
        return None


@dataclass(frozen=True)
class Verdict:
    """A verdict the flow wrote: key `path` of `source` equals `want` (True: a pass)."""
    source: str
    path: str
    want: object = True

    def paths(self):
        return (self.source,)

    def lacks(self, root):
        got, why = _json_key(root, self.source, self.path)
        if why:
            return why
        if got != self.want or type(got) is not type(self.want):
            return f"{self.source} {self.path} is {got!r}, not {self.want!r}"
        return None


@dataclass(frozen=True)
class Target:
    """A rule of the Makefile."""
    name: str

    def paths(self):
        return ()

    def lacks(self, root):
        return None if self.name in make_targets(root) else f"no make target {self.name!r}"


@dataclass(frozen=True)
class Option:
    """`zapla COMMAND` exists (and takes FLAG, and FLAG accepts VALUE) in zapla.pla.cli."""
    command: str
    flag: str = ""
    value: str = ""

    def paths(self):
        return ()

    def lacks(self, root):
        import argparse
        from zapla.pla.cli import _parser
        sub = next(a for a in _parser()._actions if isinstance(a, argparse._SubParsersAction))
        cmd = sub.choices.get(self.command)
        what = f"zapla {self.command}"
        if cmd is None:
            return f"no command `{what}`"
        if not self.flag:
            return None
        act = next((a for a in cmd._actions if self.flag in a.option_strings), None)
        if act is None:
            return f"`{what}` has no option {self.flag}"
        if self.value and act.choices is not None and self.value not in map(str, act.choices):
            return f"`{what} {self.flag}` does not accept {self.value!r}"
        return None


@dataclass(frozen=True)
class Record:
    """build/records/<key>.json, written by the suite when every test marked
    @pytest.mark.proves(key) passed (tests/conftest.py); the tests it names must still exist."""
    key: str

    def paths(self):
        return (f"{RECORDS}/{self.key}.json",)

    def lacks(self, root):
        got, why = _json_key(root, self.paths()[0], "holds")
        if why:
            return why
        if got is not True:
            misses, _ = _json_key(root, self.paths()[0], "misses")
            if misses:
                return f"{self.paths()[0]}: listed miss: " + "; ".join(sorted(set(misses.values())))
            return f"{self.paths()[0]}: a test marked proves({self.key!r}) failed"
        tests, _ = _json_key(root, self.paths()[0], "tests")
        for nodeid in tests or ["(none named)"]:
            file, _, name = nodeid.partition("::")
            name = name.split("[")[0]
            p = root / file
            if not name or not p.is_file() or not re.search(rf"^def {re.escape(name)}\(",
                                                          _text(p), re.M):
                return f"{self.paths()[0]} names {nodeid}, which is not a test of the suite"
        return None


# --- figures -------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Figure:
    key: str        # short name, unique among figures and rows
    what: str       # what is measured, in words
    op: str         # the value must be `op` the target
    target: float
    unit: str
    source: str     # results file, relative to the checkout (in OUTPUTS)
    path: str       # dotted key in it
    section: str    # the specification section that states the target
    needs: tuple = ()   # rows that must be built before the figure has a value


FIGURES = (
    Figure("cells_delay_vs_kit", "worst cell delay / its kit twin's on the same bench, kit table "
           "point, typ (the slower of rise and fall), over the cells with a twin", "<=", 1.00, "x",
           "build/results/kit_bench.json", "worst.delay_ratio", "3.1"),
    Figure("cells_energy_vs_kit", "worst cell internal energy / its kit twin's on the same bench, "
           "kit table point, typ, over the cells with a twin", "<=", 1.10, "x",
           "build/results/kit_bench.json", "worst.energy_ratio", "3.1"),
    Figure("cells_area_vs_kit", "worst cell area / its kit twin's, over the cells with a twin (to "
           "4 decimals)", "<=", 1.3333, "x", "build/results/kit_bench.json", "worst.area_ratio", "3.1"),
    Figure("and_crosspoint", "AND-plane crosspoint (one input, both lines, by one product term)",
           "<=", 1.0, "um2", "build/results/tiles.json", "and_crosspoint_um2", "4.1"),
    Figure("driver_area_per_line", "driver column area per product line, conditional "
           "evaluation (zapla_drv: its width x 0.84 um)", "<=", 8.0, "um2",
           "build/drvcol/results.json", "sizes.zapla_drv.um2_per_line", "3.4"),
    Figure("condeval_delay_cost", "conditional evaluation delay over Blair-style, extracted "
           "critical path, tt", "<=", 10.0, "%", "build/array/results.json",
           "delay_cost_pct.typ_1p20V_25C", "4.2"),
    Figure("chain_margin", "delay-chain stages shipped over the fewest that pass the "
           "critical-path bench at ss (extracted)", ">=", 1.0, "stages", "build/array/results.json",
           "chain_margin_stages", "4.2"),
    Figure("clockdelayed_power_200mhz", "6/6/38 macro active power, conditional evaluation "
           "against clock-delayed, 200 MHz, tt", "<=", -30.0, "%", "reports/pla_power.json",
           "ess6x6_38.vs_clockdelayed_pct.200", "4.4", ("clock_delayed",)),
    Figure("clockdelayed_pdp_200mhz", "6/6/38 macro power-delay product, conditional evaluation "
           "against clock-delayed, 200 MHz, tt", "<", 0.0, "%", "reports/pla_power.json",
           "ess6x6_38.pdp_vs_clockdelayed_pct.200", "4.4", ("clock_delayed",)),
    Figure("folding_saving", "folded macro area below the unfolded one, sparse case",
           ">=", 20.0, "%", "build/macros/results.json", "folded.saving_pct", "4.5",
           ("folding",)),
    Figure("offset_area_ratio", "left-right (offset) 6/6/38 macro area / the default floorplan's",
           "<=", 1.00, "x", "build/macros/results.json", "left_right.area_ratio", "4.6",
           ("offset",)),
    Figure("offset_delay_ratio", "left-right (offset) 6/6/38 CLK->OUT at tt / the default "
           "floorplan's", "<=", 1.05, "x", "build/macros/results.json", "left_right.delay_ratio",
           "4.6", ("offset",)),
    Figure("setf_width_ss", "zapla_setf filter width at ss (the narrower polarity)",
           ">=", 500.0, "ps", "reports/setf.json", "filter_width_ps.slow_1p08V_125C", "5.1"),
    Figure("harden2_b_qcrit_ss", "hardening level 2: critical charge of the OR plane's output "
           "line b at ss", ">=", 100.0, "fC", "reports/seu_macro.json", "level2.b_qcrit_fc_ss",
           "5.2", ("harden_level_2", "seu_macro")),
    Figure("harden2_strike_survived", "hardening level 2: largest single strike on any node of the "
           "4/4/12 macro that leaves the voted outputs unchanged, tt and ss", ">=", 1000.0, "fC",
           "reports/seu_macro.json", "level2.survived_fc", "5.2",
           ("harden_level_2", "seu_macro")),
    Figure("harden2_area_cost", "hardening level 2 area over level 1, 6/6/38", "<=", 15.0, "%",
           "build/macros/results.json", "harden2.area_cost_pct", "5.2", ("harden_level_2",)),
    Figure("harden2_delay_cost", "hardening level 2 CLK->OUT over level 1, 6/6/38, tt",
           "<=", 10.0, "%", "build/macros/results.json", "harden2.delay_cost_pct", "5.2",
           ("harden_level_2",)),
    Figure("shapes_built", "fraction of the shapes inside the stated limits that build and sign "
           "off (shape sweep)", ">=", 1.0, "fraction", "reports/sweep.json", "built_fraction",
           "7.2", ("shape_sweep",)),
    Figure("large_build_s", "16/24/128 personality -> GDS, LEF, Verilog on one core", "<", 30.0,
           "s", "reports/large.json", "ess16x24_128.generation_s", "14", ("limits_24_128",)),
    Figure("corner_delay_vs_kit", "worst cell delay / its kit twin on the same bench over the "
           "kit's six corners", "<=", 1.05, "x", "reports/corners.json", "worst_delay_ratio",
           "9", ("make_corners",)),
    Figure("char_sweep_pass", "fraction of the characterisation sweep's personalities that pass "
           "`zapla build --signoff --char` (every truth-table row at tt and ss after extraction, a "
           "Liberty per corner)", ">=", 1.0, "fraction", "reports/char_sweep.json", "pass_fraction",
           "10.1", ("char_sweep",)),
    Figure("condeval_power_50mhz", "6/6/38 macro active power against Blair-style, 50 MHz, tt",
           "<=", -80.0, "%", "reports/pla_power.json", "ess6x6_38.change_pct.50", "10.2"),
    Figure("dff_qcrit_ss", "zapla_dff worst critical charge at ss (extracted)",
           ">=", 13.0, "fC", "reports/seu.json", "worst_fc.zapla_dff.slow_1p08V_125C", "10.3"),
    Figure("tmr_copy_spacing", "zapla_tmrdff Activ gap between neighbouring flop copies (the "
           "smaller side)", ">=", 5.0, "um", "build/results/cells.json",
           "zapla_tmrdff.copy_gap_min_um", "10.4"),
    Figure("macro_area_6x6x38", "6/6/38 TMR macro area / the same function on the kit's cells "
           "(the smaller synthesis)", "<=", 0.70, "x", "build/macros/results.json",
           "ess6x6_38.kit_ratio", "10.5"),
    Figure("macro_area_4x4x12", "4/4/12 TMR macro area / the same function on the kit's cells "
           "(the smaller synthesis)", "<=", 0.70, "x", "build/macros/results.json",
           "ess4x4_12.kit_ratio", "10.5"),
    Figure("macro_um2_6x6x38", "6/6/38 macro area with TMR outputs", "<=", 2800.0, "um2",
           "build/macros/results.json", "ess6x6_38.areas.total", "10.5"),
    Figure("macro_um2_4x4x12", "4/4/12 macro area with TMR outputs", "<=", 1700.0, "um2",
           "build/macros/results.json", "ess4x4_12.areas.total", "10.5"),
    Figure("area_per_term_6x6x38", "6/6/38 macro area per product term, TMR rows left out",
           "<=", 25.0, "um2", "build/macros/results.json", "ess6x6_38.areas.per_term_array",
           "10.5"),
    Figure("area_per_bit_6x6x38", "6/6/38 macro area per hardened bit (its TMR rows / outputs), "
           "against the kit's 3 x sg13g2_dfrbp_1 + voter, 181.44 um2", "<=", 181.44, "um2",
           "build/macros/results.json", "ess6x6_38.areas.per_bit", "10.5"),
    Figure("tmrdff_area", "zapla_tmrdff area (voter and SET filter in)",
           "<=", 160.0, "um2", "build/results/cells.json", "zapla_tmrdff.area_um2", "10.5"),
    Figure("fsm_area_vs_kit", "largest FSM macro area / the same state table on the kit's cells "
           "with TMR state and output bits, over the machines in tests/cases", "<=", 0.70, "x",
           "build/fsm/results.json", "worst_kit_ratio", "10.5", ("kiss2_fsm",)),
    Figure("ci_2cores", "clean-clone `bash .ci/run` on 2 cores", "<=", 45.0, "min",
           "reports/ci_time_2cores.json", "wall_min", "12"),
    Figure("ci_8cores", "clean-clone `bash .ci/run` on 8 cores", "<=", 20.0, "min",
           "reports/ci_time_8cores.json", "wall_min", "12"),
    Figure("block_utilisation", "block row utilisation (row cells, taps in, fillers out)",
           ">=", 0.50, "fraction", "build/block/summary.json", "utilisation", "13"),
    Figure("block_2cores", "`make block` on 2 cores", "<=", 5.0, "min", "reports/bench.json",
           "block_2cores_min", "14"),
    Figure("block2_area_vs_kit", "second block: zapla cell area / the kit's cells on the same "
           "design", "<=", 1.30, "x", "build/block2/summary.json", "cell_area_ratio", "13",
           ("block2",)),
    Figure("block2_period_vs_kit", "second block: shortest clock period met / the kit's on the "
           "same design", "<=", 1.05, "x", "build/block2/summary.json", "period_ratio", "13",
           ("block2",)),
    Figure("generation_6x6x38", "personality -> GDS, LEF, Verilog for 6/6/38 with TMR (wall, "
           "one process)", "<", 10.0, "s", "reports/bench.json", "generation_6x6x38_s", "14"),
    Figure("minimise_10x4", "minimiser on a 10-input 4-output function (the slower of cmp5 and "
           "rand10x4s1, CPU)", "<", 1.0, "s", "reports/bench.json", "minimise_10x4_s", "14"),
    Figure("gf_pla_overhead", "zapla.gf.pla on 6/6/38 over `zapla build` of the same personality "
           "(the import of ihp left out)", "<=", 2.0, "s", "reports/bench.json",
           "gf_pla_overhead_s", "14", ("gdsfactory",)),
)


BY_KEY = {f.key: f for f in FIGURES}


# --- rows: cells, features, planted faults ---------------------------------------------------------
@dataclass(frozen=True)
class Row:
    key: str        # unique among figures and rows
    kind: str       # 'cell', 'feature' or 'fault'
    what: str
    section: str    # the specification section that promises it
    evidence: tuple  # every piece must be there for the row to be built


KINDS = ("cell", "feature", "fault")
LIBRARY_LEF, ARRAY_LEF = "lef/zapla.lef", "lef/zapla_array.lef"
# the specification's section for each family of cells, by the module that draws them
FAMILY_SECTION = {"logic": "3.1", "template": "3.2", "driver": "3.3", "array": "3.4",
                  "seq": "3.5", "harden": "3.6", "tmr": "3.6"}


def signed_off(name: str) -> tuple:
    """Kit DRC, kit LVS and the XOR against the kit's cells, clean, in build/results/."""
    return tuple(Verdict(f"build/results/{c}.json", f"{name}.clean") for c in ("drc", "lvs", "xor"))


def row_cell(name: str, section: str, liberty: bool = True, proof: Verdict | None = None) -> Row:
    """A template row cell: its MACRO in the library LEF, its cell in every corner's Liberty
    (unless it is a dynamic cell, which has none), signed off, and working after extraction
    (the functional, tie and rail checks; a dynamic cell's proof is the critical-path bench)."""
    ev = (Lef(LIBRARY_LEF, name), *((Liberty(name),) if liberty else ()), *signed_off(name),
          proof or Verdict("build/results/functional.json", f"{name}.clean"))
    return Row(name, "cell", f"row cell {name}", section, ev)


def array_cell(name: str, section: str = "3.4") -> Row:
    """A cell drawn at the array's pitch: its MACRO in the array LEF, signed off and working
    after extraction like a row cell."""
    return Row(name, "cell", f"array cell {name}", section,
               (Lef(ARRAY_LEF, name), *signed_off(name),
                Verdict("build/results/functional.json", f"{name}.clean")))


def column_cell(name: str) -> Row:
    """A driver-column tile: its MACRO in the array LEF; signed off where it works, in slices of
    16 and 17 product lines between the planes (kit DRC and deep LVS, the 16-line slice
    extracted, the XOR against the kit's cells: `make drvcol`); working after extraction through
    the critical-path bench (section 10.1), and inside both macro cases."""
    return Row(name, "cell", f"driver-column tile {name}", "3.4",
               (Lef(ARRAY_LEF, name), Verdict("build/drvcol/results.json", f"{name}.clean"),
                Verdict(DYNAMIC_PROOF, f"cells.{name}.clean"),
                Verdict("build/macros/results.json", "ess4x4_12.pass"),
                Verdict("build/macros/results.json", "ess6x6_38.pass")))


def tile_cell(name: str) -> Row:
    """A crosspoint tile: its MACRO in the array LEF; signed off inside the test array (kit DRC
    and LVS of both variants) and proven inside both macro cases."""
    return Row(name, "cell", f"crosspoint tile {name}", "3.4",
               (Lef(ARRAY_LEF, name), Verdict("build/results/test_array.json", "condeval.clean"),
                Verdict("build/results/test_array.json", "blair.clean"),
                Verdict("build/macros/results.json", "ess4x4_12.pass"),
                Verdict("build/macros/results.json", "ess6x6_38.pass")))


# Cells the specification promises that are not drawn yet (section, Liberty or not). A cell
# leaves this list when it enters zapla.cells.CELLS: declared in both, it is an error.
PROMISED_CELLS = {
    **{n: ("3.1", True) for n in (
        "zapla_and2_1", "zapla_or2_1", "zapla_nand3_1", "zapla_nor3_1", "zapla_nand2b_1",
        "zapla_nor2b_1", "zapla_xor2_1", "zapla_xnor2_1", "zapla_a21oi_1", "zapla_o21ai_1",
        "zapla_a22oi_1", "zapla_mux2_1", "zapla_inv_4", "zapla_inv_8", "zapla_buf_4",
        "zapla_buf_8")},
    "zapla_dffr": ("3.5", True),
}
COLUMN_CELLS = ("zapla_drv", "zapla_drv_blair")
PROMISED_ARRAY_CELLS = ("zapla_inbuf_col", "zapla_outbuf_col", "zapla_offset")
# the dynamic row cells are proven by the critical-path bench (zapla.char.array_bench)
DYNAMIC_PROOF = "build/array/results.json"


def cell_rows() -> list[Row]:
    """A row per cell: those drawn (zapla.cells), the crosspoint tiles, and those promised."""
    from zapla.cells import CELLS, INFO
    from zapla.cells.array import AND_KINDS, OR_KINDS
    rows = []
    for name, draw in CELLS.items():
        fn = getattr(draw, "func", draw)
        section = FAMILY_SECTION[fn.__module__.rsplit(".", 1)[1]]
        dynamic = INFO[name].kind == "dynamic"
        rows.append(row_cell(name, section, liberty=not dynamic,
                             proof=Verdict(DYNAMIC_PROOF, f"cells.{name}.clean") if dynamic else None))
    rows += [tile_cell(n) for n in (*AND_KINDS.values(), *OR_KINDS.values())]
    rows += [row_cell(n, s, liberty=lib) for n, (s, lib) in PROMISED_CELLS.items()]
    rows += [column_cell(n) for n in COLUMN_CELLS]
    rows += [array_cell(n) for n in PROMISED_ARRAY_CELLS]
    return rows


MACROS = "build/macros/results.json"

FEATURES = (
    Row("conditional_evaluation", "feature", "dynamic NOR-NOR array with conditional evaluation "
        "(the default variant), both macro cases proven", "4.2",
        (Option("build", "--variant", "condeval"), Verdict(MACROS, "ess4x4_12.pass"),
         Verdict(MACROS, "ess6x6_38.pass"))),
    Row("blair", "feature", "Blair-style variant for comparison: test array signed off, critical "
        "path and power sweep", "4.3",
        (Option("build", "--variant", "blair"), Verdict("build/results/test_array.json", "blair.clean"),
         Verdict(DYNAMIC_PROOF, "correct_by_driver.blair"), Target("macro-power"))),
    Row("clock_delayed", "feature", "clock-delayed variant (`zapla build --variant clockdelayed`), "
        "both cases proven", "4.4",
        (Option("build", "--variant", "clockdelayed"), Verdict(MACROS, "clockdelayed.pass"))),
    Row("folding", "feature", "folding: two inputs or two outputs share a column "
        "(`zapla build --fold`), the sparse case and both cases proven", "4.5",
        (Option("build", "--fold"), Verdict(MACROS, "folded.pass"))),
    Row("offset", "feature", "OR-plane offset floorplan (`zapla build --io left-right`), both "
        "cases proven", "4.6",
        (Option("build", "--io", "left-right"), Verdict(MACROS, "left_right.pass"),
         Lef(ARRAY_LEF, "zapla_offset"))),
    Row("harden_level_1", "feature", "hardening level 1: SET filter, three flop copies and voter on "
        "every output, both cases proven through the TMR outputs", "5.2",
        (Lef(LIBRARY_LEF, "zapla_tmrdff"), Verdict(MACROS, "ess4x4_12.pass"),
         Verdict(MACROS, "ess6x6_38.pass"))),
    Row("harden_level_2", "feature", "hardening level 2: hardened output lines "
        "(`zapla build --harden 2`), both cases proven", "5.2",
        (Option("build", "--harden", "2"), Verdict(MACROS, "harden2.pass"))),
    Row("pla_input", "feature", "Berkeley PLA input: read, errors with file:line, built into "
        "macros", "6.1", (Option("build"), Record("pla_input"), Verdict(MACROS, "ess6x6_38.pass"))),
    Row("equations_input", "feature", "Boolean equations input (`zapla equations`)", "6.2",
        (Option("equations"), Record("equations_input"))),
    Row("minimiser", "feature", "minimiser and exhaustive verifier (`zapla minimise`, "
        "`zapla verify`)", "6.3", (Option("minimise"), Option("verify"), Record("minimiser"))),
    Row("kiss2_fsm", "feature", "KISS2 state machines (`zapla fsm`): state fed back inside the "
        "macro, a reset pin, walked after extraction", "6.4",
        (Option("fsm"), Verdict("build/fsm/results.json", "pass"))),
    Row("shape_sweep", "feature", "every personality inside the limits builds and signs off "
        "(`make sweep`; a fixed subset in CI)", "7.2",
        (Target("sweep"), Verdict("build/sweep/results.json", "pass"),
         Verdict("reports/sweep.json", "pass"))),
    Row("char_sweep", "feature", "every personality works after extraction: `zapla build "
        "--signoff --char` on an output always 0 or always 1, one term, one input, an output "
        "that changes once, both drivers with and without TMR, and random shapes (`make "
        "char-sweep`; eight in CI)", "10.1",
        (Target("char-sweep"), Verdict("build/char_sweep/results.json", "pass"),
         Verdict("reports/char_sweep.json", "pass"))),
    Row("limits_24_128", "feature", "limits of 24 outputs with TMR and 128 product terms, a "
        "12/16/64 case proven in CI and 16/24/128 in `make`", "7.2",
        (Verdict(MACROS, "ess12x16_64.pass"), Verdict("reports/large.json", "ess16x24_128.pass"))),
    Row("library_views", "feature", "library LEF, Liberty and Verilog with specify, regenerated "
        "equal to the committed files", "8", (Target("views"), Record("library_views"))),
    Row("macro_views", "feature", "macro views: GDS, CDL, block LEF, Liberty and Verilog per "
        "case", "8", (Record("macro_views"),)),
    Row("gdsfactory", "feature", "gdsfactory components of every cell and of the macro, with "
        "the demonstration signed off (`make gf-demo`)", "8",
        (Target("gf-demo"), Verdict("build/gf/results.json", "pass"))),
    Row("make_corners", "feature", "`make corners`: every cell and both macro cases at the kit's "
        "six corners", "9",
        (Target("corners"), Liberty("", kit_corner_names()), Verdict("reports/corners.json", "pass"))),
    Row("critical_path", "feature", "the critical path of both drivers at tt and ss on extracted "
        "netlists, 200 MHz", "10.1", (Target("array"), Verdict(DYNAMIC_PROOF, "correct"))),
    Row("seu_cells", "feature", "critical charge per storage node of the flops and the array's "
        "dynamic nodes, single-copy injection (`make seu`)", "10.3",
        (Target("seu"), Verdict("reports/seu.json", "single_copy_pass"))),
    Row("seu_macro", "feature", "single-event sweep over every node of the extracted macro "
        "(`make seu-macro`)", "10.3",
        (Target("seu-macro"), Verdict("reports/seu_macro.json", "pass"))),
    Row("crosscheck", "feature", "independent check of every Liberty entry type and every "
        "reported figure (its own extraction, benches and Liberty reader)", "10.6",
        (Target("crosscheck"), Verdict("build/crosscheck/results.json", "pass"))),
    Row("block", "feature", "a block with its PLA macro placed, routed and signed off", "13",
        (Target("block"), Verdict("build/block/summary.json", "pass"))),
    Row("block_signoff", "feature", "the block timed from its sign-off specification at the three "
        "corner-RC pairs", "13", (Verdict("build/block/summary.json", "signoff.pass"),)),
    Row("block2", "feature", "a second block synthesised onto zapla's cells and onto the kit's, "
        "compared", "13", (Verdict("build/block2/summary.json", "pass"),)),
)

# Planted faults (specification 11): the test that plants each marks itself
# @pytest.mark.proves("fault_<name>") and passes only when the check it plants into fails. Those
# that need the product rebuilt are patches under tests/faults/ applied to a copy of the checkout
# (tests/test_faults.py); the product itself carries no fault.
def fault(name: str, what: str) -> Row:
    return Row(f"fault_{name}", "fault", what, "11", (Record(f"fault_{name}"),))


FAULTS = (
    fault("drc_metal1_space", "a Metal1 shape 0.12 um from a strap (M1.b 0.18): kit DRC fails, "
          "charged to that cell alone"),
    fault("lvs_contact", "the poly contact of inv_1's input removed: LVS fails"),
    fault("lvs_inner_node", "buf_1's inner node cut: LVS fails"),
    fault("lvs_width", "a wrong W in a schematic: LVS fails, not a warning"),
    # LVS at its edges (the deck compares MOS W and L to 1e-6 of their mean, zapla/checks/lvs.py)
    fault("lvs_w_above", "one device's W one grid step (0.005 um) above, and just past the "
          "tolerance: LVS fails on that device alone"),
    fault("lvs_w_below", "one device's W one grid step below, and just past the tolerance: LVS "
          "fails on that device alone"),
    fault("lvs_l_longer", "one device's L one grid step longer, and just past the tolerance: LVS "
          "fails on that device alone"),
    fault("lvs_port_swap", "two ports swapped in a cell's .SUBCKT line only (A and Y of "
          "zapla_inv_1, CLK and D of zapla_dff): LVS fails"),
    fault("lvs_port_missing", "a schematic port missing from the layout: the LVS wrapper's own "
          "check fails"),
    fault("lvs_unnamed_net", "a port net matched to an unnamed layout net: the LVS wrapper's own "
          "check fails"),
    fault("xor_kit_copy", "a renamed and a mirrored kit cell: the XOR finds them"),
    fault("lef_pin", "a LEF pin moved off its shape, a pin removed: the LEF check fails"),
    fault("liberty_halved", "a Liberty delay halved: the table check fails"),
    fault("verilog_function", "a Verilog model with a wrong function: the truth-table check "
          "fails"),
    fault("record_moved_shape", "one shape of one cell moved: make test refuses that cell's "
          "characterisation record, naming it"),
    fault("and_plane", "an AND-plane '1' made '-' (a patch on a copy): the macro's truth table "
          "fails"),
    fault("race_bench", "zapla_dlychain drawn without a delay stage (a patch on a copy): the "
          "critical-path bench fails at tt and ss"),
    fault("race_macro", "zapla_dlychain without a delay stage in an extracted macro (a patch on a "
          "copy): wrong at ss at a clock the shipped chain meets"),
    fault("tmr_clock_cut", "one zapla_tmrdff copy's clock tied to VSS in its layout (a patch on a "
          "copy): the logic test passes, single-copy injection flags it"),
    fault("kit_netlist", "one output of the kit-cell alternative inverted: its netlist check "
          "fails"),
    fault("minimiser", "a damaged cover: the verifier finds the differing row"),
    fault("figure_regress", "a met figure moved past its target: the figures audit fails"),
    fault("row_evidence", "a built cell's MACRO removed from the LEF: its row returns to the "
          "not-met table"),
    # the independent check's damaged copies (specification 10.6)
    fault("liberty_delay_x2", "one Liberty delay table x2: the independent check fails"),
    fault("liberty_rise_fall_swapped", "one arc's rise and fall tables swapped: the independent "
          "check fails"),
    fault("liberty_sense_flipped", "one timing_sense flipped: the independent check fails"),
    fault("liberty_setup_smaller", "a setup replaced by the smaller candidate: the independent "
          "check fails"),
    fault("report_figure_x2", "a report with one figure x2: the independent check fails"),
    # one item failing alone: each must fail the check it is planted into, the rest passing
    fault("one_corner_arc", "one arc's slow-corner fall delay at +10.5 % and at -10.5 %, the other "
          "corners exact: the table check fails"),
    fault("one_pin_off", "one pin of a multi-pin cell 0.005 um off its shape, the rest exact: the "
          "LEF check fails"),
    fault("one_row_at_ss", "one truth-table row wrong at ss only: the macro check fails"),
    fault("one_level_at_ss", "one output level 1 mV past its margin at ss only, high and low: the "
          "functional check fails"),
    fault("tmr_copy_d_cut", "one zapla_tmrdff copy's D cut: single-copy injection flags it"),
    fault("one_xor_layer", "a kit cell copy differing in one layer of three: the XOR passes it as "
          "not equal, and all three equal is caught"),
    fault("block_hold_fast", "the block's hold at the fast corner 1 ps negative, the rest met: "
          "sign-off fails"),
    fault("one_figure_past", "one figure of the list just past its target, the rest met: it alone "
          "moves to the not-met table"),
)


def rows() -> tuple[Row, ...]:
    return (*cell_rows(), *FEATURES, *FAULTS)


# --- declarations checked: the bad input of specification 12 ------------------------------------
def spec_sections(root: Path = ROOT) -> dict[str, str]:
    """{section number: its text} from the specification's numbered headings."""
    text = (root / SPEC).read_text() if (root / SPEC).is_file() else ""
    out, cur = {}, None
    for line in text.splitlines():
        m = re.match(r"^#{2,4} (\d+(?:\.\d+)*)\.? ", line)
        if m:
            cur = m.group(1)
            out[cur] = ""
        elif cur:
            out[cur] += line + "\n"
    return out


def check_declarations(figures=FIGURES, rows_=None, root: Path = ROOT) -> list[str]:
    """What is wrong with the declarations themselves (empty: nothing): a key declared twice, a
    section the specification does not have, a path no part of the flow writes, a kind or
    comparison unknown, a figure needing a row that is not declared."""
    rows_ = rows() if rows_ is None else rows_
    bad, seen = [], set()
    sections = spec_sections(root)
    for item in (*figures, *rows_):
        if item.key in seen:
            bad.append(f"{item.key}: declared twice")
        seen.add(item.key)
        if item.section not in sections:
            bad.append(f"{item.key}: cites specification {item.section}, which {SPEC} does not have")
    row_keys = {r.key for r in rows_}
    for f in figures:
        if f.op not in OPS:
            bad.append(f"{f.key}: unknown comparison {f.op!r}")
        bad += [f"{f.key}: needs {n!r}, which is not a declared row" for n in f.needs
                if n not in row_keys]
        try:
            written_by(f.source)
        except FigureError as e:
            bad.append(f"{f.key}: {e}")
    for r in rows_:
        if r.kind not in KINDS:
            bad.append(f"{r.key}: unknown kind {r.kind!r}")
        if not r.evidence:
            bad.append(f"{r.key}: no evidence")
        for ev in r.evidence:
            for p in ev.paths():
                try:
                    written_by(p)
                except FigureError as e:
                    bad.append(f"{r.key}: {e}")
    return bad


# --- measuring --------------------------------------------------------------------------------------
def missing(row: Row, root: Path = ROOT) -> list[str]:
    """What of the row's evidence is not there (empty: built)."""
    return [w for w in (ev.lacks(root) for ev in row.evidence) if w]


def measure(fig: Figure, root: Path = ROOT) -> float:
    """The measured value of `fig` from its source under `root`."""
    got, why = _json_key(root, fig.source, fig.path)
    if why:
        hint = f" (run {written_by(fig.source)})" if why.endswith("is missing") else ""
        raise FigureError(f"{fig.key}: {why}{hint}")
    if isinstance(got, bool) or not isinstance(got, (int, float)) or not math.isfinite(got):
        raise FigureError(f"{fig.key}: {fig.source} key {fig.path!r} is {got!r}, not a number")
    return float(got)


@dataclass
class State:
    values: dict        # figure key -> measured value
    unbuilt: dict       # figure or row key -> what is missing (a figure: the rows it needs)
    errors: list        # figures that should have a value and do not


def measure_all(root: Path = ROOT, figures=FIGURES, rows_=None) -> State:
    rows_ = rows() if rows_ is None else rows_
    st = State({}, {}, [])
    for r in rows_:
        gone = missing(r, root)
        if gone:
            st.unbuilt[r.key] = gone
    for f in figures:
        waiting = [n for n in f.needs if n in st.unbuilt]
        if waiting:
            st.unbuilt[f.key] = [f"needs {', '.join(waiting)}"]
            continue
        try:
            st.values[f.key] = measure(f, root)
        except FigureError as e:
            st.errors.append(str(e))
    return st


def is_met(fig: Figure, value: float) -> bool:
    return OPS[fig.op](value, fig.target)


def fmt(v: float) -> str:
    """Five significant digits (a ratio of 1.0003 must not read as its target 1): what the table
    shows and what the audit compares."""
    return f"{v:.5g}"


def split(st: State, figures=FIGURES) -> tuple[list, list]:
    """(met, not met) as lists of figures; one without a value is not met."""
    met = [f for f in figures if f.key in st.values and is_met(f, st.values[f.key])]
    return met, [f for f in figures if f not in met]


def _fig_row(f: Figure, st: State) -> str:
    v = fmt(st.values[f.key]) if f.key in st.values else \
        "not built" if f.key in st.unbuilt else "no value"
    return (f"| {f.key} | {f.what} | {v} | {f.op} {fmt(f.target)} | {f.unit} | {f.section} | "
            f"{written_by(f.source)}: `{f.source}` {f.path} |")


def _row_row(r: Row, st: State) -> str:
    gone = st.unbuilt.get(r.key, [])
    state = "; ".join(gone[:2]) + (f" (+{len(gone) - 2} more)" if len(gone) > 2 else "") \
        if gone else "built"
    return f"| {r.key} | {r.kind} | {r.what} | {r.section} | {state} |"


FIG_HEAD = ["| figure | what | measured | target | unit | specification | measured by (source, key) |",
            "|---|---|---|---|---|---|---|"]
ROW_HEAD = ["| row | kind | what | specification | evidence missing |", "|---|---|---|---|---|"]


def not_met_table(st: State, figures=FIGURES, rows_=None) -> list[str]:
    rows_ = rows() if rows_ is None else rows_
    _, miss = split(st, figures)
    todo = [r for r in rows_ if r.key in st.unbuilt]
    return [f"## Not met ({len(miss)} figures, {len(todo)} not built)", "",
            f"### Figures not met ({len(miss)})", "", *FIG_HEAD, *(_fig_row(f, st) for f in miss), "",
            f"### Not built ({len(todo)})", "", *ROW_HEAD, *(_row_row(r, st) for r in todo)]


def report(st: State, figures=FIGURES, rows_=None) -> str:
    rows_ = rows() if rows_ is None else rows_
    met, _ = split(st, figures)
    built = [r for r in rows_ if r.key not in st.unbuilt]
    return "\n".join([
        "# zapla figures", "",
        "Written by `make figures` (zapla.figures) from the latest measured values and evidence; "
        "every target, cell, feature and planted fault of the specification "
        "(docs/specification.md) is declared once in zapla/figures.py with the section that "
        "states it. Sources under build/ are measured by `make test` on every CI run; those under "
        "reports/ by `make` (the main job) or a 2-core clean-clone `.ci/run`, and committed. CI "
        "prints the not-met table at the end of every run. No release is tagged while it has a "
        "row.", "",
        *not_met_table(st, figures, rows_), "",
        f"## Met ({len(met)} figures, {len(built)} built)", "",
        f"### Figures met ({len(met)})", "", *FIG_HEAD, *(_fig_row(f, st) for f in met), "",
        f"### Built ({len(built)})", "", *ROW_HEAD, *(_row_row(r, st) for r in built), ""])


def read_report(text: str) -> dict:
    """{key: (table, shown)} from a figures.md; table is 'met', 'not met', 'built' or 'not built',
    shown the measured value (figures) or the missing evidence (rows)."""
    out, table = {}, None
    for line in text.splitlines():
        if line.startswith("### "):
            table = {"### Figures not met": "not met", "### Not built": "not built",
                     "### Figures met": "met", "### Built": "built"}.get(line.split(" (")[0])
        elif line.startswith("| ") and table and not line.startswith(("| figure ", "| row ")):
            cols = [c.strip() for c in line.strip("|").split("|")]
            out[cols[0]] = (table, cols[2] if table in ("met", "not met") else cols[-1])
    return out


def audit(committed: dict, st: State, figures=FIGURES, rows_=None) -> list[str]:
    """What makes the committed list untrue or shows a regression (empty: none). committed:
    read_report() of the committed reports/figures.md; st: just measured."""
    rows_ = rows() if rows_ is None else rows_
    bad = list(st.errors)
    for f in figures:
        if f.key not in committed:
            bad.append(f"{f.key}: declared but not in reports/figures.md (run make figures)")
            continue
        table, shown = committed[f.key]
        if f.key not in st.values:
            if table == "met":
                bad.append(f"{f.key}: REGRESSED: was met, now {'; '.join(st.unbuilt.get(f.key, ['no value']))}")
            continue
        now_met = is_met(f, st.values[f.key])
        if table == "met" and not now_met:
            bad.append(f"{f.key}: REGRESSED: was met, now {fmt(st.values[f.key])} {f.unit} against "
                       f"{f.op} {fmt(f.target)}")
        elif table == "not met" and (now_met or shown != fmt(st.values[f.key])):
            bad.append(f"{f.key}: the list says {shown} {f.unit} (not met), just measured "
                       f"{fmt(st.values[f.key])}: run make figures and commit reports/figures.md")
    for r in rows_:
        if r.key not in committed:
            bad.append(f"{r.key}: declared but not in reports/figures.md (run make figures)")
            continue
        table = committed[r.key][0]
        if table == "built" and r.key in st.unbuilt:
            bad.append(f"{r.key}: REGRESSED: was built, now {'; '.join(st.unbuilt[r.key])}")
        elif table == "not built" and r.key not in st.unbuilt:
            bad.append(f"{r.key}: the list says not built, its evidence is all there: run make "
                       f"figures and commit reports/figures.md")
    keys = {x.key for x in (*figures, *rows_)}
    bad += [f"{k}: in reports/figures.md but not declared" for k in committed if k not in keys]
    return bad


def outputs_present(root: Path = ROOT) -> list[str]:
    """Every output whose make target exists must be there after make test (or be committed)."""
    targets, bad = make_targets(root), []
    for pattern, maker in OUTPUTS.items():
        target = maker.split()[1] if maker.startswith("make ") else None
        if target and target not in targets:
            continue                                   # its part of the flow is not built yet
        if not list(root.glob(pattern)):
            bad.append(f"{pattern}: {maker} exists but the file is not there")
    return bad


def main(argv, root: Path = ROOT, figures=FIGURES, rows_=None, out: Path = REPORT) -> int:
    rows_ = rows() if rows_ is None else rows_
    wrong = check_declarations(figures, rows_, root)
    if wrong:                  # nothing written half: the committed list stays as it was
        for w in wrong:
            print(f"figures: ERROR {w}", file=sys.stderr)
        print(f"figures: {len(wrong)} bad declaration(s); nothing written", file=sys.stderr)
        return 1
    st = measure_all(root, figures, rows_)
    for e in st.errors:
        print(f"figures: ERROR {e}", file=sys.stderr)
    if argv[:1] == ["--not-met"]:
        print("\n".join(not_met_table(st, figures, rows_)))
        return 1 if st.errors else 0
    if argv[:1] == ["--audit"]:
        committed = read_report(out.read_text()) if out.is_file() else {}
        bad = audit(committed, st, figures, rows_) + outputs_present(root)
        for b in bad:
            print(f"figures: {b}", file=sys.stderr)
        print(f"figures audit: {'the committed list holds' if not bad else f'{len(bad)} problem(s)'}")
        return 1 if bad else 0
    if argv:
        print(__doc__)
        return 2
    if st.errors:
        print(f"figures: {len(st.errors)} figure(s) without a measured value; {out.name} not "
              f"written", file=sys.stderr)
        return 1
    out.write_text(report(st, figures, rows_))
    met, miss = split(st, figures)
    print(f"wrote {out}: {len(met)} figures met, {len(miss)} not met; "
          f"{sum(r.key not in st.unbuilt for r in rows_)} rows built, "
          f"{sum(r.key in st.unbuilt for r in rows_)} not built")
    print("\n".join(not_met_table(st, figures, rows_)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
