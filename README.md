# zapla

A radiation-tolerant control-logic PLA generator and its cell library for IHP SG13G2 (open PDK at
`$PDK_ROOT/ihp-sg13g2`). What it promises is `docs/specification.md`; what it does not keep yet is
the not-met table of `reports/figures.md`, which CI prints on every run. Built so far: the row
template and its cells, signed off with the kit's own DRC and LVS decks, extracted, simulated and
described in LEF, Liberty and Verilog; the PLA array, the hardened macro and a block that uses it.

## Set-up and use (a fresh machine)

    make          # creates .venv if missing, builds every cell, runs every check, writes reports/
    make test     # the test suite (the same checks, then tests that damage copies and expect failure)

`make` makes a Python 3.12 virtual environment with `$PYENV_ROOT/versions/3.12.1/bin/python -m venv`
(else `python3.12` from PATH; or set `PY312=`), installs uv into it, and with uv installs, pinned,
only what the project imports and the extractor it runs: `klayout`, `matplotlib`, `pytest` and
`klayout-pex`. gdsfactory and ihp-gdsfactory (the users' front door) are not installed until code
imports them (specification 8). The kit's DRC and LVS scripts run under the machine's `$PYTHON_EXE`
(system Python with klayout), as the kit expects; `PDK=ihp-sg13g2` is set for them (the machine's
default is another kit); any other kit name is refused (`zapla.checks.kit.kit_dir`).

`bash .ci/run` (what CI runs, as root) installs the Debian packages of any tool missing (make, git,
klayout, ngspice, yosys, iverilog), fails with a clear message when OpenROAD, OpenSTA, ORFS
(`$FLOW_HOME`) or the kit is missing, runs `make test`, records its wall time and core count in
`reports/ci_time_<N>cores.json` when it passes, and prints the figures not yet met, pass or fail.

## Specification, figures and what is not built yet
`docs/specification.md` is what zapla promises, in numbered sections ("specification 4.2"): the
template, the cells by family (built and promised), the array and its variants, hardening, the
personality flow, the tiler and its limits, views, corners, the proofs, the planted faults, CI and
the block. Every target figure is stated there once, in its section, and declared once in
`zapla/figures.py` with the section, its comparison, unit and the results file and key its
measured value comes from. Beside the figures, `zapla/figures.py` holds a row for every cell,
feature and planted fault the specification promises, each with the evidence that shows it built,
read from what the flow writes and never typed into the list: a cell's MACRO in the LEF, its cell in every
corner's Liberty and clean DRC, LVS, XOR and functional verdicts in `build/results/`; a feature's
make target or `zapla` option and a passing verdict in its results file; a planted fault's record,
which the suite writes when the test marked `@pytest.mark.proves(key)` passes (the check it
plants into failed) and which names that test (`build/records/`, `tests/conftest.py`). A figure
that needs an unbuilt row reads "not built".

`make figures` writes `reports/figures.md`: the not-met table (figures not met, rows not built)
and the met one; CI prints the not-met table at the end of every run. **No release is tagged
while the not-met table has a row.** `make test` ends with `make figures-audit`: a met figure or
built row that regresses fails the run, and so does a committed list that no longer says what was
just measured. A key declared twice, a section the specification lacks, or an evidence path that
no part of the flow writes (`zapla.figures.OUTPUTS`) is an error naming it, and `make figures`
then writes nothing. Sources measured by `make test` live under `build/` (CI measures them
afresh); those too costly for CI or that time the machine are committed records under `reports/`
written by `make` (`make seu`: `seu.json`, `setf.json`; `make macro-power`: `pla_power.json`;
`make char-sweep`: `char_sweep.json`; `make bench`: `bench.json`) or by a clean-clone
`taskset -c 0,1 bash .ci/run` (`ci_time_2cores.json`). Speed is a benchmark, never a timed test: `make bench` (flow/bench.py, in
`make`) measures generation, the minimiser, characterisation CPU per simulated point and the block
on two CPUs into `reports/bench.md`. No test is skipped (tests/conftest.py turns a skip or xfail
into a failure), no run has a wall-clock limit, a missing tool fails the run, and nothing reads
HOME (`.ci/run` points rustup and cargo at `/root/.rustup` and `/root/.cargo` where they exist).

The reference documents in `../shared/reference/` are cited by title and section
("Conditional-evaluation dynamic CMOS PLA, section 3, Fig. 2"; "Automated CPLA design system,
section 3"), never by file name; a test looks for file names and for words about how the work is
organised in every project file.

Steps, each a make target: `make cells` (GDS in `build/gds/<cell>.gds`, never committed), `make drc`,
`make lvs`, `make xor`, `make pex` (klayout-pex 2.5D RC, `build/pex/<cell>.pex.spice`), `make char`
(the committed records checked and taken, one point per cell re-simulated, the functional checks;
`make char-full` re-simulates everything at three corners), `make kitref` (the kit's equivalent cells on
the same bench), `make views` (regenerates the committed `lef/zapla.lef`, `lib/zapla_<corner>.lib`,
`verilog/zapla.v`), `make report` (`reports/cells.md`). Results of each check are in
`build/results/<check>.json`; a check fails the target if any item is not clean.

## Extraction, characterisation, views
- **Extraction**: klayout-pex 2.5D in RC mode. Its Magic engine refuses the Magic here (8.3.629;
  it needs 8.3.679, older Magic double-counts sidewall C), and the 2.5D engine runs the kit's LVS
  first, so nets keep the schematic's names. Benches read the extracted `.SUBCKT` line for port order.
- **Corners**: `typ_1p20V_25C` (mos_tt), `slow_1p08V_125C` (mos_ss), `fast_1p32V_m40C` (mos_ff).
- **Works after extraction**: every logic cell steps through all input vectors at typ and slow and
  each output must be a clean level equal to its function; tie outputs stay within 50 mV of their
  rail with 10 uA drawn; tap and fill pass less than 1 pA from VDD to VSS (their extracted netlists
  have no device, so this proves no short).
- **Liberty**: the kit's 7 x 7 grid (slew 0.0186-2.5074 ns x load 0.001-0.3 pF), 50 % delays,
  20-80 % transitions, internal energy per edge (VDD and VSS charge over the edge, static part
  removed, averaged, less half C V^2), leakage per input state with `when`, pin capacitance from the
  input charge per edge, pg_pins, footprints; tap and fill `dont_use`/`dont_touch`, fill
  `is_filler_cell`. Values have 4 significant digits and no date, so regeneration is byte-exact and
  nothing is normalised. CI time (`reports/ci_time_<cores>cores.json`, written by `.ci/run` with each stage's wall
  and CPU seconds; figures `ci_2cores` and `ci_8cores`): at 1d85c63 a clean-clone `bash .ci/run`
  with an empty HOME passed (308 tests) in 39 min 50 s under `taskset -c 0,1` (4658 s of CPU:
  the macro flow 2517 s, of which the 6/6/38 extraction about 820 s and its truth tables about
  1100 s; pex 312 s, char 269 s, array 263 s, the test halves 330 s and 251 s); at 79a32ab (the
  stages beside the macro flow at nice 10) it passed (310 tests) in 28 min 35 s under `taskset -c
  0,1` (3307 s of CPU, the macro flow 1918 s, done after 19 min) and in 13 min 48 s on 8 cores
  (3650 s of CPU; the macro flow 797 s of wall time beside every other stage and both test halves,
  which were done after 9 min). The same stages' CPU seconds differ by up to 1.4 times between
  runs on this host (drc 60 s to 86 s), so the 2-core time is between these two. With the shape
  sweep's CI part (`make sweep-ci`: 68 `zapla build` runs, six of them signed off), at 4cf0b95 it
  passed (332 tests) in 33 min 30 s under `taskset -c 0,1` (3876 s of CPU: the macro flow 1782 s,
  the sweep 494 s, 912 s of wall time beside the other stages) and in 12 min 14 s on 8 cores. Before the
  characterisation records and these cuts, at 6fc714a, it took 93 min 20 s (char 3764 s and
  macros 3447 s of wall time side by side). `make test` takes every cell's tables from its record
  (char: 2630 s of CPU down to about 300 s), runs the array bench's seven verdict runs only (544
  s down to 265 s), strikes the planted clock-cut copy once (105 s down to 27 s), reads the array
  bench's and the characterisation's verdicts in the tests instead of re-simulating them, and
  plants the AND-plane fault on a 2-input macro (its extraction 158 s down to 56 s). With the
  planted faults moved into patches on copies (`tests/test_faults.py`, a third test group that
  rebuilds, extracts and simulates in each copy) and LVS at its edges (`tests/test_lvs_edges.py`,
  16 LVS runs), at 5f3bda6 it passed (354 tests) in 43 min 41 s under `taskset -c 0,1` (5075 s of
  CPU: the macro flow 2138 s, the sweep 614 s, the fault group 420 s) while `make seu` ran on the
  other six cores of this host (`taskset -c 2-7`), which slows a run's cores too. With the
  characterisation sweep's CI part (`make char-sweep-ci`: eight `zapla build --signoff --char`
  runs), at 2c4ebe6 (2026-12-18) it passed (394 tests) in 37 min 55 s under `taskset -c 0,1`,
  alone on the host (4433 s of CPU: the macro flow 1524 s, the char sweep 766 s, the shape sweep
  414 s); this is the run `reports/ci_time_2cores.json` records. Its stages took less CPU than
  at 5f3bda6 (the macro flow 1524 s against 2138 s) for the same work, the spread noted above. At f3d9b69, alone on 8 cores, it passed (354 tests) in
  16 min 35 s (5124 s of CPU; the macro flow 951 s of wall time, the longest stage, beside the
  rest). At bb13af4 (since then only comments, a docstring and the block macro's Liberty
  changed) it passed again alone on 8 cores (354 tests) in 21 min 7 s (6581 s of CPU; the macro
  flow 1211 s of wall time): every stage took about 1.3 times the CPU of the f3d9b69 run on this
  host, as the spread noted above. At 46508f6 (2026-12-18, with `make char-sweep-ci`), alone on
  8 cores, it passed (394 tests) in 13 min 24 s (5038 s of CPU; the macro flow 772 s of wall
  time, the longest stage, the char sweep 348 s beside it); `reports/ci_time_8cores.json` records
  this run, so `ci_8cores` (<= 20 min) reads 13.4 and is met. The 21 min of bb13af4 and the
  13 min here are the same work on this host: the macro flow, which decides it, took 1211 s and
  772 s of wall time.
