# zapla cells

Row 5.04 um (12 tracks of 0.42 um), site 0.48 um. DRC: the cell between two zapla_tap, kit deck with --no_density, items in the result database. LVS: kit deck, every cross-reference pair a plain Match (cells without devices compared abutted to zapla_inv_1). XOR: Activ, GatPoly and Metal1 against every kit cell. Written by `make report`.

| cell | width um | area um2 | DRC | LVS | XOR | kit cell | kit width um | kit area um2 |
|---|---|---|---|---|---|---|---|---|
| zapla_inv_1 | 1.44 | 7.26 | clean | clean | clean | sg13g2_inv_1 | 1.44 | 5.44 |
| zapla_inv_2 | 1.92 | 9.68 | clean | clean | clean | sg13g2_inv_2 | 1.92 | 7.26 |
| zapla_buf_1 | 1.92 | 9.68 | clean | clean | clean | sg13g2_buf_1 | 1.92 | 7.26 |
| zapla_buf_2 | 2.40 | 12.10 | clean | clean | clean | sg13g2_buf_2 | 2.40 | 9.07 |
| zapla_tiehi | 1.44 | 7.26 | clean | clean | clean | sg13g2_tiehi | 1.92 | 7.26 |
| zapla_tielo | 1.44 | 7.26 | clean | clean | clean | sg13g2_tielo | 1.92 | 7.26 |
| zapla_tap | 0.96 | 4.84 | clean | clean | clean | none | - | - |
| zapla_fill_1 | 0.48 | 2.42 | clean | clean | clean | sg13g2_fill_1 | 0.48 | 1.81 |
| zapla_fill_2 | 0.96 | 4.84 | clean | clean | clean | sg13g2_fill_2 | 0.96 | 3.63 |
| zapla_fill_4 | 1.92 | 9.68 | clean | clean | clean | sg13g2_fill_4 | 1.92 | 7.26 |
| zapla_fill_8 | 3.84 | 19.35 | clean | clean | clean | sg13g2_fill_8 | 3.84 | 14.52 |

Abutment array (zapla_abut_array: every cell, 3 rows, row 1 mirrored, row 2 flipped): DRC clean.
