# zapla specification

What zapla promises, in numbered sections a reader can cite ("specification 4.2"). Every target
figure is stated once, in the section it belongs to, as `` `key` op target unit `` with the key it
has in the figures list (`zapla/figures.py`, `reports/figures.md`). Every cell, feature and planted
fault promised here is a row of that list too, built or not: `make figures` shows which are kept,
and CI prints the rest (the not-met table) at the end of every run. No release is tagged while the
not-met table has a row.

The two reference documents are cited by title and section: "Conditional-evaluation dynamic CMOS
PLA" (a dynamic NOR-NOR PLA whose product-line pull-up is cut once evaluation is over) and
"Automated CPLA design system" (a PLA generator: input formats, minimisation, verification,
tiling, folding and an OR-plane offset cell).

## 1. Product and users

### 1.1 What zapla is
An open cell library and PLA macro generator for IHP SG13G2, drawn by zapla itself (no kit cell is
copied, renamed or traced: the XOR of section 3.7 proves it), and a radiation-tolerant
control-logic PLA macro generated in Python from those leaf cells.

### 1.2 Users
Space-electronics groups that need small state machines surviving single-event effects without
triplicating every gate of random logic: they bring a personality (section 6) and get a hardened
macro with every view a block flow needs (section 8), placed and routed in a real block
(section 13).

### 1.3 Its worth
Least area and power for a given personality and hardening level, against the same function in
the kit's own standard cells (section 10.5), and cells that stand beside the kit's on area, delay
and power (section 3).

## 2. Template, wells and taps

### 2.1 Row
Rows 5.04 um tall: 12 horizontal tracks of 0.42 um, rails on tracks 0 and 12, on a 0.48 um site;
every cell is a whole number of sites. Rails, pins and labels on Metal1 (`Metal1.pin`,
`Metal1.text`), the boundary on `prBoundary`. Alternate rows mirror about their shared rail.
`docs/template.md` gives every number with the rule of the kit's deck that sets it.

### 2.2 Wells and implants
NWell over the PMOS half, continuous across abutted cells and merged with the mirrored row above;
pSD over PMOS and ptaps; N+ where pSD is absent. Wells of abutted rows merge by design.

### 2.3 Taps
Every row cell carries a ptap strip under VSS and an ntap strip under VDD, so it is tapped by
itself (LU.a / LU.b, 20 um, are met inside every cell); `zapla_tap` ends rows. The array's planes
and columns carry ptap/ntap rows or rings at their own pitch, within LU.b of every device; array
tiles mirror alternate rows and columns so that supplies and contacts are shared.

## 3. Cells
Each cell is a function of its family's module in `zapla/cells/`. Cells marked *promised* are
not drawn yet; they are rows of the not-met table until they carry what section 3.7 asks.

### 3.1 Logic (zapla/cells/logic.py)
`zapla_inv_1`, `zapla_inv_2`, `zapla_buf_1`, `zapla_buf_2`, `zapla_nand2_1`, `zapla_nor2_1`; the
PLA periphery drawn with the same functions: `zapla_inbuf` (input true/complement buffer),
`zapla_dlychain` (the delay chain, section 4.7), `zapla_ifc` (plane interface).
Promised, for a block that synthesis can build from: `zapla_and2_1`, `zapla_or2_1`,
`zapla_nand3_1`, `zapla_nor3_1`, `zapla_nand2b_1`, `zapla_nor2b_1`, `zapla_xor2_1`,
`zapla_xnor2_1`, `zapla_a21oi_1`, `zapla_o21ai_1`, `zapla_a22oi_1`, `zapla_mux2_1`, and the clock
tree's drives `zapla_inv_4`, `zapla_inv_8`, `zapla_buf_4`, `zapla_buf_8`. Every logic cell with a
kit twin stands beside it on the same bench (the twin extracted and simulated as ours are), at the
kit's table point at typ; the worst cell sets each figure:
- `cells_delay_vs_kit` <= 1.00 x: delay over the twin's, the slower of rise and fall.
- `cells_energy_vs_kit` <= 1.10 x: internal energy per output transition over the twin's.
- `cells_area_vs_kit` <= 1.3333 x: area over the twin's, at most the row-height ratio 5.04 / 3.78
  (no wider than the twin), to 4 decimals.