- **Records**: every cell's tables at every corner are a committed record
  (`lib/char/<cell>_<corner>.json`, `zapla.char.records`) keyed by the sha256 of the cell's GDS
  (written without timestamps), of its extracted netlist read as a graph (kpex's element order and
  net numbers follow KLayout's memory layout, so one more environment variable reorders a cell;
  `zapla.checks.pex` rewrites every extraction in the graph's order, so ngspice sees the same file
  and gives the same tables on any checkout) and the benches' version (`BENCH_VERSION`). `make char-full` (part of `make`) re-simulates every
  table, rewrites the records and regenerates the views; `make char` (in `make test`) rebuilds and
  re-extracts every cell, refuses every record whose key is not the rebuilt cell's, naming it and
  `make char-full`, and takes the tables from the records, from which the Liberty regenerates
  byte-equal. Change a cell, a schematic or a bench, and run `make char-full`.
- **Honest tables**: `make char` re-simulates, for every cell with timing, one arc at 0.25 ns /
  0.05 pF (between grid points) at typ and slow, and a flop's CLK->Q there and its setup at one
  point (D taken at the recorded setup plus the allowance and not at it less the allowance), and wants every delay, transition and setup within 10 % of the table
  (`build/char/spot.json`, `zapla.char.verify`); tests show the committed Liberty holds the
  compared values, and a copy with one delay table halved, or one arc's slow-corner fall delay
  10.5 % off either way, fails the same comparison.
