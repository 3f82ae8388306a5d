# Block: a scrub sequencer on zapla cells with a PLA macro (specification 13)

Written by `flow/run_block.py` (`make block`) from `build/block/summary.json`; do not edit. Design `flow/block.v`, personality `tests/cases/block_fsm.pla`, flow `flow/block.tcl`, constraints `flow/block.sdc` (20 ns clock).

## Sign-off

| check | result |
|---|---|
| detailed router violations | 0 |
| kit DRC (`--no_density`) of the merged GDS | 0 items |
| kit LVS (`--run_mode=deep`) against the routed netlist | match |
| antenna (`check_antennas`) | 0 net violations |

## Timing (OpenSTA with the SPEF of `extract_parasitics`)

| corner | worst setup slack (ns) | worst hold slack (ns) |
|---|---|---|
| typ_1p20V_25C | 6.526 | 0.141 |
| slow_1p08V_125C | 5.448 | 0.273 |

One RC extraction serves both corners (the platform's rcx rules have one). Hold buffers inserted by `repair_timing -hold`: 14 (the macro's Liberty holds its inputs a quarter of its 5 ns bench period after CLK rises, the margin its truth-table run proves, and its own outputs feed back). The replica lane's dynamic cells (zapla_pdrv, zapla_pdrv_blair, zapla_outbuf) have no Liberty: OpenSTA links them as black boxes and does not time that lane.

## Area

| quantity | value |
|---|---|
| die | 96.00 x 90.72 um (8709.12 um2) |
| PLA macro zapla_block_fsm | 9 inputs, 7 TMR outputs, 11 terms; 66.24 x 48.92 um (3240.46 um2) |
| rows (outside the macro) | 16 rows, 3294.95 um2 |
| row cells (taps in, fillers out) | 197 cells, 2663.54 um2 |
| utilisation of the rows | 80.8 % |
| fillers | 72 |

The macro's zapla_tmrdff (one per output, clocked by the block clock) are the state register: OUT0-2 are the state, fed back to IN0-2; req, busy, done and fault leave it registered.

## Row cells used (every MACRO of CLASS CORE in lef/zapla.lef)

| cell | placed |
|---|---|
| zapla_inv_1 | 10 |
| zapla_inv_2 | 2 |
| zapla_buf_1 | 3 |
| zapla_buf_2 | 16 |
| zapla_nand2_1 | 29 |
| zapla_nor2_1 | 25 |
| zapla_inbuf | 1 |
| zapla_dlychain | 1 |
| zapla_pdrv | 1 |
| zapla_pdrv_blair | 1 |
| zapla_outbuf | 1 |
| zapla_condeval | 5 |
| zapla_ifc | 2 |
| zapla_tiehi | 2 |
| zapla_tielo | 3 |
| zapla_tap | 54 |
| zapla_fill_1 | 29 |
| zapla_fill_2 | 18 |
| zapla_fill_4 | 1 |
| zapla_fill_8 | 24 |
| zapla_dff | 8 |
| zapla_maj3 | 1 |
| zapla_setf | 30 |
| zapla_tmrdff | 2 |

## Run time

| stage | s |
|---|---|
| macro | 10.1 |
| synth | 0.8 |
| openroad | 35.9 |
| merge | 2.7 |
| drc (in signoff) | 60.0 |
| lvs (in signoff) | 11.4 |
| signoff | 60.1 |
| sta | 0.3 |
| total (`flow/run_block.py`) | 109.9 |

On 4 cores, 4 tool threads.