### 3.2 Template cells (zapla/cells/template.py)
`zapla_tap` (well tap), `zapla_fill_1`, `zapla_fill_2`, `zapla_fill_4`, `zapla_fill_8` (fillers),
`zapla_tiehi`, `zapla_tielo` (tie cells).

### 3.3 PLA row drivers (zapla/cells/driver.py)
`zapla_pdrv` (conditional-evaluation product-line driver), `zapla_pdrv_blair` (Blair-style
driver), `zapla_condeval` (the conditional-evaluation NOR and its delayed-clock inverter),
`zapla_outbuf` (output line pre-charge, keeper and output inverter).

### 3.4 Array tiles and columns (zapla/cells/array.py)
Crosspoint tiles: `zapla_and_1`, `zapla_and_0`, `zapla_and_x` (AND plane: true literal,
complement literal, neither) and `zapla_or_1`, `zapla_or_0` (OR plane). The driver column
(zapla/cells/drvcol.py, zapla/cells/column.py), drawn at the array's pitch so that no routing
stands between the planes: `zapla_drv` and `zapla_drv_blair`, the drivers of two product lines
in one tile of two rows (each line's driver abutting the AND plane's product line and the OR
plane's gate line; a one-line variant of each, the first line only, ends a column of an odd
count),
between tap rows level with the AND plane's, signed off in slices of 16 and 17 product lines
between the planes (`make drvcol`).
- `driver_area_per_line` <= 8 um2: the conditional-evaluation tile's area per product line.
Promised, at the planes' pitch: `zapla_inbuf_col` (one input's driver at the AND plane's column
pitch), `zapla_outbuf_col` (one output line's pre-charge, keeper and inverter at the OR plane's
column pitch) and `zapla_offset` (section 4.6).

### 3.5 Sequential (zapla/cells/seq.py)
`zapla_dff` (positive-edge static flop of clocked inverters). Promised: `zapla_dffr` (positive
edge, asynchronous active-low reset, for blocks outside the TMR path; the TMR register resets
synchronously through the personality, `docs/hardening.md`).

### 3.6 Hardening (zapla/cells/harden.py, zapla/cells/tmr.py)
`zapla_maj3` (majority voter), `zapla_setf` (SET filter), `zapla_tmrdff` (SET filter, three
`zapla_dff` copies apart, voter, in one row cell). Their targets are in sections 5.1, 10.3, 10.4
and 10.5.

### 3.7 What every cell carries
Every row cell and every cell drawn at the array's pitch: GDS (built, never committed); a
independently written schematic (`schematics/`); the kit's DRC clean
between taps and in the abutment array (every cell beside every other, mirrored and flipped);
the kit's LVS matching; an XOR against every kit standard cell in four orientations finding no
equal; a klayout-pex extraction; a functional check after extraction at tt and ss (every input
combination; ties within 50 mV of their rail at 10 uA; taps and fillers under 1 pA from VDD to
VSS; a dynamic driver through the critical-path bench of section 10.1); LEF with antenna areas;
Liberty at every corner of section 9 (not for a dynamic driver or an array tile, which are timed
inside the macro); Verilog with `specify`. The row of a cell in the figures list is built when its
MACRO is in the LEF, its cell in every corner's Liberty and its DRC, LVS, XOR and functional
verdicts in `build/results/` are clean. A crosspoint tile, a fraction of a transistor pair, is
signed off and proven where it works: inside the test array (the kit's DRC and LVS of both
variants) and inside both macro cases (section 10.1).

## 4. The array

### 4.1 Planes
Dynamic NOR-NOR: the AND plane's product lines and the OR plane's output lines, crosspoints of
section 3.4 at a pitch of 0.84 um rows, alternate rows and columns mirrored (Automated CPLA
design system, section 3, Fig. 4, for the mirrored tiling).
- `and_crosspoint` <= 1.0 um2: one AND-plane crosspoint (one input, both lines, one product term).

