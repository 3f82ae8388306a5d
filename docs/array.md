# The zapla PLA array: circuit, tiles, pitch and orientation

## Circuit (critical path: Conditional-evaluation dynamic CMOS PLA, sections 2 and 3, Figs. 1-3)
Dynamic NOR-NOR. Each product line `a` is pre-discharged by `zapla_pdrv`'s NMOS while CLK is high.
When CLK falls, two series PMOS (CLK, then `cut`) pull `a` up unless an AND-plane pull-down holds
it low (its literal is false). `zapla_condeval` (a minimum inverter turning the delay chain's
`clkd_b` into `clkd`, and `cut = NOR(clkd, a)`) keeps `cut` low while the delayed clock is still
high, then raises it only on lines that stayed low, which opens the pull-up and ends the
short-circuit current Blair's driver (`zapla_pdrv_blair`, one PMOS on CLK) draws for the whole
evaluation. `zapla_ifc` buffers `a` onto the OR plane's gate line `c`; OR-plane pull-downs discharge
the output line `b`, which `zapla_outbuf` pre-charges while CLK is high, keeps with a weak keeper and
inverts to the output. Schematics: `schematics/zapla_*.cdl`, written from the circuit, independently of the layout.

`zapla_dlychain` with n stages is 2n+1 inverters from CLK to `clkd_b` (n = `DLYCHAIN_STAGES` = 2,
in `zapla/cells/__init__.py`). Its delay must outlast the rise of `a` at the slow corner, or the
pull-up is cut first and a true product reads false (the race). On a 16-input product line one
stage passes at ss (`make array`, tests/test_array_bench.py: the shipped chain's margin, a chain
`zapla_dlychain_1st` drawn with the same `logic.inv_chain` by zapla.char.array_pex for that bench
only); requests below 1 stage are refused. A chain with no delay stage (one inverter) is a planted
fault, a patch on a copy of the checkout (tests/faults/dlychain_no_delay.patch,
tests/test_faults.py): the critical-path bench must fail at tt and ss. In a whole extracted macro
(tests/cases/race_16in.pla) that chain does not latch the wrong value: `cut` reaches about VDD/2
and `a`, still rising, pulls it back, so the product arrives late (90 % of VDD 0.65 ns after CLK
falls against 0.37 ns, tt, measured on the earlier in-product 0-stage chain) and the macro fails at
ss at a 3.2 ns clock that the same macro with the shipped chain meets.

Sizes: AND pull-down W 0.60, OR pull-down W 0.50 (crosspoint tiles); pdrv PMOS 0.85 + 0.85 in
series against Blair's single 0.40 (the row template's smallest contacted PMOS), pre-discharge
NMOS 0.40; condeval inverter 0.40/0.60, NOR 0.40 NMOS and 1.00 + 1.00 series PMOS (so CUT rises
promptly once the delayed clock falls); delay-chain inverters 0.40/0.60; all L 0.13. The margins
are thin: with the pull-up at 0.80 the delay cost is +10.9 % over Blair; at 0.85 and a 0.80 NOR
pull-up a chain without delay no longer shows the race. Both are re-measured by the tests.

## AND plane tile (`zapla_and_1`, `zapla_and_0`, `zapla_and_x`)
One input (its true line `xt` and complement line `xc`, vertical GatPoly) by one product row (the
product line `a`, horizontal Metal1 over the drain Cont). Ground: vertical N+ strips, half on each
tile side.

| item | value | set by |
|---|---|---|
| tile | 1.11 x 0.84 um | x: 2 x (strip half 0.15 + Gat.d 0.07 + poly 0.13) + 0.41 (Cnt.c 0.07 + Cont 0.16 + Cnt.f 0.11 + Gat.d slack); y: two tracks |
| input lines | xt 0.22..0.35, xc 0.76..0.89 | Gat.d from the strips |
| pull-down tab | y 0.12..0.72 (W 0.60) | Act.b: 0.24 to the next row's tab |
| drain Cont | Cnt.f (0.11) from its gate, Gat.d (0.07) from the other line | |
| product line | Metal1 0.16 at y 0.34..0.50 | runs through every tile; M1.c1 met left/right |
| '1' | NMOS on xc (literal x: pulls a low when x = 0) | |
| '0' | NMOS on xt | |
| '-' | lines only | |

