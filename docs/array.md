# The zapla PLA array: circuit, tiles, pitch and orientation

## Circuit (critical path: Conditional-evaluation dynamic CMOS PLA, sections 2 and 3, Figs. 1-3)
Dynamic NOR-NOR. Each product line `a` is pre-discharged by its driver's NMOS MD while CLK is high.
When CLK falls, two series PMOS (MPC on CLK, then MPX on `cut`) pull `a` up unless an AND-plane
pull-down holds it low (its literal is false). `cut = NOR(clkd, a)` (MN1, MN2, MP1, MP2) stays low
while the delayed clock `clkd` is still high, then rises only on lines that stayed low, which
opens the pull-up and ends the short-circuit current Blair's driver (one PMOS on CLK) draws for
the whole evaluation. An inverter pair (N0/P0, N1/P1) buffers `a` onto the OR plane's gate line
`c`; OR-plane pull-downs discharge the output line `b`, which `zapla_outbuf` pre-charges while CLK
is high, keeps with a weak keeper and inverts to the output. All of a line's driver is one half of
a driver-column tile (`zapla_drv`, below); `clkd` comes from one inverter (`zapla_inv_2`, in row 0
after the delay chain) for the whole column. Schematics: `schematics/zapla_drv*.cdl` and
`schematics/zapla_*.cdl`, written from the circuit, independently of the layout.

`zapla_dlychain` with n stages is 2n+1 inverters from CLK to `clkd_b` (n = `DLYCHAIN_STAGES` = 2,
in `zapla/cells/__init__.py`); `zapla_inv_2` turns it into `clkd`. Its delay must outlast the rise
of `a` at the slow corner, or the pull-up is cut first and a true product reads false (the race).
The critical-path bench (`make array`, reports/array.md) runs every count from `MIN_STAGES` = 1
to the shipped one at ss and states the fewest that passes and the shipped chain's margin over it
(figure `chain_margin`, at least one stage); a count below 1 is refused. A chain without delay
stage is the planted fault tests/faults/dlychain_no_delay.patch, applied only to a copy by
tests/test_faults.py. With the driver column it no longer breaks anything: a line's `a` has no
route and `clkd` comes through one inverter loaded by every line's NOR, so `a` is past the NOR's
threshold before `clkd` falls (the bench on the copy, tt and ss, and race_16in at ss). The
fault's two checks are listed misses: their records hold false with that reason, and their tests
fail once the race shows again.