### 4.2 Conditional evaluation (the default variant)
The product line is pre-discharged while the clock is high and pulled up through the clock and a
`cut` device while it is low; `cut` ends the pull-up on lines an AND-plane device holds low once
the delayed clock has passed (Conditional-evaluation dynamic CMOS PLA, section 3, Figs. 2 and 3),
which removes the short-circuit current of the Blair-style driver.
- `condeval_delay_cost` <= 10 %: conditional evaluation's delay over Blair-style on the extracted
  critical path at tt.
- `chain_margin` >= 1 stages: the shipped delay chain's stages over the fewest that pass the
  extracted critical path at ss (both stated in reports/array.md).

### 4.3 Blair-style (comparison)
The product line pulled up by the clock alone (Conditional-evaluation dynamic CMOS PLA, section 2,
Fig. 1(b)); built for every personality, tiled and signed off like the default, and the
reference of the power sweep (section 10.2).

### 4.4 Clock-delayed (comparison)
The conventional dynamic PLA: both planes pre-charged through a clocked PMOS and evaluated through
a foot NMOS, the OR plane on a delayed clock (Conditional-evaluation dynamic CMOS PLA, section 2,
Fig. 1(a)); `zapla build --variant clockdelayed`, both cases proven as in section 10.1; its
delay chain without a delay stage is a planted fault, a patch on a copy (section 11). Promised.
- `clockdelayed_power_200mhz` <= -30 %: the 6/6/38 macro's active power at 200 MHz at tt,
  conditional evaluation against clock-delayed.
- `clockdelayed_pdp_200mhz` < 0 %: its power-delay product against clock-delayed's.

### 4.5 Folding
Two inputs share one AND-plane column pair, or two outputs one OR-plane column, when every product
row of the first can lie above every row of the second (Automated CPLA design system, section 2,
and its reference [4] for optimal folding); `zapla build --fold`, the folded plan written beside
the macro and re-expanded against the truth table. Promised.
- `folding_saving` >= 20 %: folded macro area below the unfolded one on a sparse personality.

### 4.6 The OR-plane offset cell
`zapla_offset` carries a product line from the AND plane's row to the OR plane's row some rows
away, so that with every input on the left and every output on the right the OR plane slides
under the input buffers and the AND plane over the output buffers (Automated CPLA design system,
section 3, Fig. 5); `zapla build --io left-right`. Promised.
- `offset_area_ratio` <= 1.00 x: the left-right 6/6/38 macro's area over the default floorplan's.
- `offset_delay_ratio` <= 1.05 x: its CLK->OUT at tt over the default floorplan's.

### 4.7 The delay chain and the race
`zapla_dlychain` delays the clock that ends conditional evaluation; it must outlast the rise of
the longest product line at the slow corner, or the pull-up is cut first (the race). The shipped
chain keeps at least one stage of margin over the fewest stages that pass at ss; a request below
that is refused. The stage counts are one constant of the code.

## 5. Hardening

### 5.1 Cells
The SET filter removes a transient narrower than its width before the flops sample it; the voter
masks an upset in one of three copies; the copies stand apart so that one strike does not reach
two (section 10.4).
- `setf_width_ss` >= 500 ps: `zapla_setf`'s filter width at ss, the narrower polarity.

### 5.2 Levels
`zapla build --harden 1|2`. Level 1 (built): every output through a `zapla_tmrdff` (filter, three
copies, voter). Level 2 (promised): the OR plane's output lines hardened as well (a restoring
keeper, or a duplicated line merged by a guard gate, chosen by measurement), and whatever the
macro sweep of section 10.3 shows next weakest.
- `harden2_b_qcrit_ss` >= 100 fC: level 2, critical charge of the output line `b` at ss.
- `harden2_strike_survived` >= 1000 fC: level 2, the largest single strike on any node of the
  4/4/12 macro that leaves the voted outputs unchanged at tt and ss.
- `harden2_area_cost` <= 15 %: level 2 area over level 1 on 6/6/38.
- `harden2_delay_cost` <= 10 %: level 2 CLK->OUT over level 1 on 6/6/38 at tt.

