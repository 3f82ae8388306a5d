# zapla cells

Row 5.04 um (12 tracks of 0.42 um), site 0.48 um. DRC: the cell between two zapla_tap, kit deck with --no_density, items in the result database. LVS: kit deck, every cross-reference pair a plain Match, each cell instanced in a context cell by its declared port order (cells without devices abutted to zapla_inv_1). XOR: Activ, GatPoly and Metal1 against every kit cell. Written by `make report`.

| cell | width um | area um2 | DRC | LVS | XOR | kit cell | kit width um | kit area um2 |
|---|---|---|---|---|---|---|---|---|
| zapla_inv_1 | 1.44 | 7.26 | clean | clean | clean | sg13g2_inv_1 | 1.44 | 5.44 |
| zapla_inv_2 | 1.92 | 9.68 | clean | clean | clean | sg13g2_inv_2 | 1.92 | 7.26 |
| zapla_buf_1 | 1.92 | 9.68 | clean | clean | clean | sg13g2_buf_1 | 1.92 | 7.26 |
| zapla_buf_2 | 2.40 | 12.10 | clean | clean | clean | sg13g2_buf_2 | 2.40 | 9.07 |
| zapla_nand2_1 | 1.92 | 9.68 | clean | clean | clean | sg13g2_nand2_1 | 1.92 | 7.26 |
| zapla_nor2_1 | 1.92 | 9.68 | clean | clean | clean | sg13g2_nor2_1 | 1.92 | 7.26 |
| zapla_inbuf | 1.92 | 9.68 | clean | clean | clean | none | - | - |
| zapla_dlychain | 5.28 | 26.61 | clean | clean | clean | none | - | - |
| zapla_pdrv | 1.92 | 9.68 | clean | clean | clean | none | - | - |
| zapla_pdrv_blair | 1.44 | 7.26 | clean | clean | clean | none | - | - |
| zapla_condeval | 2.88 | 14.52 | clean | clean | clean | none | - | - |
| zapla_ifc | 1.92 | 9.68 | clean | clean | clean | none | - | - |
| zapla_outbuf | 4.80 | 24.19 | clean | clean | clean | none | - | - |
| zapla_tiehi | 1.44 | 7.26 | clean | clean | clean | sg13g2_tiehi | 1.92 | 7.26 |
| zapla_tielo | 1.44 | 7.26 | clean | clean | clean | sg13g2_tielo | 1.92 | 7.26 |
| zapla_tap | 0.96 | 4.84 | clean | clean | clean | none | - | - |
| zapla_fill_1 | 0.48 | 2.42 | clean | clean | clean | sg13g2_fill_1 | 0.48 | 1.81 |
| zapla_fill_2 | 0.96 | 4.84 | clean | clean | clean | sg13g2_fill_2 | 0.96 | 3.63 |
| zapla_fill_4 | 1.92 | 9.68 | clean | clean | clean | sg13g2_fill_4 | 1.92 | 7.26 |
| zapla_fill_8 | 3.84 | 19.35 | clean | clean | clean | sg13g2_fill_8 | 3.84 | 14.52 |
| zapla_dff | 7.20 | 36.29 | clean | clean | clean | none | - | - |
| zapla_maj3 | 3.84 | 19.35 | clean | clean | clean | none | - | - |
| zapla_setf | 4.80 | 24.19 | clean | clean | clean | none | - | - |
| zapla_tmrdff | 32.16 | 162.09 | clean | clean | clean | none | - | - |

Abutment array (zapla_abut_array: every cell, 3 rows, row 1 mirrored, row 2 flipped): DRC clean.

## Hardening cells against the kit

| cell | area um2 | kit equivalent | kit area um2 | ratio |
|---|---|---|---|---|
| zapla_dff | 36.29 | sg13g2_dfrbp_1 | 52.62 | 0.69 |
| zapla_dff | 36.29 | sg13g2_dfrbpq_1 | 48.99 | 0.74 |
| zapla_maj3 | 19.35 | nand2(nand2(a,b), o21ai(a,b,c)) | 23.59 | 0.82 |
| zapla_setf | 24.19 | none (the kit has no SET filter) | - | - |
| zapla_tmrdff | 162.09 | 3 x sg13g2_dfrbp_1 + MAJ3 | 181.44 | 0.89 |
| zapla_tmrdff | 162.09 | 3 x sg13g2_dfrbpq_1 + MAJ3 | 170.55 | 0.95 |

