# zapla figures

Written by `make figures` (zapla.figures) from the latest measured values; every target is declared once in zapla/figures.py. Sources under build/ are measured by `make test` on every CI run; those under reports/ by `make` (the main job) or a 2-core clean-clone `.ci/run`, and committed. CI prints the not-met table at the end of every run. No release is tagged while it has a row.

## Not met (7)

| figure | what | measured | target | unit | set by | measured by (source, key) |
|---|---|---|---|---|---|---|
| macro_area_6x6x38 | 6/6/38 TMR macro area / the same function on the kit's cells | 2.1756 | <= 0.7 | x | issue 7 (aim); issues 15, 16 | make macros: `build/macros/results.json` ess6x6_38.kit_ratio |
| macro_area_4x4x12 | 4/4/12 TMR macro area / the same function on the kit's cells | 2.7355 | <= 0.7 | x | issue 7 (aim); issues 15, 16 | make macros: `build/macros/results.json` ess4x4_12.kit_ratio |
| tmrdff_area | zapla_tmrdff area (voter and SET filter in) | 162.09 | <= 160 | um2 | issue 6 | make cells: `build/results/cells.json` zapla_tmrdff.area_um2 |
| inv_1_delay_vs_kit | zapla_inv_1 delay / sg13g2_inv_1 on the same bench, kit table point, typ (the slower of rise and fall) | 1.0003 | <= 1 | x | issue 3 | make char kitref report: `build/results/kit_bench.json` zapla_inv_1.delay_ratio |
| dff_qcrit_ss | zapla_dff worst critical charge at ss (extracted) | 7.75 | >= 13 | fC | issue 6 | make seu: `reports/seu.json` worst_fc.zapla_dff.slow_1p08V_125C |
| setf_width_ss | zapla_setf filter width at ss (the narrower polarity) | 368.8 | >= 500 | ps | issue 6 | make seu: `reports/setf.json` filter_width_ps.slow_1p08V_125C |
| tmr_copy_spacing | zapla_tmrdff Activ gap between neighbouring flop copies (the smaller side) | 2.47 | >= 5 | um | issue 6 | make cells: `build/results/cells.json` zapla_tmrdff.copy_gap_min_um |

## Met (9)

| figure | what | measured | target | unit | set by | measured by (source, key) |
|---|---|---|---|---|---|---|
| buf_1_delay_vs_kit | zapla_buf_1 delay / sg13g2_buf_1 on the same bench, kit table point, typ (the slower of rise and fall) | 0.9924 | <= 1 | x | issue 3 | make char kitref report: `build/results/kit_bench.json` zapla_buf_1.delay_ratio |
| and_crosspoint | AND-plane crosspoint (one input, both lines, by one product term) | 0.9324 | <= 1 | um2 | issue 5 | make testarray: `build/results/tiles.json` and_crosspoint_um2 |
| condeval_delay_cost | conditional evaluation delay over Blair-style, extracted critical path, tt | 7.68 | <= 10 | % | issue 5 | make array: `build/array/results.json` delay_cost_pct.typ_1p20V_25C |
| condeval_power_50mhz | 6/6/38 macro active power against Blair-style, 50 MHz, tt | -85.6 | <= -80 | % | issue 7 | make macro-power: `reports/pla_power.json` ess6x6_38.change_pct.50 |
| generation_6x6x38 | personality -> GDS, LEF, Verilog for 6/6/38 with TMR (wall, one process) | 4.1 | < 10 | s | issue 7 | make bench: `reports/bench.json` generation_6x6x38_s |
| minimise_10x4 | minimiser on a 10-input 4-output function (the slower of cmp5 and rand10x4s1, CPU) | 0.118 | < 1 | s | issue 4 | make bench: `reports/bench.json` minimise_10x4_s |
| ci_2cores | clean-clone `bash .ci/run` on 2 cores | 52.9 | <= 60 | min | the brief; issue 14 | .ci/run under taskset -c 0,1: `reports/ci_time_2cores.json` wall_min |
| block_2cores | `make block` on 2 cores | 1.76 | <= 5 | min | issue 8 | make bench: `reports/bench.json` block_2cores_min |
| block_utilisation | block row utilisation (row cells, taps in, fillers out) | 0.6801 | >= 0.5 | fraction | issue 8 | make block: `build/block/summary.json` utilisation |