## 6. Personalities

### 6.1 Berkeley PLA
`.i .o .p .ilb .ob .type f/fd/fr/fdr .e`; errors name file and line; files are written whole or
not at all (Automated CPLA design system, section 3, for truth tables as input).

### 6.2 Equations
Boolean equations with `& | ^ ! ( )` and intermediate variables, `zapla equations`, to an on-set
personality (Automated CPLA design system, section 3).

### 6.3 Minimiser and verifier
Our own multi-output two-level minimiser (exact where that is cheap, with a work budget by count),
and a verifier that re-expands the cover and compares it with the original truth table, row by
row (Automated CPLA design system, section 3, the minimisation and verification stages).

### 6.4 KISS2 state machines
`zapla fsm IN.kiss2 --out DIR`: state assignment by binary, Gray and one-hot codes and a search by
count; the state bits' TMR flops fed back to the state inputs inside the macro; a synchronous
reset pin `RST`; the machine walked through every line of its table on the extracted macro at tt
and ss. Promised.

## 7. The tiler

### 7.1 Floorplan
Input buffers, AND plane, product-line drivers with the delay chain, OR plane, output buffers, a
`zapla_tmrdff` per output, taps and supplies; pins on the macro's edge, supplies the block's PDN
can reach. `docs/array.md` draws it.

### 7.2 Limits
Today at most 16 inputs, 9 outputs with or without TMR and 38 product terms after minimisation,
refused up front with the limit named and nothing written. Every personality inside them builds
and signs off: a refusal inside the limits is a bug. The shape sweep (`make sweep`) shows it:
random personalities with a fixed seed whose minimised covers have exactly the shape's terms,
every (inputs, outputs) pair at its most terms and at a count below, and every corner of the
limits (1 and 16 inputs, 1 and 9 outputs, 1 term and the most the shape holds) in all eight
combinations of sparse or dense literals, driver variant and TMR, each built by `zapla build`
with the kit's DRC and LVS; in CI the corners, six of them signed off. A shape one past each limit
must be refused naming it. Promised: 24 outputs with TMR and 128 product terms with 16 inputs,
taken from the circuit (a 12/16/64 case proven in CI, 16/24/128 in `make`).
- `shapes_built` >= 1 fraction: the shapes of the sweep inside the limits that build and sign off.

### 7.3 Bad input
A personality outside the limits, an unknown variant or option, or a failure while drawing is a
clear error naming the limit, the shape or the net; no partial macro is written.

## 8. Views
Per cell: GDS, LEF (`lef/zapla.lef`, array tiles in `lef/zapla_array.lef`), Liberty per corner
(`lib/zapla_<corner>.lib`), Verilog with `specify` (`verilog/zapla.v`), and the independently written CDL
schematic. Per macro: GDS, CDL (the LVS netlist), block LEF, Liberty per corner, Verilog with
`specify`, a picture and a report. The committed LEF, Liberty and Verilog regenerate byte-equal.
A cell's Liberty tables come from its characterisation records (`lib/char/<cell>_<corner>.json`,
committed), each keyed by the sha256 of the cell's GDS and of its extracted netlist and by the
benches' version: `make test` rebuilds and re-extracts every cell and refuses a record whose key
is not the rebuilt cell's, naming the cell and `make char-full`, which re-simulates every table.
Every cell with timing has one arc re-simulated at typ and slow at a point off the grid, its
delay and transition within 10 % of the interpolated table (a flop: CLK->Q there, and one setup
point).
Promised: gdsfactory components of every cell and of the macro on ihp-gdsfactory's PDK, with a
demonstration that places and routes a macro among IHP's own parts (`make gf-demo`).

## 9. Corners
The kit's six: typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, typ_1p50V_25C, slow_1p35V_125C,
fast_1p65V_m40C (the corners its standard-cell Liberty ships). Today zapla characterises the
first three and proves function at typ and slow; promised: `make corners`, every cell and both
macro cases at all six, with a Liberty per corner.
- `corner_delay_vs_kit` <= 1.05 x: the worst cell delay over its kit twin's on the same bench,
  over the six corners.