zapla_tmrdff includes its voter and its SET filter (and a filler that spaces two copies); Activ gap between neighbouring flop copies, measured on the layout: copy0-copy1 5.35 um, copy1-copy2 2.47 um.
zapla_dff CLK->Q at the kit's table point, typ: 0.394 / 0.458 ns (sg13g2_dfrbp_1's Liberty: 0.465 / 0.415 ns).
zapla_tmrdff CLK->Q at the kit's table point, typ: 0.574 / 0.622 ns (sg13g2_dfrbp_1's Liberty: 0.465 / 0.415 ns).

## Performance at typ (1.20 V, 25 C), the kit's table point (input slew 0.3294 ns, load 0.0648 pF)

zapla: our Liberty (ngspice on the klayout-pex 2.5D RC extraction). kit lib: the kit's Liberty. kit bench: the kit's cell extracted by the same kpex run and simulated by the same bench as ours, so its ratio compares like with like (the kit's Liberty comes from another characteriser). Energy: internal energy per output transition, the mean of rise and fall.

| cell | quantity | zapla | kit lib | zapla / kit lib | kit bench | zapla / kit bench |
|---|---|---|---|---|---|---|
| zapla_inv_1 | rise delay ns | 0.3338 | 0.3633 | 0.92 | 0.3338 | 1.00 |
| zapla_inv_1 | fall delay ns | 0.3031 | 0.3372 | 0.90 | 0.3031 | 1.00 |
| zapla_inv_1 | rise transition ns | 0.2791 | 0.3104 | 0.90 | 0.279 | 1.00 |
| zapla_inv_1 | fall transition ns | 0.2145 | 0.2576 | 0.83 | 0.2146 | 1.00 |
| zapla_inv_1 | input cap fF | 4.146 | 2.867 | 1.45 | 4.097 | 1.01 |
| zapla_inv_1 | leakage pW | 47.38 | 63 | 0.75 | 47.37 | 1.00 |
| zapla_inv_1 | energy fJ | 2.062 | 1.705 | 1.21 | 2.083 | 0.99 |
| zapla_inv_2 | rise delay ns | 0.2396 | 0.2487 | 0.96 | 0.2398 | 1.00 |
| zapla_inv_2 | fall delay ns | 0.2242 | 0.2348 | 0.95 | 0.2244 | 1.00 |
| zapla_inv_2 | rise transition ns | 0.1731 | 0.1978 | 0.87 | 0.1731 | 1.00 |
| zapla_inv_2 | fall transition ns | 0.1422 | 0.1702 | 0.84 | 0.1423 | 1.00 |
| zapla_inv_2 | input cap fF | 8.106 | 5.675 | 1.43 | 8.064 | 1.01 |
| zapla_inv_2 | leakage pW | 94.75 | 126 | 0.75 | 94.75 | 1.00 |
| zapla_inv_2 | energy fJ | 3.433 | 3.163 | 1.09 | 3.539 | 0.97 |
| zapla_buf_1 | rise delay ns | 0.3243 | 0.3178 | 1.02 | 0.3292 | 0.98 |
| zapla_buf_1 | fall delay ns | 0.297 | 0.2872 | 1.03 | 0.2993 | 0.99 |
| zapla_buf_1 | rise transition ns | 0.263 | 0.2718 | 0.97 | 0.2732 | 0.96 |
| zapla_buf_1 | fall transition ns | 0.2012 | 0.2056 | 0.98 | 0.2071 | 0.97 |
| zapla_buf_1 | input cap fF | 3.121 | 2.263 | 1.38 | 3.304 | 0.94 |
| zapla_buf_1 | leakage pW | 96.22 | 110.3 | 0.87 | 95.95 | 1.00 |
| zapla_buf_1 | energy fJ | 6.819 | 6.014 | 1.13 | 7.018 | 0.97 |
| zapla_buf_2 | rise delay ns | 0.2492 | 0.2546 | 0.98 | 0.2651 | 0.94 |
| zapla_buf_2 | fall delay ns | 0.2435 | 0.2447 | 1.00 | 0.257 | 0.95 |
| zapla_buf_2 | rise transition ns | 0.1415 | 0.1431 | 0.99 | 0.1436 | 0.99 |
| zapla_buf_2 | fall transition ns | 0.1118 | 0.1132 | 0.99 | 0.1139 | 0.98 |
| zapla_buf_2 | input cap fF | 4.273 | 2.619 | 1.63 | 3.856 | 1.11 |
| zapla_buf_2 | leakage pW | 167.6 | 181.5 | 0.92 | 162.3 | 1.03 |
| zapla_buf_2 | energy fJ | 11.42 | 10.19 | 1.12 | 11.75 | 0.97 |
| zapla_nand2_1 | rise delay ns | 0.3428 | 0.3654 | 0.94 | 0.3364 | 1.02 |
| zapla_nand2_1 | fall delay ns | 0.3366 | 0.4555 | 0.74 | 0.4167 | 0.81 |
| zapla_nand2_1 | rise transition ns | 0.2864 | 0.3119 | 0.92 | 0.2812 | 1.02 |
| zapla_nand2_1 | fall transition ns | 0.2769 | 0.3991 | 0.69 | 0.3693 | 0.75 |
| zapla_nand2_1 | input cap fF | 4.584 | 2.886 | 1.59 | 4.238 | 1.08 |
| zapla_nand2_1 | leakage pW | 63.01 | 81.25 | 0.78 | 58.58 | 1.08 |
| zapla_nand2_1 | energy fJ | 3.929 | 2.144 | 1.83 | 2.674 | 1.47 |
| zapla_nor2_1 | rise delay ns | 0.3651 | 0.5289 | 0.69 | 0.5112 | 0.71 |
| zapla_nor2_1 | fall delay ns | 0.3139 | 0.3438 | 0.91 | 0.3084 | 1.02 |
| zapla_nor2_1 | rise transition ns | 0.3477 | 0.5501 | 0.63 | 0.5426 | 0.64 |
| zapla_nor2_1 | fall transition ns | 0.2219 | 0.2615 | 0.85 | 0.219 | 1.01 |
| zapla_nor2_1 | input cap fF | 5.278 | 3.041 | 1.74 | 4.011 | 1.32 |
| zapla_nor2_1 | leakage pW | 78.38 | 82.92 | 0.95 | 53.96 | 1.45 |
| zapla_nor2_1 | energy fJ | 4.775 | 3.092 | 1.54 | 3.446 | 1.39 |

## Cells without logic, every corner

| cell | corner | check | result |
|---|---|---|---|
| zapla_tiehi | typ_1p20V_25C | HI within 50 mV of its rail at 10 uA | 1.175 V, 24.6 mV from the rail: pass |
| zapla_tielo | typ_1p20V_25C | LO within 50 mV of its rail at 10 uA | 0.016 V, 15.7 mV from the rail: pass |
| zapla_tap | typ_1p20V_25C | VDD to VSS current below 1.0 pA | 0 pA: pass |
| zapla_fill_1 | typ_1p20V_25C | VDD to VSS current below 1.0 pA | 0 pA: pass |
| zapla_fill_2 | typ_1p20V_25C | VDD to VSS current below 1.0 pA | 0 pA: pass |
| zapla_fill_4 | typ_1p20V_25C | VDD to VSS current below 1.0 pA | 0 pA: pass |
| zapla_fill_8 | typ_1p20V_25C | VDD to VSS current below 1.0 pA | 0 pA: pass |
| zapla_tiehi | slow_1p08V_125C | HI within 50 mV of its rail at 10 uA | 1.046 V, 34.4 mV from the rail: pass |
| zapla_tielo | slow_1p08V_125C | LO within 50 mV of its rail at 10 uA | 0.024 V, 24.1 mV from the rail: pass |
| zapla_tap | slow_1p08V_125C | VDD to VSS current below 1.0 pA | 0 pA: pass |
| zapla_fill_1 | slow_1p08V_125C | VDD to VSS current below 1.0 pA | 0 pA: pass |
| zapla_fill_2 | slow_1p08V_125C | VDD to VSS current below 1.0 pA | 0 pA: pass |
| zapla_fill_4 | slow_1p08V_125C | VDD to VSS current below 1.0 pA | 0 pA: pass |
| zapla_fill_8 | slow_1p08V_125C | VDD to VSS current below 1.0 pA | 0 pA: pass |
| zapla_tiehi | fast_1p32V_m40C | HI within 50 mV of its rail at 10 uA | 1.303 V, 17.0 mV from the rail: pass |
| zapla_tielo | fast_1p32V_m40C | LO within 50 mV of its rail at 10 uA | 0.013 V, 12.6 mV from the rail: pass |
| zapla_tap | fast_1p32V_m40C | VDD to VSS current below 1.0 pA | -1.97e-19 pA: pass |
| zapla_fill_1 | fast_1p32V_m40C | VDD to VSS current below 1.0 pA | -1.97e-19 pA: pass |
| zapla_fill_2 | fast_1p32V_m40C | VDD to VSS current below 1.0 pA | -1.97e-19 pA: pass |
| zapla_fill_4 | fast_1p32V_m40C | VDD to VSS current below 1.0 pA | -1.97e-19 pA: pass |
| zapla_fill_8 | fast_1p32V_m40C | VDD to VSS current below 1.0 pA | -1.97e-19 pA: pass |

Characterisation of the library at three corners: 81 simulations, 88.2 s on 4 workers.
