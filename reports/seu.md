# Single-event effects

Written by `make seu` (zapla.char.seu) on the extracted netlists (klayout-pex 2.5D RC, build/pex). A strike is a double-exponential current I(t) = Q/(tf - tr) (exp(-t/tf) - exp(-t/tr)), tau rise 5 ps, tau fall 50 ps, injected into the node (for extracted nets: its drain-diffusion sub-node, nSD for an NMOS strike, pSD for a PMOS one). Polarity n: charge collected by an NMOS drain, pulls the node down (struck while it is 1); p: a PMOS drain, pulls it up (struck while it is 0). Critical charge by bisection to 1 % or 0.5 fC, searched up to 1000 fC.

## Critical charge

Flops: the flop first stores !D, then D (so every copy must change state); after the edge that stores D, one phase high (the master m1, m2 holds), one phase low (the slave s1, Q holds); the strike lands 40 % into the phase in which the node holds; upset when the output sampled at the end of the low phase differs from D. For zapla_tmrdff copy X0 is struck and judged by its own output q0; the voted output Q is a static gate, so its row gives the charge at which Q's transient crosses VDD/2 (a SET, not an upset). PLA: the critical path of zapla.char.array_bench (condeval driver, 200 MHz), strike 1.25 ns into the evaluation; upset when that evaluation's output is wrong.

| cell | node | polarity | stored | phase | corner | critical charge fC | criterion |
|---|---|---|---|---|---|---|---|
| zapla_dff | m1 | n | 0 | high | typ_1p20V_25C | 10.0 | Q wrong after the hold |
| zapla_dff | m1 | n | 0 | high | slow_1p08V_125C | 7.8 | Q wrong after the hold |
| zapla_dff | m1 | p | 1 | high | typ_1p20V_25C | 11.5 | Q wrong after the hold |
| zapla_dff | m1 | p | 1 | high | slow_1p08V_125C | 8.5 | Q wrong after the hold |
| zapla_dff | m2 | p | 0 | high | typ_1p20V_25C | 20.5 | Q wrong after the hold |
| zapla_dff | m2 | p | 0 | high | slow_1p08V_125C | 14.9 | Q wrong after the hold |
| zapla_dff | m2 | n | 1 | high | typ_1p20V_25C | 17.9 | Q wrong after the hold |
| zapla_dff | m2 | n | 1 | high | slow_1p08V_125C | 14.1 | Q wrong after the hold |
| zapla_dff | s1 | n | 0 | low | typ_1p20V_25C | 11.1 | Q wrong after the hold |
| zapla_dff | s1 | n | 0 | low | slow_1p08V_125C | 8.5 | Q wrong after the hold |
| zapla_dff | s1 | p | 1 | low | typ_1p20V_25C | 13.0 | Q wrong after the hold |
| zapla_dff | s1 | p | 1 | low | slow_1p08V_125C | 9.6 | Q wrong after the hold |
| zapla_dff | Q | p | 0 | low | typ_1p20V_25C | 40.0 | Q wrong after the hold |
| zapla_dff | Q | p | 0 | low | slow_1p08V_125C | 29.9 | Q wrong after the hold |
| zapla_dff | Q | n | 1 | low | typ_1p20V_25C | 34.8 | Q wrong after the hold |
| zapla_dff | Q | n | 1 | low | slow_1p08V_125C | 28.0 | Q wrong after the hold |
| zapla_tmrdff | X0/m1 | n | 0 | high | typ_1p20V_25C | 10.0 | copy output X0/Q wrong after the hold |
| zapla_tmrdff | X0/m1 | n | 0 | high | slow_1p08V_125C | 7.8 | copy output X0/Q wrong after the hold |
| zapla_tmrdff | X0/m1 | p | 1 | high | typ_1p20V_25C | 11.5 | copy output X0/Q wrong after the hold |
| zapla_tmrdff | X0/m1 | p | 1 | high | slow_1p08V_125C | 8.5 | copy output X0/Q wrong after the hold |
| zapla_tmrdff | X0/m2 | p | 0 | high | typ_1p20V_25C | 20.5 | copy output X0/Q wrong after the hold |
| zapla_tmrdff | X0/m2 | p | 0 | high | slow_1p08V_125C | 14.9 | copy output X0/Q wrong after the hold |
| zapla_tmrdff | X0/m2 | n | 1 | high | typ_1p20V_25C | 17.9 | copy output X0/Q wrong after the hold |
| zapla_tmrdff | X0/m2 | n | 1 | high | slow_1p08V_125C | 14.1 | copy output X0/Q wrong after the hold |
| zapla_tmrdff | X0/s1 | n | 0 | low | typ_1p20V_25C | 11.5 | copy output X0/Q wrong after the hold |
| zapla_tmrdff | X0/s1 | n | 0 | low | slow_1p08V_125C | 8.9 | copy output X0/Q wrong after the hold |
| zapla_tmrdff | X0/s1 | p | 1 | low | typ_1p20V_25C | 13.4 | copy output X0/Q wrong after the hold |
| zapla_tmrdff | X0/s1 | p | 1 | low | slow_1p08V_125C | 10.0 | copy output X0/Q wrong after the hold |
| zapla_tmrdff | X0/Q | p | 0 | low | typ_1p20V_25C | 45.2 | copy output X0/Q wrong after the hold |
| zapla_tmrdff | X0/Q | p | 0 | low | slow_1p08V_125C | 34.0 | copy output X0/Q wrong after the hold |
| zapla_tmrdff | X0/Q | n | 1 | low | typ_1p20V_25C | 39.2 | copy output X0/Q wrong after the hold |
| zapla_tmrdff | X0/Q | n | 1 | low | slow_1p08V_125C | 31.8 | copy output X0/Q wrong after the hold |
| zapla_tmrdff | Q | p | 0 | low | typ_1p20V_25C | 18.2 | voted Q transient crosses VDD/2 |
| zapla_tmrdff | Q | p | 0 | low | slow_1p08V_125C | 12.2 | voted Q transient crosses VDD/2 |
| zapla_tmrdff | Q | n | 1 | low | typ_1p20V_25C | 15.2 | voted Q transient crosses VDD/2 |
| zapla_tmrdff | Q | n | 1 | low | slow_1p08V_125C | 10.8 | voted Q transient crosses VDD/2 |
| pla_condeval | a | p | 0 | evaluation | typ_1p20V_25C | 40.8 | output of cycle 1 evaluation wrong |
| pla_condeval | a | p | 0 | evaluation | slow_1p08V_125C | 31.4 | output of cycle 1 evaluation wrong |
| pla_condeval | a | n | 1 | evaluation | typ_1p20V_25C | > 1000 (no upset) | output of cycle 0 evaluation wrong |
| pla_condeval | a | n | 1 | evaluation | slow_1p08V_125C | > 1000 (no upset) | output of cycle 0 evaluation wrong |
| pla_condeval | b | n | 0 | evaluation | typ_1p20V_25C | 10.4 | output of cycle 1 evaluation wrong |
| pla_condeval | b | n | 0 | evaluation | slow_1p08V_125C | 8.9 | output of cycle 1 evaluation wrong |
| pla_condeval | b | p | 1 | evaluation | typ_1p20V_25C | > 1000 (no upset) | output of cycle 0 evaluation wrong |
| pla_condeval | b | p | 1 | evaluation | slow_1p08V_125C | > 1000 (no upset) | output of cycle 0 evaluation wrong |