## 10. Proofs

### 10.1 Every truth-table row after extraction
Each macro case is extracted whole and every row of its truth table is clocked through the TMR
outputs at tt and ss; the critical path of both drivers is simulated on extracted netlists at tt
and ss at 200 MHz (`make array`). The characterisation sweep (`make char-sweep`) does the same
for personalities of the kinds a state machine produces: an output always 0 or always 1, a single
product term, a single input, an output that changes once over the rows in order
(`tests/cases/char_*.pla`, each with both drivers, with and without TMR), and random shapes with a
fixed seed over 1-8 inputs, 1-9 outputs and 1-38 terms, each through `zapla build --signoff
--char`: every truth-table row at tt and ss after extraction and a Liberty per corner that OpenSTA
reads. The bench finds its operating point in the pre-charge (CLK high) and ends every run with
its first row again, so an output that changes anywhere rises and falls after CLK; an output that
never switches has no timing arc, with its reason in the report and the Liberty. Every net of the
extracted macro must reach a port through a device's channel or a resistor; an ngspice run fails
on an abort, a non-zero exit or a singular matrix, except one met while it looks for the
operating point and followed by a completed gmin or source stepping. In CI, eight cases
holding each kind, both drivers, with and without TMR. A case that fails stays in the sweep as a
listed miss with its reason.
- `char_sweep_pass` >= 1 fraction: the sweep's cases that pass.

### 10.2 Power
Active power of the extracted macros at 50, 100, 150 and 200 MHz, conditional evaluation against
Blair-style, beside the percentages of Conditional-evaluation dynamic CMOS PLA, section 4, and
Table 1 (compared, not required: 0.25 um at 2.5 V there, 130 nm at 1.2 V here).
- `condeval_power_50mhz` <= -80 %: the 6/6/38 macro's active power at 50 MHz at tt against
  Blair-style.

### 10.3 Critical charge
Critical charge per storage node of the flops and per dynamic node of the array (`make seu`), a
single strike on one TMR copy masked by the voter; promised: a sweep over every node of the
extracted macro, both polarities, several instants of the cycle, at tt and ss (`make seu-macro`).
- `dff_qcrit_ss` >= 13 fC: `zapla_dff`'s worst critical charge at ss, extracted.

### 10.4 Node spacing
The Activ gap between neighbouring flop copies in `zapla_tmrdff`, measured on the layout.
- `tmr_copy_spacing` >= 5 um: the smaller gap.

### 10.5 Area against the user's alternative
The alternative is the same function synthesised by Yosys and abc onto the kit's cells (flattened,
from the sum of products and from the truth table, keeping the smaller), with every output in a
TMR bit of 3 x sg13g2_dfrbp_1 and the kit's smallest voter (181.44 um2).
- `macro_area_6x6x38` <= 0.70 x: the 6/6/38 TMR macro's area over the alternative's.
- `macro_area_4x4x12` <= 0.70 x: the same for 4/4/12.
- `macro_um2_6x6x38` <= 2800 um2: the 6/6/38 TMR macro, a step on the way to the ratios above.
- `macro_um2_4x4x12` <= 1700 um2: the same for 4/4/12.
- `area_per_term_6x6x38` <= 25 um2: 6/6/38 area per product term, TMR rows left out.
- `area_per_bit_6x6x38` <= 181.44 um2: 6/6/38 area per hardened bit (its TMR rows over its
  outputs), against the kit's TMR bit.
- `tmrdff_area` <= 160 um2: `zapla_tmrdff`, filter and voter in.
- `fsm_area_vs_kit` <= 0.70 x: the largest FSM macro area over the same state table on the kit's
  cells with TMR bits, over the machines in `tests/cases/`.

### 10.6 Independent check
Every Liberty entry type of every cell and macro, and every reported figure, recomputed by a
second path that shares no measurement code with the characteriser (its own extraction, benches
and Liberty reader), tight enough to catch a factor of 2, a swapped edge or sense, and min for
max (`make crosscheck`). Promised.