Crosspoint area: 1.11 x 0.84 = 0.932 um2 per input, 0.466 um2 per input line per product term
(target: at most 1.0).

Orientation: odd input columns are mirrored about their vertical axis, so neighbours share a ground
strip (even column: xt left of xc; odd: xc left of xt). The tile is symmetric about its
horizontal axis, so mirrored rows equal unmirrored ones. Ground strips are contacted in tap rows.

## OR plane tile (`zapla_or_1`, `zapla_or_0`)
One output line `b` (vertical Metal1) by one product row `c` (horizontal GatPoly from
`zapla_ifc`). Ground: horizontal N+ strips on row edges, half in each row.

| item | value | set by |
|---|---|---|
| tile | 0.72 x 0.84 um | x: tab 0.50 + Act.b 0.22; y: two tracks |
| c line | y 0.49..0.62 | Gat.d (0.07) below the strip |
| pull-down tab | x 0.11..0.61 (W 0.50), from the drain Cont (Cnt.f below c) to the strip | |
| output line | Metal1 0.16 at x 0.28..0.44, through every tile | |

OR crosspoint area: 0.72 x 0.84 = 0.605 um2. Orientation: odd product rows are mirrored about their
lower edge, so rows 2i and 2i+1 share one strip; strips are contacted in the tap column.

## Taps and pins
- AND tap row (2.10 um = 5 tracks, across the plane): each ground strip ends in a contacted 0.30 x
  0.42 stub (Act.d), with a ptap (pSD 0.36 x 0.70 for pSD.k, 0.28 from the stubs for pSD.d)
  between the ends, all on a Metal1 VSS band. The input lines pass through (Gat.d 0.07 from the
  stubs). Tap rows go above the first product row, every 16 rows and below the last, so every
  N+ is well inside LU.b's 20 um (16 x 0.84 + 2.10 = 15.5 um between tap rows).
- OR tap column (2.10 um wide, on the plane's c side): the same, turned on its side.
- The planes' sides get the outer halves of the edge strips, so the last pull-downs keep Act.c
  (0.23) past the gate, and c lines run 0.10 past the last OR column for Gat.c.
- Pins for the plane tests: input lines end in poly contacts with Metal1 pads (the kit's LVS reads
  labels on Metal1, not GatPoly); product lines and output lines are labelled on Metal1.

## Periphery
`zapla_inbuf`, `zapla_dlychain`, `zapla_pdrv`, `zapla_pdrv_blair`, `zapla_condeval`,
`zapla_ifc` and `zapla_outbuf` (its keeper W 0.50 / L 1.00) are 5.04 um template row cells, signed
off like the library's cells (DRC between taps and in the abutment array, LVS, XOR, extraction,
LEF; Liberty and Verilog for the static ones: inbuf, dlychain, condeval, ifc). They are not
pitch-matched to the 0.84 um product rows; the tiler routes to them instead (below).

## Floorplan of a tiled array (`zapla.pla.tiler`)
```
 [AND plane] G1 [driver band rows: 6 product rows per template row] G2 [OR plane]
 [channel: Metal3 tracks]
 [row 0: tap, inbuf x n_in, dlychain, outbuf x n_out, fill, tap]      (mirrored: VSS on top)
```
- **AND plane** with its pin row below it (`and_plane(pins_below=True)`); the **OR plane** with a
  TAP_H gap after every 16 rows (`or_plane(gap_every=16)`), so OR row k is level with AND row k
  (product line `a_k` and gate line `c_k` at the same height `y_k`). The output lines `b` are
  drawn through the gaps.
- **Driver band rows**: product k's slot (`zapla_pdrv` + `zapla_condeval` + `zapla_ifc`, 6.72 um;
  Blair: `zapla_pdrv_blair` + `zapla_ifc`, 3.36 um) sits in the band row whose height holds `y_k`;
  taps at both row ends (the rails' tie strips close every cell's long sides); unused slots are
  filler. Alternate band rows are mirrored about their shared rail.