PLA cases: a p (cycle 1): product false: a held low by the AND pull-down; raising it discharges b; a n (cycle 0): product true: a pulled up; lowering it may cut the pull-up (cut rises); b n (cycle 1): output false: b pre-charged, held by the weak keeper; b p (cycle 0): output true: b held low by the OR pull-down.

## Single-copy injection

Every storage node (m1, m2, s1, Q) of each copy X0, X1, X2 of zapla_tmrdff, D = 0 and 1 (so each node is struck with the polarity that can flip it), at 50, 1000 fC; voted Q sampled at the end of the hold (away from the clock edges) must equal D, and every copy must have taken both edges: each copy's output !D just before the edge that stores D, and D at the end in the two copies not struck (a copy that has lost its clock is hidden by the vote and may have powered up holding D; tests/test_faults.py plants one).

| corner | strikes | copy output upset | voted Q wrong | a copy missed an edge |
|---|---|---|---|---|
| typ_1p20V_25C | 48 | 48 | 0 | 0 |
| slow_1p08V_125C | 48 | 48 | 0 | 0 |

Result: PASS: no single-copy strike up to 1 pC flips the voted output, and every copy took every edge.

## Node spacing

zapla_tmrdff is `zapla_maj3 | zapla_dff | zapla_setf | zapla_dff | zapla_fill_4 | zapla_dff`. Gap between the transistor Activ of neighbouring flop copies (rail tie strips left out), measured on the layout by zapla.cells.tmr.spacing: copy0-copy1 5.35 um, copy1-copy2 2.47 um.

## SET filter width (zapla_setf)

`zapla_setf` as shipped (delay inverters L 0.3 um, keeper L 0.5 um), extracted (klayout-pex 2.5D RC), 10 fF on Y. A pulse of width w (50 %-50 %, 20 ps edges) is *filtered* when Y stays within 10% of VDD of its rail; bisection to 5 ps gives the widest filtered pulse, and a pulse 1.5 x that wide must reach the other rail (within 10%). Positive: A low-high-low; negative: A high-low-high. Written by `python -m zapla.char.setf_bench`.

| corner | polarity | widest filtered pulse ps | narrowest passing ps | 1.5 x passes |
|---|---|---|---|---|
| typ_1p20V_25C | positive | 230.0 | 233.8 | yes (345.0 ps) |
| typ_1p20V_25C | negative | 297.5 | 301.2 | yes (446.2 ps) |
| slow_1p08V_125C | positive | 368.8 | 372.5 | yes (553.1 ps) |
| slow_1p08V_125C | negative | 436.2 | 440.0 | yes (654.4 ps) |

Filter width (the narrower polarity): typ_1p20V_25C 230 ps; slow_1p08V_125C 369 ps.

485 simulations on 4 workers, 1324 s.