## 11. Planted faults
A check is believed only after it has been seen to fail: each planted fault is a test that damages
a copy and passes only when the check fails on it. Built: a Metal1 space under M1.b (DRC, charged
to its cell alone); a removed poly contact, a cut inner node, a wrong W (LVS); LVS at its edges,
each cell compared in a context that instances it by its declared port order: one device's W one
grid step above and below and its L one grid step longer, each also just past the compare's
tolerance (1e-6 of the two values' mean) while a copy just inside it passes, two ports swapped in a
.SUBCKT line, a schematic port missing from the layout and a port net matched to an unnamed layout
net (the wrapper's own checks); a renamed and a
mirrored kit cell (XOR); a moved and a removed LEF pin; a halved Liberty delay; a Verilog model
with a wrong function; one shape of one cell moved (its record refused); one arc's slow-corner
fall delay 10.5 % above and below the re-simulated point, the rest exact; an AND-plane '1' made '-' and a delay
chain without delay stage (macro truth table); that chain on the critical path; one TMR copy's clock cut
(these three are patches under tests/faults/ applied to a copy of the checkout, which is then
rebuilt and checked: the product carries no switch for a fault);
an inverted output of the kit-cell alternative; a damaged minimised cover; a met figure moved past
its target; a built cell's MACRO removed from the LEF (its row returns to the not-met table).
Promised: with the independent check (section 10.6), one delay table x2, one arc's rise and fall
tables swapped, one timing_sense flipped, a setup replaced by the smaller candidate, a report with
one figure x2; and for every check over several corners, ports, rows or layers, one item just past
its limit while the rest pass (one pin off its shape, one row wrong at ss, one
output level past its margin at ss, one TMR copy's D cut, one XOR layer, the block's hold at the
fast corner, one figure of the list).

## 12. Sign-off and CI
`bash .ci/run` runs on a clean clone on every landing, as root with an empty HOME: it installs what
it uses, runs `make test` (every cell rebuilt, checked and extracted, its records verified, the macros proven, the
block signed off, the planted faults caught) and prints the not-met table. Its budget is 60 min on
2 cores (120 min hard limit), of which this section keeps 15 min for what is still promised;
`.ci/run` records its wall time per stage and the core count it ran on
(`reports/ci_time_<cores>cores.json`). The figures list is itself checked: a key declared twice, a section
this specification does not have, or an evidence path that no part of the flow writes is an error
naming it, and `make figures` then writes nothing; a met figure or built row that regresses fails
the run.
- `ci_2cores` <= 45 min: a clean-clone `bash .ci/run` on 2 cores.
- `ci_8cores` <= 20 min: the same on 8 cores.

## 13. The block
A control block with its PLA macro (`flow/block.v`), synthesised onto zapla's cells, placed and
routed by OpenROAD on the zapla site, merged, the kit's DRC and deep LVS, OpenSTA with SPEF
(`make block`). Promised: a sign-off specification (clock uncertainty, derate, IO delay, limits,
and the corner-RC pairs typ/nominal, slow/maximum, fast/minimum), the flow obeying it and every
pair timed; a second, larger block synthesised onto zapla's cells and onto the kit's, compared
(`make block2`).
- `block_utilisation` >= 0.5 fraction: row utilisation (row cells and taps over the core rows).
- `block2_area_vs_kit` <= 1.30 x: the second block's zapla cell area over the kit's.
- `block2_period_vs_kit` <= 1.05 x: its shortest clock period met over the kit's.

## 14. Speed and memory
Benchmarks whose figures enter the list (`make bench`), never timed tests.
- `generation_6x6x38` < 10 s: 6/6/38 personality to GDS, LEF and Verilog with TMR, one process.
- `minimise_10x4` < 1 s: the minimiser on a 10-input 4-output function, CPU.
- `block_2cores` <= 5 min: `make block` on 2 cores.
- `large_build_s` < 30 s: a 16/24/128 personality to GDS, LEF and Verilog on one core.
- `gf_pla_overhead` <= 2 s: `zapla.gf.pla` on 6/6/38 over `zapla build` of the same personality,
  the import of ihp left out.