- **Routing** (`zapla.cells.route`): Via1 onto a Metal1 pin, with a 0.21 x 0.29 Metal1 pad where
  the pin is a 0.16 um strap (`landings` keeps M1.b to the cell's other nets and EDGE_M1 to its
  sides), a vertical Metal2 drop, Metal3 along the rows. `a_k` and `c_k` run on Metal3 at `y_k`
  (a_k from a Metal1-Metal3 stack at the AND plane's edge to the slot, c_k from the slot to the OR
  plane's c pad), `cut_k` on Metal3 one track above. Drops of one band row are at least 0.41 um
  (Mn.a + Mn.b) apart, the same in every row. CLK and clkd_b are Metal2 columns through every
  band row (one per slot), brought down to their channel tracks on Metal4.
- **Channel**: one Metal3 track per net; input lines share tracks where their spans do not meet;
  drops from row 0 are Metal2, drops from above (plane pins, band columns) Metal4, so they never
  meet. Metal1 is free there, which lets the OR plane's VSS tap column reach row 0's VSS rail.
- **Supplies**: Metal2 spines in G1 join every band rail, row 0's rails (VSS on top, VDD at the
  bottom) and the AND plane's tap rows.
- The generator records every wire by net and refuses a layout in which two nets' shapes on one
  layer come closer than its space, or a via of one net lands on another's metal; it tries band
  row offsets (0.21 um steps) until one is clean.
- **LVS** runs in the kit's deep mode: flat mode lifts every label of every subcell to the top,
  where each becomes a port the schematic does not have. The netlist is written from the
  personality and the cells' independently written schematics (`tiler.netlist`), never from the layout.

Measured (reports/test_array.md): the 4 x 6 x 3 test array is 47.52 x 21.62 um (condeval) and
34.08 x 21.20 um (Blair), 0 DRC items, LVS match; the 6/6/38 case tiles to 67.2 x 53.5 um
before TMR. The driver slots dominate (8 band rows x 6 slots x 6.72 um for 38 products):
pitch-matched driver slices are the next area step.

## Status
AND and OR planes with their taps are DRC-clean with the kit deck and LVS-clean against netlists
generated from the personality (tests/test_and_plane.py). The test array with drivers is DRC- and
LVS-clean for both drivers (tests/test_test_array.py, `make testarray`). The critical-path bench
runs on extracted netlists: the row cells' own, a generated 16-tile product line and 8-tile output
line, and the other stage counts' chains, each signed off (DRC, LVS; XOR for the chains) and
extracted by zapla.char.array_pex (the schematic bench stays selectable).

## TMR rows (`tile(..., tmr=True)`, `zapla build`)
```
 [row 0: inbufs, dlychain, outbufs]            <- Metal3 tracks over it: pla<j>, CLK
 [TMR row 1: tap, zapla_tmrdff x k, fill, tap] unmirrored: its VDD rail is row 0's
 [TMR row 2: ...]                              mirrored: shares row 1's VSS rail
```
- One `zapla_tmrdff` per output; flops per row chosen for the least added area (the macro is
  widened when that pays); lower rows are shifted by whole sites where the row has room.
- Output line `pla<j>` (zapla_outbuf's OUT) drops on Metal2 to its Metal3 track over row 0 (row 0's
  cells use Metal1 only); CLK's existing Metal2 column at outbuf 0 is extended to its track. From the
  tracks, Metal4 drops (the flops use Metal1-Metal3 only) reach each flop's D through a Via1-Via3
  stack placed clear of the flop's own Metal2/Metal3 (the D pin offers columns for two drops only,
  so under a stack of three or more flops a lower flop's D jogs on Metal4 along its own row to the
  nearest clear column on its right, beyond every jog above it: no drop crosses another's jog, and
  no area is added), and its CLK through Via2-Via3 on the flop's
  own Metal2 clock line (its CLK pin lies under other nets' Metal2/3). Q gets a stack to a Metal4
  pad: the macro's output pin `OUT<j>` (labelled on Metal1 for LVS, Metal4 in the LEF).
- Supplies: two Metal2 spines over the rows' left taps join every TMR rail to row 0's.
- At most 9 outputs (10 tracks fit over row 0); every shape inside the limits builds and signs off
  (`make sweep`, reports/sweep.md).