- **LEF** from the GDS: pins are the real `Metal1.pin` shapes, OBS is the rest of Metal1; a test
  compares LEF pins with the GDS pin shapes and catches a moved or missing pin. Each signal pin has
  `ANTENNAGATEAREA` / `ANTENNADIFFAREA` (OXIDE1, on Metal1), flooded from the drawing through
  Metal1-3, Cont and GatPoly; a test wants every pin's gate area equal to the schematic's W x L. OpenROAD reads it
  with the kit's tech LEF.
- **Verilog** with `specify` (typical delays at the kit's table point); a test drives every input
  combination in Icarus and compares with the Liberty `function`.
- The kit's cells are measured beside ours on the same bench (extracted by the same kpex run from
  the kit's GDS and CDL where they lie), because the kit's Liberty comes from another characteriser.

## PLA personalities (`zapla` command)
Set-up writes `.venv/bin/zapla` (it runs `zapla.pla.cli` from this checkout):

    .venv/bin/zapla minimise IN.pla -o OUT.pla    # our own multi-output minimiser, then verified
    .venv/bin/zapla verify ORIG.pla MIN.pla       # exit 0 equal, 1 different (first differing row shown), 2 bad input
    .venv/bin/zapla expand IN.pla                 # exhaustive truth table
    .venv/bin/zapla equations IN.eqn -o OUT.pla   # INORDER/OUTORDER equations with & | ^ ! ( ) and intermediates
    .venv/bin/zapla verilog IN.pla -o OUT.v       # AND plane and OR plane as separate assignments

Berkeley PLA format (`.i .o .p .ilb .ob .type f/fd/fr/fdr .e`); errors name file:line; output files
are written whole or not at all. The minimiser is exact (prime generation and branch-and-bound
covering, with a work budget so results are deterministic) where that is cheap, and an
expand/irredundant/reduce/last-gasp loop beyond; inputs up to 16. `make bench-minimise` writes
`reports/minimise.md` (rd53 31 and squar5 25 product terms, as published for espresso). The two
cases in `tests/cases/` (4/4/12 and 6/6/38) are built from essential primes, so their counts are
proved minimal.

## PLA array
`make array` runs the critical path of the dynamic NOR-NOR PLA (conditional evaluation and the
Blair-style comparison) on extracted netlists at tt and ss (a slice of the driver column between
a 16-input AND plane and an output line, and the chains shorter than the shipped one down to
MIN_STAGES (1 stage; the fewest that pass at ss and the shipped chain's margin over it are
stated), generated, signed off and
extracted by `zapla.char.array_pex` into `build/array_pex/`; the chain, the column's
delayed-clock inverter and the output buffer from `make pex`; the row-cell drivers on their own)
and writes its verdicts to `build/array/results.json` (in `make test`); `make array-report` (in
`make`) adds the power sweep and the schematic comparison and writes `reports/array.md` and
waveforms under `build/array/`. The AND- and OR-plane crosspoint tiles, their tap rows/columns and
plane generators are drawn and signed off (DRC clean, LVS against netlists generated from the
personality); `docs/array.md` gives pitch, orientation and crosspoint areas. The product-line
drivers are the driver column (`zapla_drv`, `zapla_drv_blair`: two product rows per tile, abutting
both planes): `make drvcol` signs it off in slices of 16 and 17 lines of both drivers (kit DRC,
deep LVS, extraction, XOR against the kit's cells): `reports/drvcol.md`. The rest of the periphery
(inbuf, dlychain, outbuf) and the earlier row-cell drivers (pdrv, pdrv_blair, condeval, ifc) are
template row cells signed off with the library.

`make testarray` tiles `tests/cases/test_array_4x6x3.pla` with `zapla.pla.tiler` (planes, the
driver column, input/output buffers, delay chain, taps, supplies, Metal2-Metal4 routing; floorplan
in `docs/array.md`) for both drivers, and signs each off with the kit's DRC and (deep-mode) LVS
against a netlist written from the personality: `reports/test_array.md`.

## PLA macro (`zapla build`)

    .venv/bin/zapla build IN.pla --out DIR [--name N] [--variant condeval|blair] [--no-tmr] [--signoff] [--char]

minimises and verifies the personality, tiles it (`zapla.pla.tiler`: input buffers, AND plane,
driver column with conditional evaluation, delay chain, OR plane, output buffers, a `zapla_tmrdff` per
output in rows below the array unless `--no-tmr`, taps and supplies) and writes, whole or not at
all, `DIR/<name>.gds`, `.cdl` (the LVS netlist, from the personality and the independently written
schematics), `.lef` (block LEF: SIZE, pins on their drawn layers, Metal4 pads for the TMR outputs,
OBS), `.v` (functional model; `specify` once characterised), `.png` and `report.md` (size,
areas, and the verdicts of what ran). `--signoff` adds the kit's DRC and LVS (`report.md` gives the
DRC item count and the LVS verdict); `--char` also extracts the whole macro, refuses a net with
no DC path to a port, clocks every truth-table row through it at tt and ss (`report.md` gives
each corner's verdict), and writes `DIR/<name>_<corner>.lib` and the specify timing, with TMR a
CLK-rising arc per output, without one a CLK-falling arc (OUT rises in the evaluation) and a
CLK-rising one (OUT falls in the pre-charge). An output that never switches (always 0; with TMR
also always 1) has no arc, its reason in `report.md` and in a comment in the Liberty. A macro that
cannot be characterised prints one line per failure, `zapla build: <name> (<shape>): <corner>:
<reason>`, and no Liberty is written (all corners' files are made before any is written); exit 0,
1 when a check failed, 2 when refused.
**Limits** (specification 7.2), refused up front with the limit named and nothing written: at most
16 inputs (the critical path's bench), at most 9 outputs with or without TMR (the flops' tracks
over row 0; the most the shape sweep proves), and at most 38 product terms after minimisation (the
largest proven on an extracted macro), at least one (a personality whose every output is constant
0 has none: there is nothing to build). Every personality inside them builds and signs off: `make
sweep` (in `make`) builds 345 shapes, every (inputs, outputs) pair at its most terms and at a
count below, and every corner of the limits in all eight combinations of sparse or dense literals,
driver and TMR, each with the kit's DRC and LVS (`reports/sweep.md`); `make test` runs the 64
corner shapes and signs off six of them, and shapes one past each limit must be refused naming
it. A failure while drawing names the shape and the net, and writes nothing. `make macros` (in `make test`) does all
of it for `tests/cases/ess4x4_12.pla` and `ess6x6_38.pla`. `make char-sweep` (in `make`) runs `zapla
build --signoff --char` over the personalities `tests/cases/char_*.pla` (an output always 0 or
always 1, one term, one input, an output that changes once over the rows) in both drivers with and
without TMR, and 16 random shapes of 1-8 inputs (`reports/char_sweep.md`); `make test` runs eight
of them (`make char-sweep-ci`).
`make macro-power` adds Blair-style macros and the power sweep; `reports/pla.md` holds the figures.

## Block (`make block`)
`flow/run_block.py` builds the PLA macro of `tests/cases/block_fsm.pla` (its `zapla_tmrdff` are the
state register of the scrub sequencer in `flow/block.v`), synthesises the glue onto zapla cells with
Yosys (`flow/synth.ys`), places and routes with OpenROAD (`flow/block.tcl`: zapla site, 12 x 0.42 um
tracks, end taps, Metal1 follow-pins and straps, CTS, hold repair, fillers), merges the GDS
(def2stream), runs the kit's DRC and deep LVS (routed netlist expanded with the independently written
schematics and the macro's CDL) and OpenSTA with SPEF at typ and slow: `reports/block.md`,
`docs/block.md`. The macro's Liberty is characterised once and committed in `flow/` with the
personality's sha256; a changed personality is refused until `flow/run_block.py --char` is run.

## Hardening cells
`zapla_dff` (static clocked-inverter master-slave flop, 7.20 um), `zapla_maj3` (mirror majority
voter, 3.84 um), `zapla_setf` (delay-and-guard-gate SET filter, 4.80 um) and `zapla_tmrdff`
(filter, three flop copies apart, voter: 32.16 um, 162.09 um2 against 181.44 um2 for the kit's
3 x sg13g2_dfrbp_1 + MAJ3) are row cells signed off like the rest (DRC, LVS, XOR, extraction,
functional checks after extraction, Liberty, LEF, Verilog). Flops are characterised by
`zapla.char.seqbench`: CLK->Q 7 x 7, setup and hold 2 x 2 by bisection, leakage per stored state
(supply current averaged over 300-400 ns after the state is stored);
their Liberty has an `ff` group with `rising_edge` and `setup_rising`/`hold_rising` arcs.
`zapla_tmrdff` (90 devices, 3745 R and C extracted) gets a 3 x 3 CLK->Q table (slew 0.0966-1.263 ns,
load 0.001-0.18 pF) and setup/hold at one point (its full characterisation costs about 50 min of
CPU). Like every cell's, its tables are committed records in `lib/char/` (see Extraction,
characterisation, views).
`docs/hardening.md` gives circuits, the TMR floorplan and the method; `make seu` writes
`reports/seu.md` (critical charge per node, single-copy injection, filter width, copy spacing).

## Planted faults as patches
A planted fault that needs the product rebuilt is a patch under `tests/faults/`, never a switch in
the product: `tests/test_faults.py` copies the checkout, applies the patch with `git apply` (a
patch that no longer applies fails its test, naming it), and runs the product's own steps in the
copy (`tests/fault_copy.py`), which must import every file the patch changes. Each patch's first
lines say it is a deliberate test bug, what it breaks and which check must catch it:
`dlychain_no_delay.patch` (zapla_dlychain drawn as one inverter: the critical-path bench fails at
tt and ss, and an extracted `tests/cases/race_16in.pla` macro is wrong at ss at a 3.2 ns clock
that the same macro with the shipped chain meets; in the extracted macro the race makes the
product late rather than wrong at a slow clock), `and_plane_literal_dropped.patch` (an AND-plane
'1' made '-' after verification: the truth table of `tests/cases/fault_and_2x1.pla` at tt fails)
and `tmrdff_copy2_clock_on_vss.patch` (zapla_tmrdff's copy X2 clocked by VSS in its layout: the
plain logic test passes, single-copy injection fails because X2 misses the edges). Faults that only
damage a copy of data inside a test (a GDS, LEF, Liberty or CDL copy) stay in their tests
(`tests/test_damaged.py` and friends).

## Layout
| path | what |
|---|---|
| `zapla/tech.py` | kit layer numbers, the rules we draw to (value and name), the 5.04 um template |
| `zapla/cells/` | one module per family: `draw.py` (frame, stacks, contacts, pins), `logic.py` (inv, buf, nand2, nor2), `template.py` (tap, fill, ties), `driver.py` (PLA row drivers), `array.py` (plane tiles), `drvcol.py` (driver-column tiles), `column.py` (the driver column and its slices), `seq.py` (dff), `harden.py` (maj3, setf), `tmr.py` (tmrdff), `route.py` (vias, pads, landings on pins) |
| `zapla/checks/` | kit DRC, kit LVS and KLayout XOR wrappers that read the result databases; kpex |
| `zapla/char/` | ngspice benches (`bench.py`), corners (`spice.py`), the parallel run, kit reference, table check |
| `zapla/views/` | LEF, Liberty and Verilog writers and readers |
| `zapla/pla/` | personality reader/writer, equations, minimiser, verifier, Verilog planes, CLI, bench, tiler |
| `zapla/library.py` | the flow: cells, wrappers for the checks, report |
| `zapla/figures.py` | every target, cell, feature and planted fault of the specification, with its evidence; `reports/figures.md` |
| `docs/specification.md` | what zapla promises, in numbered sections |
| `schematics/` | LVS netlists written from each circuit, independently of its layout, one per cell |
| `docs/template.md` | the template policy, each number with the rule that sets it |
| `reports/cells.md` | cell, width, area, verdicts, the kit's equivalent |

Cells are drawn with `klayout.db` on our own layer map; ihp-gdsfactory's PCells are not used for
the row cells (its Metal1 rules are 0.14/0.14 where the deck wants 0.16/0.18, and `import ihp` costs
~25 s). Its `sg13g2_*` cells are copies of the kit's and are never used.

## Checks, and how they were seen to fail
- **DRC**: `run_drc.py --no_density`; every item in `*_full.lyrdb` counts, and the exit code must be 0.
  `make drc` puts every cell (between two taps) and the abutment array into one layout, 5 um apart,
  and runs the deck once; each item is charged to the part whose cell it lies in (or, in the top
  cell, whose box holds it), an item that fits none fails every part. A run that leaves no result
  database prints the logs' error lines and is run once more. Tests: a Metal1 shape 0.12 um from the
  output strap (M1.b 0.18) is caught, and in the one-layout run it is charged to that cell only.
- **LVS**: `run_lvs.py`; its exit code is 0 even on a mismatch, so the `.lvsdb` cross-reference is
  read: every circuit, net, pin and device pair must be a plain Match, no schematic port may be
  missing from the layout or matched to an unnamed net, and the deck's `Status | PASS` must agree
  with its Outcome line saying the netlists match (the kit prints Status PASS also when KLayout
  stopped before comparing); a run that leaves no `.lvsdb` fails naming the log's first error.
  Every cell is compared inside a context cell `<cell>_ctx` (`zapla.library.lvs_context`) whose
  netlist instances it by the port order declared in the catalogue (`zapla.cells.ports`: inputs,
  outputs, VDD VSS), never by the `.SUBCKT` line under test: KLayout pairs a top cell's pins by
  name, so a header with two ports swapped matched when the cell was compared as the top. Every
  schematic's header lists the declared order (a test names a cell that does not). Cells without
  devices (tap, fill) sit after `zapla_inv_1` in theirs: the kit's LVS drops a circuit with no
  devices. MOS W and L match within KLayout's default 1e-6 of their mean (the deck sets no MOS
  tolerance; measured, `zapla/checks/lvs.py`). Tests: the poly contact of inv_1's input removed,
  buf_1's inner node cut, a wrong W in the schematic; one device's W one grid step above and below
  and L one grid step longer, and each just past the tolerance (twins just inside it, and the
  exact values written otherwise, pass); A/Y of inv_1 and CLK/D of the dff swapped in the
  `.SUBCKT` line; a port label removed from the layout (the wrapper's missing-pin and unnamed-net
  checks): each fails (`tests/test_damaged.py`, `tests/test_lvs_edges.py`).
- **XOR**: Activ, GatPoly and Metal1 of each cell against all kit standard cells, in four
  orientations, names ignored. Tests: a renamed and a mirrored kit cell are caught.
