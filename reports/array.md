# PLA critical path (schematic netlists)

The critical path of ../shared/reference/000_65bfe0c69848eef6.txt Fig. 2 built from zapla's hand-written leaf-cell schematics: 16 AND-plane pull-downs on the product line (one driven, the rest grounded), 8 on the output line, delay chain of 2 stages, 10 fF on the output. The input alternates high/low each cycle. Extracted netlists replace the schematics once the leaf cells are drawn. Written by `make array`; waveforms in build/array/critical_path_<corner>.png.

| driver | corner | 200 MHz output per cycle (V) | correct | CLK to out ns | energy fJ/cycle |
|---|---|---|---|---|---|
| condeval | typ_1p20V_25C | 1.20, 0.00, 1.20, 0.00 | yes | 0.369 | 89.3 |
| blair | typ_1p20V_25C | 1.20, 0.00, 1.20, 0.00 | yes | 0.342 | 164.0 |
| condeval | slow_1p08V_125C | 1.08, 0.00, 1.08, 0.00 | yes | 0.592 | 72.1 |
| blair | slow_1p08V_125C | 1.08, 0.00, 1.08, 0.00 | yes | 0.552 | 95.8 |

Conditional evaluation costs +8.0 % delay over Blair-style at tt (target: at most +10 %).

| MHz | condeval uW | blair uW | change | paper |
|---|---|---|---|---|
| 50 | 4.47 | 26.92 | -83.4 % | -76.8 % |
| 100 | 8.94 | 28.88 | -69.1 % | - |
| 150 | 13.40 | 30.84 | -56.6 % | - |
| 200 | 17.86 | 32.80 | -45.5 % | -30.5 % |

Delay chain: the slow corner needs 1 stage(s) (MIN_STAGES = 1); the shipped chain has 2. With 0 stages the pull-up is cut before a rises: output per cycle typ_1p20V_25C 1.20, 0.00, 0.00, 0.00 (WRONG); slow_1p08V_125C -0.00, 0.00, 0.00, 0.00 (WRONG).
