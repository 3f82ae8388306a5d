# Characterisation sweep (specification 10.1)

Written by `make char-sweep` (zapla.pla.char_sweep) at f4f3f0d on 2026-12-18. Each case is built by `zapla build --signoff --char`: the kit's DRC and LVS, the whole macro extracted (klayout-pex 2.5D), every row of its truth table clocked through at typ_1p20V_25C and slow_1p08V_125C, and a Liberty per corner written and read back by OpenSTA. The cases are the personalities tests/cases/char_*.pla in all four (driver, TMR) combinations and 16 random shapes (seed 38; 1-8 inputs, 1-9 outputs, 1-38 terms). An output that never switches has no timing arc, and its reason is in the macro's report and Liberty.

| quantity | value |
|---|---|
| cases tried | 48 |
| passed | 48 |
| fraction passed | 1.0 |
| kinds held | output always 0, output always 1, output changes once in the row order, single input, single product term |
| wall time | 35.8 min, 4 cases at once |

Failures: none.


| case | personality | in | out | terms | driver | TMR | kinds | outputs without arc | verdict |
|---|---|---|---|---|---|---|---|---|---|
| 3x5x3_unused_bn | tests/cases/char_3x5x3_unused.pla | 3 | 5 | 3 | blair | no | output always 0 | 2 | pass |
| 3x5x3_unused_bt | tests/cases/char_3x5x3_unused.pla | 3 | 5 | 3 | blair | yes | output always 0 | 2 | pass |
| 3x5x3_unused_cn | tests/cases/char_3x5x3_unused.pla | 3 | 5 | 3 | condeval | no | output always 0 | 2 | pass |
| 3x5x3_unused_ct | tests/cases/char_3x5x3_unused.pla | 3 | 5 | 3 | condeval | yes | output always 0 | 2 | pass |
| 3x5x3_used_bn | tests/cases/char_3x5x3_used.pla | 3 | 5 | 3 | blair | no | - | 0 | pass |
| 3x5x3_used_bt | tests/cases/char_3x5x3_used.pla | 3 | 5 | 3 | blair | yes | - | 0 | pass |
| 3x5x3_used_cn | tests/cases/char_3x5x3_used.pla | 3 | 5 | 3 | condeval | no | - | 0 | pass |
| 3x5x3_used_ct | tests/cases/char_3x5x3_used.pla | 3 | 5 | 3 | condeval | yes | - | 0 | pass |
| and2_zero_bn | tests/cases/char_and2_zero.pla | 2 | 2 | 1 | blair | no | output always 0, single product term, output changes once in the row order | 1 | pass |
| and2_zero_bt | tests/cases/char_and2_zero.pla | 2 | 2 | 1 | blair | yes | output always 0, single product term, output changes once in the row order | 1 | pass |
| and2_zero_cn | tests/cases/char_and2_zero.pla | 2 | 2 | 1 | condeval | no | output always 0, single product term, output changes once in the row order | 1 | pass |
| and2_zero_ct | tests/cases/char_and2_zero.pla | 2 | 2 | 1 | condeval | yes | output always 0, single product term, output changes once in the row order | 1 | pass |
| and4_bn | tests/cases/char_and4.pla | 4 | 1 | 1 | blair | no | single product term, output changes once in the row order | 0 | pass |
| and4_bt | tests/cases/char_and4.pla | 4 | 1 | 1 | blair | yes | single product term, output changes once in the row order | 0 | pass |
| and4_cn | tests/cases/char_and4.pla | 4 | 1 | 1 | condeval | no | single product term, output changes once in the row order | 0 | pass |
| and4_ct | tests/cases/char_and4.pla | 4 | 1 | 1 | condeval | yes | single product term, output changes once in the row order | 0 | pass |
| buf_bn | tests/cases/char_buf.pla | 1 | 1 | 1 | blair | no | single product term, single input, output changes once in the row order | 0 | pass |
| buf_bt | tests/cases/char_buf.pla | 1 | 1 | 1 | blair | yes | single product term, single input, output changes once in the row order | 0 | pass |
| buf_cn | tests/cases/char_buf.pla | 1 | 1 | 1 | condeval | no | single product term, single input, output changes once in the row order | 0 | pass |
| buf_ct | tests/cases/char_buf.pla | 1 | 1 | 1 | condeval | yes | single product term, single input, output changes once in the row order | 0 | pass |
| const1_bn | tests/cases/char_const1.pla | 2 | 2 | 2 | blair | no | output always 1, output changes once in the row order | 0 | pass |
| const1_bt | tests/cases/char_const1.pla | 2 | 2 | 2 | blair | yes | output always 1, output changes once in the row order | 1 | pass |
| const1_cn | tests/cases/char_const1.pla | 2 | 2 | 2 | condeval | no | output always 1, output changes once in the row order | 0 | pass |
| const1_ct | tests/cases/char_const1.pla | 2 | 2 | 2 | condeval | yes | output always 1, output changes once in the row order | 1 | pass |
| inv_bn | tests/cases/char_inv.pla | 1 | 1 | 1 | blair | no | single product term, single input, output changes once in the row order | 0 | pass |
| inv_bt | tests/cases/char_inv.pla | 1 | 1 | 1 | blair | yes | single product term, single input, output changes once in the row order | 0 | pass |
| inv_cn | tests/cases/char_inv.pla | 1 | 1 | 1 | condeval | no | single product term, single input, output changes once in the row order | 0 | pass |
| inv_ct | tests/cases/char_inv.pla | 1 | 1 | 1 | condeval | yes | single product term, single input, output changes once in the row order | 0 | pass |
| s1x3x2_scn | 1 inputs, 3 outputs, 2 terms, sparse, condeval, no TMR | 1 | 3 | 2 | condeval | no | single input, output changes once in the row order | 0 | pass |
| s2x3x4_sct | 2 inputs, 3 outputs, 4 terms, sparse, condeval, TMR | 2 | 3 | 4 | condeval | yes | output changes once in the row order | 0 | pass |
| s2x7x3_sbt | 2 inputs, 7 outputs, 3 terms, sparse, blair, TMR | 2 | 7 | 3 | blair | yes | output changes once in the row order | 0 | pass |
| s3x6x6_dcn | 3 inputs, 6 outputs, 6 terms, dense, condeval, no TMR | 3 | 6 | 6 | condeval | no | output changes once in the row order | 0 | pass |
| s3x8x2_dbn | 3 inputs, 8 outputs, 2 terms, dense, blair, no TMR | 3 | 8 | 2 | blair | no | output changes once in the row order | 0 | pass |
| s4x2x16_sct | 4 inputs, 2 outputs, 16 terms, sparse, condeval, TMR | 4 | 2 | 16 | condeval | yes | - | 0 | pass |
| s4x9x8_dbt | 4 inputs, 9 outputs, 8 terms, dense, blair, TMR | 4 | 9 | 8 | blair | yes | output changes once in the row order | 0 | pass |
| s5x3x24_sct | 5 inputs, 3 outputs, 24 terms, sparse, condeval, TMR | 5 | 3 | 24 | condeval | yes | - | 0 | pass |
| s5x5x12_dbn | 5 inputs, 5 outputs, 12 terms, dense, blair, no TMR | 5 | 5 | 12 | blair | no | - | 0 | pass |
| s6x2x2_dbn | 6 inputs, 2 outputs, 2 terms, dense, blair, no TMR | 6 | 2 | 2 | blair | no | - | 0 | pass |
| s6x5x31_dbn | 6 inputs, 5 outputs, 31 terms, dense, blair, no TMR | 6 | 5 | 31 | blair | no | - | 0 | pass |
| s6x8x24_sbt | 6 inputs, 8 outputs, 24 terms, sparse, blair, TMR | 6 | 8 | 24 | blair | yes | - | 0 | pass |
| s6x8x27_dcn | 6 inputs, 8 outputs, 27 terms, dense, condeval, no TMR | 6 | 8 | 27 | condeval | no | - | 0 | pass |
| s7x6x35_scn | 7 inputs, 6 outputs, 35 terms, sparse, condeval, no TMR | 7 | 6 | 35 | condeval | no | - | 0 | pass |
| s7x7x7_sct | 7 inputs, 7 outputs, 7 terms, sparse, condeval, TMR | 7 | 7 | 7 | condeval | yes | - | 0 | pass |
| s7x9x16_sbt | 7 inputs, 9 outputs, 16 terms, sparse, blair, TMR | 7 | 9 | 16 | blair | yes | - | 0 | pass |
| xor2_bn | tests/cases/char_xor2.pla | 2 | 1 | 2 | blair | no | - | 0 | pass |
| xor2_bt | tests/cases/char_xor2.pla | 2 | 1 | 2 | blair | yes | - | 0 | pass |
| xor2_cn | tests/cases/char_xor2.pla | 2 | 1 | 2 | condeval | no | - | 0 | pass |
| xor2_ct | tests/cases/char_xor2.pla | 2 | 1 | 2 | condeval | yes | - | 0 | pass |