Sizes (all L 0.13): AND pull-down W 0.60, OR pull-down W 0.50 (crosspoint tiles); in the driver
tile MD 0.40; MPC and MPX 0.83 + 0.83 in series against Blair's single 0.40; MN1, MN2 0.40, MP1
and MP2 0.50 + 0.50 (only `cut`'s rise hangs on them, which ends the short-circuit current);
N0 0.40 / P0 0.40 (P0 raises `an` when `a` falls, outside the critical path), N1 0.50 / P1 0.75;
`zapla_inv_2` (0.74/1.12, two fingers) for `clkd`; delay-chain inverters 0.40/0.60. MPC/MPX are as
wide as MPX's poly contact, above its Activ, allows under the next tile's `a` bar (0.835). With
the row-cell sizes (MPC/MPX 0.80 in the tile, MP1/MP2 0.95, P0 0.60) the extracted critical path
put conditional evaluation at +12.6 % over Blair at tt (a bench run on the slice of
zapla.char.array_pex, 2026-12-18); with these, +9.92 % (`make array-report` at f4f3f0d,
2026-12-18, reports/array.md). The row-cell drivers `zapla_pdrv`, `zapla_pdrv_blair`, `zapla_condeval`,
`zapla_ifc` (5.04 um row cells, section 3.3) stay in the library with their own proof on the same
bench (`netlists="rowcells"`); the macro no longer uses them.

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
`zapla_inbuf`, `zapla_dlychain`, `zapla_inv_2` and `zapla_outbuf` (its keeper W 0.50 / L 1.00)
are 5.04 um template row cells in row 0 under the planes, signed off like the library's cells and
reached through a routing channel (below). The product-line drivers are the driver column.

## Driver column (`zapla_drv`, `zapla_drv_blair`; zapla/cells/drvcol.py, zapla/cells/column.py)
The column stands between the AND plane and the OR plane and abuts both: `a` arrives on the AND
plane's Metal1 product line, `c` leaves on Metal1 onto the OR plane's gate-line pad, and nothing
is routed between them.

**Pitch: a tile holds two product rows (1.68 um), not one.** A line's own gates (`a`, `an`,
`cut`) are short vertical GatPoly stubs: Gat.c (0.18) past the Activ at one end, Gat.d (0.07) and
a 0.30 poly contact (Cnt.e 0.14 from the Activ) at the other, so a stub is W + 0.55 tall; stubs of
the same line repeated every 0.84 um with Gat.b (0.18) between them leave W <= 0.11. Gates laid
horizontally instead need their source strip on the row's edge and a two-device series stack
(MPC-MPX, MP1-MP2) 0.97 um of height, more than a row. In a two-row tile each line's driver takes
its own half of the tile's width and its whole height (W up to 0.95). The tile repeats upward by
translation (it already holds row k as the planes draw it and row k+1 mirrored: `c` of row k at
0.555, of row k+1 at 1.125, as the OR plane's mirrored rows put their gate lines).

**Across the tile** (x from the AND plane's edge, conditional evaluation; Blair in brackets):

| part | x (um) | set by |
|---|---|---|
| MD column: CLK line, MD of both lines | 0.22-0.35, drain Cont 0.54, Activ to 0.69 | Gat.d from the AND plane's strip (its source), Cnt.f, Cnt.c |
| half A (line k): N zone, well gap, P zone | from 0.90, 7.18 wide [4.43] | Act.b from MD; devices below |
| middle | 0.45 | both halves' `c` drops and Metal3 tracks Mn.b apart |
| half B (line k+1): half A mirrored | 7.18 [4.43] | one NWell for both P zones |
| exit: `c` of both lines and `a` of line B via stacks | 1.45 | three stacks 0.41 (Mn.a + Mn.b) apart |
| tile | 17.16 x 1.68 [11.66 x 1.68] | 14.41 [9.79] um2 per product line |

A half's devices sit on vertical supply strips (Activ 0.30: Cnt.a + 2 Cnt.c; 0.07 from their
gates: Gat.d) that run through the column under Metal2 straps (Via1 on a Cont where the devices
are): N zone MN1 (clkd line) and MN2 (`a`) on one VSS strip, N0 and N1 on another; P zone MP2-MP1
(`a`, clkd line) and MPC-MPX (CLK line, `cut`) on one VDD strip, P0 and P1 on another; well gap
0.62 (NW.d + NW.c). CLK and clkd are vertical GatPoly lines through the whole column. Every Activ
starts at y 0.40; the `a` gates' poly contacts sit below it on a Metal1 bar at y 0.18 that is line
`a` itself (from MD's drain across the half), every other Cont keeps its strap M1.b above that
bar, and the `cut` and `an` gates' contacts sit above. `cut`, `an` and `c` each take a Metal3
track (y 0.76, 1.32, 0.20), reached from every terminal by Via1 and a Metal2 drop; the tracks'
heights and each drop's shape are found by a search that keeps every drop Mn.b and every Metal1
landing M1.b from other nets, across the tile's upper and lower edges too
(zapla.cells.drvcol.plan_tracks). Metal4 carries `a` of line k+1 from the MD column over half A
and `c` of line k over half B to the exit.

**Tap rows** (2.10 um, level with each of the AND plane's, so every 16 rows): a ptap (pSD 0.46 x
0.56, pSD.k) on every VSS strip's line and an ntap on every VDD strip's, each joined to its strap
by Via1; the NWell through (NW.e over the ntaps); pSD only in 0.31 bands (pSD.a) at the row's
edges, enclosing the P strips' ends (pSD.c, 0.18); the strips end at the tap row's edges. CLK and
clkd get a poly contact on every line and a Metal1 bar each (y 1.25, 1.73); the CLK line of the MD
column has its contact 0.41 from the AND plane's edge, clear of the AND tap row's tie and band
(Gat.d, Cnt.e, M1.b). A Metal1 bar at y 0.70 joins half A's VSS ties to the AND plane's tap-row
band (which ends 0.15 past the plane), another the VDD ties across both P zones, a third half B's
VSS ties to the OR plane's tap column. Every device is at most 8 rows (6.72 um) plus half a tap row
from a tie: inside LU.a and LU.b (20 um); the column refuses a tap spacing over 47 rows
(`zapla.cells.column.check`).

**NWell and pSD**: one NWell from the first P Activ - NW.d to the last + NW.d, through the tiles
and the tap rows; pSD 0.18 (pSD.c) wider than the P zones, through the tiles.

**Odd counts**: the last tile is the one-line tile (`zapla_drv_1`, `zapla_drv_blair_1`, line k
only); the AND plane gets one row of `-` tiles (`and_plane(pad_rows=1)`), so its last tap row
stays level with the column's.

**Measured** (`make drvcol`, `make macros`, `make macro-power` at f4f3f0d, 2026-12-18,
reports/drvcol.md and reports/pla.md): the slices of 16 and 17 lines are clean in DRC and LVS for
both drivers; the tile is 14.41 um2 per product line (target 8: not met; Blair 9.79), against
33.9 um2 of row-cell slot (46 with its band-row fillers) before; 4/4/12 with TMR is 36.0 x 45.98 um
= 1655 um2 (target 1700: met; 2461 before), 6/6/38 is 49.44 x 83.36 um = 4121 um2 (target 2800:
not met; 4614 before). The column narrows the array to 31.1 um, so row 0 (49.4 um, six output
buffers) sets the macro's width and the TMR rows hold one flop each (6/6/38: six rows, 249 um2
per hardened bit against 169 before): the floorplan of the periphery and the TMR rows is the
next step.

**Clocks and supplies in a macro** (zapla.pla.tiler): the tap rows' CLK and clkd bars are joined
by Metal2 lines over the AND plane's last column (which has no Metal2), a Metal3 stub in each tap
row; the lowest tap row's stack reaches the channel on Metal4. A poly line runs at most 8 tiles
(13.44 um, about 720 ohm at kpex's 7 ohm/sq for GatPoly) between two tap rows. The VSS straps
meet the AND plane's tap-row bands, which a Metal2 spine over row 0's left tap joins to row 0's
VSS rail; a Metal3 bar in every tap row carries VDD from a second spine to every VDD strap.

**Extraction**: kpex's RC mode has no resistance for Activ, and refuses a netlist in which a
source reaches its supply only through a strip, so the column's slices and the macro are
extracted C only (the planes' ground strips are the same).

**Sign-off** (`make drvcol`, zapla.pla.column, reports/drvcol.md): slices of 16 and of 17 product
lines (AND plane of 3 inputs | column | OR plane of 2 outputs, every line told apart by its
crosspoints) of both drivers, kit DRC and deep LVS against the netlist written from the slice's
personality and the tiles' schematics (their devices inline: MD's source is the AND plane's strip,
outside the tile, so a tile alone is not a circuit LVS can match); the 16-line slices extracted;
every tile (two-line, one-line, tap row) XORed against the kit's cells. LEF: lef/zapla_array.lef
(zapla.views.tile_lef). Function after extraction: the critical-path bench, on a slice of 8 lines
of 16 inputs and one output line (zapla.char.array_pex).

## Floorplan of a tiled array (`zapla.pla.tiler`)
```
 [AND plane][driver column][OR plane]                                  (abutted, rows level)
 [channel: Metal3 tracks]
 [row 0: tap, inbuf x n_in, dlychain, inv_2, outbuf x n_out, fill, tap]   (mirrored: VSS on top)
```
- **AND plane** with its pin row below it (`and_plane(pins_below=True)`); the **driver column**
  abutting its right edge, its lowest tap row level with the AND plane's; the **OR plane** with a
  TAP_H gap after every 16 rows (`or_plane(gap_every=16)`) abutting the column, so OR row k is
  level with AND row k (product line `a_k` and gate line `c_k` in the same row). The output lines
  `b` are drawn through the gaps. `a_k` and `c_k` are joined by abutment (a Metal1 bridge from the
  column's edge onto each OR-plane c pad); nothing else is routed between the planes.
- **Routing** (`zapla.cells.route`): Via1 onto a Metal1 pin, with a 0.21 x 0.29 Metal1 pad where
  the pin is a 0.16 um strap (`landings` keeps M1.b to the cell's other nets and EDGE_M1 to its
  sides), a vertical Metal2 drop, Metal3 along the channel.
- **Channel**: one Metal3 track per net; input lines share tracks where their spans do not meet;
  drops from row 0 are Metal2, drops from above (plane pins, the column's clock bars) Metal4, so
  they never meet. Metal1 is free there, which lets the OR plane's VSS tap column reach row 0's
  VSS rail.
- **Clocks**: CLK to row 0's chain and output buffers and to the column; the chain's `clkd_b` to
  `zapla_inv_2`, whose `clkd` goes up to the column (Driver column, above).
- **Supplies**: Metal2 spines over row 0's left tap (at the TMR rows' spines' x): VSS up to every
  AND tap row's band, VDD up to a Metal3 bar in every column tap row.
- The generator records every wire by net and refuses a layout in which two nets' shapes on one
  layer come closer than its space, or a via of one net lands on another's metal.
- **LVS** runs in the kit's deep mode: flat mode lifts every label of every subcell to the top,
  where each becomes a port the schematic does not have. The netlist is written from the
  personality and the cells' independently written schematics (`tiler.netlist`; the column's
  devices inline, `zapla.cells.column.column_devices`), never from the layout.

Measured (reports/test_array.md, `make testarray` at f4f3f0d): the 4 x 6 x 3 test array is 31.2 x 20.36 um
(condeval; 47.52 x 21.62 with the earlier driver band rows) and 24.0 x 19.52 um (Blair), 0 DRC
items, LVS match.

## Status
AND and OR planes with their taps are DRC-clean with the kit deck and LVS-clean against netlists
generated from the personality (tests/test_and_plane.py). The driver column is DRC- and LVS-clean
in slices of 16 and 17 lines of both drivers (`make drvcol`, tests/test_drvcol.py); the test array
with its periphery for both drivers (tests/test_test_array.py, `make testarray`). The critical-path
bench runs on extracted netlists: a slice of the column between the planes, the row cells' own,
and the other stage counts' chains, each signed off (DRC, LVS; XOR for the chains) and extracted
by zapla.char.array_pex (the schematic bench stays selectable).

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
