"""zapla cells: each name maps to the function call that draws it.

Sizes (W in um, L = 0.13 um) are ours; the independently written schematics in schematics/ state
the same.
"""
from dataclasses import dataclass, field
from functools import partial

from zapla.cells import driver, harden, logic, seq, template, tmr

# The clock delay chain of the conditional-evaluation array: DLYCHAIN_STAGES stages of two
# inverters and one more (CLK to CLKD_B, inverted), each DLYCHAIN_SIZE (W NMOS, W PMOS in um).
# zapla.char.array_bench shows at ss that one stage fewer still wins the race (the margin); the
# tiler places this cell and no other chain.
DLYCHAIN_STAGES = 2
DLYCHAIN_SIZE = (0.40, 0.60)
CELLS = {
    "zapla_inv_1": partial(logic.inv, "zapla_inv_1", wn=0.74, wp=1.12, fingers=1, width=1.44),
    "zapla_inv_2": partial(logic.inv, "zapla_inv_2", wn=0.74, wp=1.12, fingers=2, width=1.92),
    "zapla_buf_1": partial(logic.buf, "zapla_buf_1", wn1=0.52, wp1=0.80, wn2=0.76, wp2=1.16,
                           fingers2=1, width=1.92),
    "zapla_buf_2": partial(logic.buf, "zapla_buf_2", wn1=0.74, wp1=1.12, wn2=0.74, wp2=1.12,
                           fingers2=2, width=2.40),
    # two-input NAND / NOR (series stack at the template's largest W, parallel devices as inv_1):
    # NAND NMOS 0.98 in series (0.49 effective, 2/3 of inv_1's 0.74; 2 x 0.74 would need 1.48,
    # over the template's 0.98 NMOS zone), PMOS 1.12 each; NOR PMOS 1.82 in series (0.91 effective,
    # 0.8 of inv_1's 1.12; the zone holds 1.82), NMOS 0.74 each. Both 4 sites, as the kit's.
    "zapla_nand2_1": partial(logic.gate2, "zapla_nand2_1", nand=True, wn=0.98, wp=1.12, width=1.92),
    "zapla_nor2_1": partial(logic.gate2, "zapla_nor2_1", nand=False, wn=0.74, wp=1.82, width=1.92),
    # PLA periphery drawn as row cells: the complementing input buffer and the clock delay chain
    # (DLYCHAIN_STAGES above; zapla.char.array_bench gives the race it must win)
    "zapla_inbuf": partial(logic.buf, "zapla_inbuf", wn1=0.50, wp1=0.75, wn2=0.50, wp2=0.75,
                           fingers2=1, width=1.92, out_pin="XT", inner_pin="XC"),
    "zapla_dlychain": partial(logic.inv_chain, "zapla_dlychain",
                              [DLYCHAIN_SIZE] * (2 * DLYCHAIN_STAGES + 1),
                              [None] * 2 * DLYCHAIN_STAGES + ["CLKD_B"], 5.28, in_pin="CLK"),
    "zapla_pdrv": partial(driver.pdrv, "zapla_pdrv", False, 1.92),
    "zapla_pdrv_blair": partial(driver.pdrv, "zapla_pdrv_blair", True, 1.44),
    "zapla_condeval": partial(driver.condeval, "zapla_condeval", 2.88),
    "zapla_ifc": partial(logic.buf, "zapla_ifc", wn1=0.40, wp1=0.60, wn2=0.50, wp2=0.75,
                         fingers2=1, width=1.92, out_pin="C"),
    "zapla_outbuf": partial(driver.outbuf, "zapla_outbuf", 4.80),
    "zapla_tiehi": partial(template.tie, "zapla_tiehi", high=True),
    "zapla_tielo": partial(template.tie, "zapla_tielo", high=False),
    "zapla_tap": partial(template.tap, "zapla_tap"),
    "zapla_fill_1": partial(template.fill, "zapla_fill_1", 0.48),
    "zapla_fill_2": partial(template.fill, "zapla_fill_2", 0.96),
    "zapla_fill_4": partial(template.fill, "zapla_fill_4", 1.92),
    "zapla_fill_8": partial(template.fill, "zapla_fill_8", 3.84),
    # positive-edge static D flip-flop of clocked inverters (specification 3.5), 15 sites
    "zapla_dff": partial(seq.dff, "zapla_dff", 7.20),
    # hardening (specification 3.6): majority voter (mirror gate + inverter) and SET filter
    "zapla_maj3": partial(harden.maj3, "zapla_maj3"),
    "zapla_setf": partial(harden.setf, "zapla_setf"),
    # TMR flip-flop: filter, three dff copies apart, voter (zapla.cells.tmr)
    "zapla_tmrdff": partial(tmr.tmrdff, "zapla_tmrdff"),
}


