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
| ess4x4_12 | 12 | 36.0 x 45.98 | 1655.28 | 137.94 | 77.46 | 181.44 | 878.1 (truth table) | 1.89 | 0 items | match | 16 rows pass / 16 rows pass |
| ess6x6_38 | 38 | 49.44 x 83.36 | 4121.32 | 108.46 | 69.11 | 249.18 | 1928.6 (truth table) | 2.14 | 0 items | match | 64 rows pass / 64 rows pass |

| case | corner | CLK->OUT rise / fall ns | energy per cycle pJ (truth-table rows) | generation s |
|---|---|---|---|---|
| ess4x4_12 | typ_1p20V_25C | 0.251 / 0.342 | 1.220 at 200 MHz | 4.95 |
| ess4x4_12 | slow_1p08V_125C | 0.395 / 0.529 | 0.960 at 200 MHz | 4.95 |
| ess6x6_38 | typ_1p20V_25C | 0.250 / 0.341 | 2.830 at 200 MHz | 5.51 |
| ess6x6_38 | slow_1p08V_125C | 0.389 / 0.529 | 2.265 at 200 MHz | 5.51 |

The planted faults these checks must catch (an AND-plane '1' made '-', a delay chain with no delay stage in a 16-input macro) are patches applied to copies of the checkout by tests/test_faults.py (tests/faults/), not cases of this flow.


Active power at tt, 8 pseudo-random rows per run, extracted macros (TMR flops included):

| case | MHz | condeval uW | Blair uW | change | paper |
|---|---|---|---|---|---|
| ess4x4_12 | 50 | 61.46 | 554.34 | -88.9 % | -76.8 % |
| ess4x4_12 | 100 | 122.82 | 586.88 | -79.1 % |  |
| ess4x4_12 | 150 | 183.65 | 619.32 | -70.3 % |  |
| ess4x4_12 | 200 | 246.83 | 651.58 | -62.1 % | -30.5 % |
| ess6x6_38 | 50 | 147.1 | 1889.53 | -92.2 % | -76.8 % |
| ess6x6_38 | 100 | 293.49 | 1928.89 | -84.8 % |  |
| ess6x6_38 | 150 | 434.44 | 1967.74 | -77.9 % |  |
| ess6x6_38 | 200 | 577.13 | 2008.1 | -71.3 % | -30.5 % |

Flow time: 759.2 s.
