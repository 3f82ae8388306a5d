# PLA macros (specification 10)

Written by `make macros` (zapla.pla.macro_flow) and, for the power table, `make macro-power`.
Each case is built by `zapla build` (conditional evaluation, a zapla_tmrdff per output), signed
off with the kit's DRC (`--no_density`) and LVS (deep, against the netlist written from the
personality and the cells' independently written schematics), extracted whole (klayout-pex 2.5D, C only),
and every row of its truth table is clocked through the extracted macro in ngspice at tt and ss
(200 MHz at typ_1p20V_25C, 200 MHz at slow_1p08V_125C), outputs read at the
TMR flops. The kit alternative is the same function synthesised by Yosys and abc onto the kit's
cells, flattened, from the sum of products and from the truth table, the smaller kept, with the
same TMR bit (3 x sg13g2_dfrbp_1 + a voter) per output (zapla.pla.kit_synth; specification 10.5).

| case | terms | size um | area um2 | per term | per term, TMR rows out | per hardened bit (kit 181.44) | kit cells um2 (logic from) | ratio | DRC | LVS | truth table tt / ss |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ess4x4_12 | 12 | 66.24 x 37.16 | 2461.48 | 205.12 | 149.48 | 166.93 | 878.1 (truth table) | 2.80 | 0 items | match | 16 rows pass / 16 rows pass |
| ess6x6_38 | 38 | 67.2 x 68.66 | 4613.95 | 121.42 | 94.68 | 169.34 | 1928.6 (truth table) | 2.39 | 0 items | match | 64 rows pass / 64 rows pass |

| case | corner | CLK->OUT rise / fall ns | energy per cycle pJ (truth-table rows) | generation s |
|---|---|---|---|---|
| ess4x4_12 | typ_1p20V_25C | 0.247 / 0.338 | 1.472 at 200 MHz | 7.22 |
| ess4x4_12 | slow_1p08V_125C | 0.395 / 0.532 | 1.160 at 200 MHz | 7.22 |
| ess6x6_38 | typ_1p20V_25C | 0.256 / 0.345 | 5.321 at 200 MHz | 8.43 |
| ess6x6_38 | slow_1p08V_125C | 0.391 / 0.530 | 4.207 at 200 MHz | 8.43 |

The planted faults these checks must catch (an AND-plane '1' made '-', a delay chain with no delay stage in a 16-input macro) are patches applied to copies of the checkout by tests/test_faults.py (tests/faults/), not cases of this flow.


Active power at tt, 8 pseudo-random rows per run, extracted macros (TMR flops included):

| case | MHz | condeval uW | Blair uW | change | paper |
|---|---|---|---|---|---|
| ess4x4_12 | 50 | 74.34 | 554.34 | -86.6 % | -76.8 % |
| ess4x4_12 | 100 | 148.24 | 586.92 | -74.7 % |  |
| ess4x4_12 | 150 | 221.46 | 620.57 | -64.3 % |  |
| ess4x4_12 | 200 | 297.42 | 650.5 | -54.3 % | -30.5 % |
| ess6x6_38 | 50 | 272.98 | 1895.54 | -85.6 % | -76.8 % |
| ess6x6_38 | 100 | 545.31 | 1934.98 | -71.8 % |  |
| ess6x6_38 | 150 | 815.41 | 1975.82 | -58.7 % |  |
| ess6x6_38 | 200 | 1079.76 | 2013.8 | -46.4 % | -30.5 % |

Flow time: 975.7 s.