@dataclass(frozen=True)
class CellInfo:
    """What the views need to know of a cell besides its layout.

    kind: 'comb' (logic), 'dynamic' (clocked node, no Liberty), 'tiehi', 'tielo', 'tap' or 'fill'. outputs: pin -> Liberty function.
    lef_class: the LEF CLASS line. Every cell has the power pins VDD and VSS.
    """
    kind: str
    footprint: str
    lef_class: str
    inputs: tuple = ()
    outputs: dict = field(default_factory=dict)


def _comb(footprint, inp, out, fn):
    return CellInfo("comb", footprint, "CORE", (inp,), {out: fn})


INFO = {
    "zapla_inv_1": _comb("inv", "A", "Y", "!A"),
    "zapla_inv_2": _comb("inv", "A", "Y", "!A"),
    "zapla_buf_1": _comb("buf", "A", "X", "A"),
    "zapla_buf_2": _comb("buf", "A", "X", "A"),
    "zapla_nand2_1": CellInfo("comb", "nand2", "CORE", ("A", "B"), {"Y": "!(A&B)"}),
    "zapla_nor2_1": CellInfo("comb", "nor2", "CORE", ("A", "B"), {"Y": "!(A|B)"}),
    "zapla_inbuf": CellInfo("comb", "inbuf", "CORE", ("A",), {"XC": "!A", "XT": "A"}),
    "zapla_dlychain": CellInfo("comb", "dlychain", "CORE", ("CLK",), {"CLKD_B": "!CLK"}),
    # dynamic: the product-line drivers, whose A is a pre-discharged node, not a function of the
    # inputs; they are proved by the critical-path bench (zapla.char.array_bench), not by Liberty
    "zapla_pdrv": CellInfo("dynamic", "pdrv", "CORE", ("CLK", "CUT"), {"A": ""}),
    "zapla_pdrv_blair": CellInfo("dynamic", "pdrv", "CORE", ("CLK",), {"A": ""}),
    "zapla_outbuf": CellInfo("dynamic", "outbuf", "CORE", ("CLK",), {"OUT": "", "B": ""}),
    "zapla_condeval": CellInfo("comb", "condeval", "CORE", ("A", "CLKD_B"), {"CUT": "CLKD_B&!A"}),
    "zapla_ifc": CellInfo("comb", "buf", "CORE", ("A",), {"C": "A"}),
    "zapla_tiehi": CellInfo("tiehi", "tiehi", "CORE TIEHIGH", (), {"HI": "1"}),
    "zapla_tielo": CellInfo("tielo", "tielo", "CORE TIELOW", (), {"LO": "0"}),
    "zapla_tap": CellInfo("tap", "tap", "CORE WELLTAP"),
    **{f"zapla_fill_{n}": CellInfo("fill", f"fill_{n}", "CORE SPACER") for n in (1, 2, 4, 8)},
    # seq: edge-triggered, Q takes D (IQ) when CLK rises
    "zapla_dff": CellInfo("seq", "dff", "CORE", ("CLK", "D"), {"Q": "IQ"}),
    "zapla_maj3": CellInfo("comb", "maj3", "CORE", ("A", "B", "C"), {"Y": "(A&B)|(B&C)|(A&C)"}),
    "zapla_setf": _comb("setf", "A", "Y", "A"),
    "zapla_tmrdff": CellInfo("seq", "tmrdff", "CORE", ("CLK", "D"), {"Q": "IQ"}),
}
POWER_PINS = ("VDD", "VSS")


def ports(name: str) -> tuple:
    """The port order of `name`'s subcircuit, declared here once: its inputs, then its outputs
    (in INFO's order), then POWER_PINS. Every schematic's .SUBCKT line lists its ports so
    (tests/test_lvs_edges.py), and the LVS step instances every cell by this order, never by the
    header it checks (zapla.library.lvs_context), so a header that disagrees mismatches."""
    if name not in INFO:
        raise KeyError(f"no cell {name!r} in the catalogue; known: {', '.join(INFO)}")
    info = INFO[name]
    return (*info.inputs, *info.outputs, *POWER_PINS)


# cells with Liberty, Verilog and characterisation (the dynamic drivers have none)
LIBERTY_CELLS = [n for n in CELLS if INFO[n].kind != "dynamic"]
assert set(INFO) == set(CELLS)


def build(name: str):
    if name not in CELLS:
        raise KeyError(f"no cell {name!r}; known: {', '.join(CELLS)}")
    return CELLS[name]()
