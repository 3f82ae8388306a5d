# zapla figures

Written by `make figures` (zapla.figures) from the latest measured values and evidence; every target, cell, feature and planted fault of the specification (docs/specification.md) is declared once in zapla/figures.py with the section that states it. Sources under build/ are measured by `make test` on every CI run; those under reports/ by `make` (the main job) or a 2-core clean-clone `.ci/run`, and committed. CI prints the not-met table at the end of every run. No release is tagged while it has a row.

## Not met (27 figures, 45 not built)

### Figures not met (27)

| figure | what | measured | target | unit | specification | measured by (source, key) |
|---|---|---|---|---|---|---|
| cells_delay_vs_kit | worst cell delay / its kit twin's on the same bench, kit table point, typ (the slower of rise and fall), over the cells with a twin | 1.019 | <= 1 | x | 3.1 | make report: `build/results/kit_bench.json` worst.delay_ratio |
| cells_energy_vs_kit | worst cell internal energy / its kit twin's on the same bench, kit table point, typ, over the cells with a twin | 1.4696 | <= 1.1 | x | 3.1 | make report: `build/results/kit_bench.json` worst.energy_ratio |
| driver_area_per_line | driver column area per product line, conditional evaluation (zapla_drv: its width x 0.84 um) | 14.414 | <= 8 | um2 | 3.4 | make drvcol: `build/drvcol/results.json` sizes.zapla_drv.um2_per_line |
| clockdelayed_power_200mhz | 6/6/38 macro active power, conditional evaluation against clock-delayed, 200 MHz, tt | not built | <= -30 | % | 4.4 | make macro-power: `reports/pla_power.json` ess6x6_38.vs_clockdelayed_pct.200 |
| clockdelayed_pdp_200mhz | 6/6/38 macro power-delay product, conditional evaluation against clock-delayed, 200 MHz, tt | not built | < 0 | % | 4.4 | make macro-power: `reports/pla_power.json` ess6x6_38.pdp_vs_clockdelayed_pct.200 |
| folding_saving | folded macro area below the unfolded one, sparse case | not built | >= 20 | % | 4.5 | make macros: `build/macros/results.json` folded.saving_pct |
| offset_area_ratio | left-right (offset) 6/6/38 macro area / the default floorplan's | not built | <= 1 | x | 4.6 | make macros: `build/macros/results.json` left_right.area_ratio |
| offset_delay_ratio | left-right (offset) 6/6/38 CLK->OUT at tt / the default floorplan's | not built | <= 1.05 | x | 4.6 | make macros: `build/macros/results.json` left_right.delay_ratio |
| setf_width_ss | zapla_setf filter width at ss (the narrower polarity) | 368.8 | >= 500 | ps | 5.1 | make seu: `reports/setf.json` filter_width_ps.slow_1p08V_125C |
| harden2_b_qcrit_ss | hardening level 2: critical charge of the OR plane's output line b at ss | not built | >= 100 | fC | 5.2 | make seu-macro: `reports/seu_macro.json` level2.b_qcrit_fc_ss |
| harden2_strike_survived | hardening level 2: largest single strike on any node of the 4/4/12 macro that leaves the voted outputs unchanged, tt and ss | not built | >= 1000 | fC | 5.2 | make seu-macro: `reports/seu_macro.json` level2.survived_fc |
| harden2_area_cost | hardening level 2 area over level 1, 6/6/38 | not built | <= 15 | % | 5.2 | make macros: `build/macros/results.json` harden2.area_cost_pct |
| harden2_delay_cost | hardening level 2 CLK->OUT over level 1, 6/6/38, tt | not built | <= 10 | % | 5.2 | make macros: `build/macros/results.json` harden2.delay_cost_pct |
| large_build_s | 16/24/128 personality -> GDS, LEF, Verilog on one core | not built | < 30 | s | 14 | make large: `reports/large.json` ess16x24_128.generation_s |
| corner_delay_vs_kit | worst cell delay / its kit twin on the same bench over the kit's six corners | not built | <= 1.05 | x | 9 | make corners: `reports/corners.json` worst_delay_ratio |
| dff_qcrit_ss | zapla_dff worst critical charge at ss (extracted) | 7.75 | >= 13 | fC | 10.3 | make seu: `reports/seu.json` worst_fc.zapla_dff.slow_1p08V_125C |
| tmr_copy_spacing | zapla_tmrdff Activ gap between neighbouring flop copies (the smaller side) | 2.47 | >= 5 | um | 10.4 | make cells: `build/results/cells.json` zapla_tmrdff.copy_gap_min_um |
| macro_area_6x6x38 | 6/6/38 TMR macro area / the same function on the kit's cells (the smaller synthesis) | 2.1369 | <= 0.7 | x | 10.5 | make macros: `build/macros/results.json` ess6x6_38.kit_ratio |
| macro_area_4x4x12 | 4/4/12 TMR macro area / the same function on the kit's cells (the smaller synthesis) | 1.8852 | <= 0.7 | x | 10.5 | make macros: `build/macros/results.json` ess4x4_12.kit_ratio |
| macro_um2_6x6x38 | 6/6/38 macro area with TMR outputs | 4121.3 | <= 2800 | um2 | 10.5 | make macros: `build/macros/results.json` ess6x6_38.areas.total |
| area_per_term_6x6x38 | 6/6/38 macro area per product term, TMR rows left out | 69.11 | <= 25 | um2 | 10.5 | make macros: `build/macros/results.json` ess6x6_38.areas.per_term_array |
| area_per_bit_6x6x38 | 6/6/38 macro area per hardened bit (its TMR rows / outputs), against the kit's 3 x sg13g2_dfrbp_1 + voter, 181.44 um2 | 249.18 | <= 181.44 | um2 | 10.5 | make macros: `build/macros/results.json` ess6x6_38.areas.per_bit |
| tmrdff_area | zapla_tmrdff area (voter and SET filter in) | 162.09 | <= 160 | um2 | 10.5 | make cells: `build/results/cells.json` zapla_tmrdff.area_um2 |
| fsm_area_vs_kit | largest FSM macro area / the same state table on the kit's cells with TMR state and output bits, over the machines in tests/cases | not built | <= 0.7 | x | 10.5 | make fsm: `build/fsm/results.json` worst_kit_ratio |
| block2_area_vs_kit | second block: zapla cell area / the kit's cells on the same design | not built | <= 1.3 | x | 13 | make block2: `build/block2/summary.json` cell_area_ratio |
| block2_period_vs_kit | second block: shortest clock period met / the kit's on the same design | not built | <= 1.05 | x | 13 | make block2: `build/block2/summary.json` period_ratio |
| gf_pla_overhead | zapla.gf.pla on 6/6/38 over `zapla build` of the same personality (the import of ihp left out) | not built | <= 2 | s | 14 | make bench: `reports/bench.json` gf_pla_overhead_s |

### Not built (45)

| row | kind | what | specification | evidence missing |
|---|---|---|---|---|
| zapla_and2_1 | cell | row cell zapla_and2_1 | 3.1 | no MACRO zapla_and2_1 in lef/zapla.lef; no cell zapla_and2_1 in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_or2_1 | cell | row cell zapla_or2_1 | 3.1 | no MACRO zapla_or2_1 in lef/zapla.lef; no cell zapla_or2_1 in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_nand3_1 | cell | row cell zapla_nand3_1 | 3.1 | no MACRO zapla_nand3_1 in lef/zapla.lef; no cell zapla_nand3_1 in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_nor3_1 | cell | row cell zapla_nor3_1 | 3.1 | no MACRO zapla_nor3_1 in lef/zapla.lef; no cell zapla_nor3_1 in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_nand2b_1 | cell | row cell zapla_nand2b_1 | 3.1 | no MACRO zapla_nand2b_1 in lef/zapla.lef; no cell zapla_nand2b_1 in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_nor2b_1 | cell | row cell zapla_nor2b_1 | 3.1 | no MACRO zapla_nor2b_1 in lef/zapla.lef; no cell zapla_nor2b_1 in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_xor2_1 | cell | row cell zapla_xor2_1 | 3.1 | no MACRO zapla_xor2_1 in lef/zapla.lef; no cell zapla_xor2_1 in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_xnor2_1 | cell | row cell zapla_xnor2_1 | 3.1 | no MACRO zapla_xnor2_1 in lef/zapla.lef; no cell zapla_xnor2_1 in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_a21oi_1 | cell | row cell zapla_a21oi_1 | 3.1 | no MACRO zapla_a21oi_1 in lef/zapla.lef; no cell zapla_a21oi_1 in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_o21ai_1 | cell | row cell zapla_o21ai_1 | 3.1 | no MACRO zapla_o21ai_1 in lef/zapla.lef; no cell zapla_o21ai_1 in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_a22oi_1 | cell | row cell zapla_a22oi_1 | 3.1 | no MACRO zapla_a22oi_1 in lef/zapla.lef; no cell zapla_a22oi_1 in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_mux2_1 | cell | row cell zapla_mux2_1 | 3.1 | no MACRO zapla_mux2_1 in lef/zapla.lef; no cell zapla_mux2_1 in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_inv_4 | cell | row cell zapla_inv_4 | 3.1 | no MACRO zapla_inv_4 in lef/zapla.lef; no cell zapla_inv_4 in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_inv_8 | cell | row cell zapla_inv_8 | 3.1 | no MACRO zapla_inv_8 in lef/zapla.lef; no cell zapla_inv_8 in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_buf_4 | cell | row cell zapla_buf_4 | 3.1 | no MACRO zapla_buf_4 in lef/zapla.lef; no cell zapla_buf_4 in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_buf_8 | cell | row cell zapla_buf_8 | 3.1 | no MACRO zapla_buf_8 in lef/zapla.lef; no cell zapla_buf_8 in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_dffr | cell | row cell zapla_dffr | 3.5 | no MACRO zapla_dffr in lef/zapla.lef; no cell zapla_dffr in lib/zapla_typ_1p20V_25C.lib (+4 more) |
| zapla_inbuf_col | cell | array cell zapla_inbuf_col | 3.4 | no MACRO zapla_inbuf_col in lef/zapla_array.lef; build/results/drc.json has no key 'zapla_inbuf_col.clean' (at 'zapla_inbuf_col') (+3 more) |
| zapla_outbuf_col | cell | array cell zapla_outbuf_col | 3.4 | no MACRO zapla_outbuf_col in lef/zapla_array.lef; build/results/drc.json has no key 'zapla_outbuf_col.clean' (at 'zapla_outbuf_col') (+3 more) |
| zapla_offset | cell | array cell zapla_offset | 3.4 | no MACRO zapla_offset in lef/zapla_array.lef; build/results/drc.json has no key 'zapla_offset.clean' (at 'zapla_offset') (+3 more) |
| clock_delayed | feature | clock-delayed variant (`zapla build --variant clockdelayed`), both cases proven | 4.4 | `zapla build --variant` does not accept 'clockdelayed'; build/macros/results.json has no key 'clockdelayed.pass' (at 'clockdelayed') |
| folding | feature | folding: two inputs or two outputs share a column (`zapla build --fold`), the sparse case and both cases proven | 4.5 | `zapla build` has no option --fold; build/macros/results.json has no key 'folded.pass' (at 'folded') |
| offset | feature | OR-plane offset floorplan (`zapla build --io left-right`), both cases proven | 4.6 | `zapla build` has no option --io; build/macros/results.json has no key 'left_right.pass' (at 'left_right') (+1 more) |
| harden_level_2 | feature | hardening level 2: hardened output lines (`zapla build --harden 2`), both cases proven | 5.2 | `zapla build` has no option --harden; build/macros/results.json has no key 'harden2.pass' (at 'harden2') |
| kiss2_fsm | feature | KISS2 state machines (`zapla fsm`): state fed back inside the macro, a reset pin, walked after extraction | 6.4 | no command `zapla fsm`; build/fsm/results.json is missing |
| limits_24_128 | feature | limits of 24 outputs with TMR and 128 product terms, a 12/16/64 case proven in CI and 16/24/128 in `make` | 7.2 | build/macros/results.json has no key 'ess12x16_64.pass' (at 'ess12x16_64'); reports/large.json is missing |
| gdsfactory | feature | gdsfactory components of every cell and of the macro, with the demonstration signed off (`make gf-demo`) | 8 | no make target 'gf-demo'; build/gf/results.json is missing |
| make_corners | feature | `make corners`: every cell and both macro cases at the kit's six corners | 9 | no make target 'corners'; lib/zapla_fast_1p65V_m40C.lib is missing (+1 more) |
| seu_macro | feature | single-event sweep over every node of the extracted macro (`make seu-macro`) | 10.3 | no make target 'seu-macro'; reports/seu_macro.json is missing |
| crosscheck | feature | independent check of every Liberty entry type and every reported figure (its own extraction, benches and Liberty reader) | 10.6 | no make target 'crosscheck'; build/crosscheck/results.json is missing |
| block_signoff | feature | the block timed from its sign-off specification at the three corner-RC pairs | 13 | build/block/summary.json has no key 'signoff.pass' (at 'signoff') |
| block2 | feature | a second block synthesised onto zapla's cells and onto the kit's, compared | 13 | build/block2/summary.json is missing |
| fault_race_bench | fault | zapla_dlychain drawn without a delay stage (a patch on a copy): the critical-path bench fails at tt and ss | 11 | build/records/fault_race_bench.json: listed miss: with the driver column a chain without delay stage wins the race (the column's a is past the NOR's threshold before clkd falls) |
| fault_race_macro | fault | zapla_dlychain without a delay stage in an extracted macro (a patch on a copy): wrong at ss at a clock the shipped chain meets | 11 | build/records/fault_race_macro.json: listed miss: with the driver column a chain without delay stage wins the race in the race_16in macro at ss as well |
| fault_liberty_delay_x2 | fault | one Liberty delay table x2: the independent check fails | 11 | build/records/fault_liberty_delay_x2.json is missing |
| fault_liberty_rise_fall_swapped | fault | one arc's rise and fall tables swapped: the independent check fails | 11 | build/records/fault_liberty_rise_fall_swapped.json is missing |
| fault_liberty_sense_flipped | fault | one timing_sense flipped: the independent check fails | 11 | build/records/fault_liberty_sense_flipped.json is missing |
| fault_liberty_setup_smaller | fault | a setup replaced by the smaller candidate: the independent check fails | 11 | build/records/fault_liberty_setup_smaller.json is missing |
| fault_report_figure_x2 | fault | a report with one figure x2: the independent check fails | 11 | build/records/fault_report_figure_x2.json is missing |
| fault_one_pin_off | fault | one pin of a multi-pin cell 0.005 um off its shape, the rest exact: the LEF check fails | 11 | build/records/fault_one_pin_off.json is missing |
| fault_one_row_at_ss | fault | one truth-table row wrong at ss only: the macro check fails | 11 | build/records/fault_one_row_at_ss.json is missing |
| fault_one_level_at_ss | fault | one output level 1 mV past its margin at ss only, high and low: the functional check fails | 11 | build/records/fault_one_level_at_ss.json is missing |
| fault_tmr_copy_d_cut | fault | one zapla_tmrdff copy's D cut: single-copy injection flags it | 11 | build/records/fault_tmr_copy_d_cut.json is missing |
| fault_one_xor_layer | fault | a kit cell copy differing in one layer of three: the XOR passes it as not equal, and all three equal is caught | 11 | build/records/fault_one_xor_layer.json is missing |
| fault_block_hold_fast | fault | the block's hold at the fast corner 1 ps negative, the rest met: sign-off fails | 11 | build/records/fault_block_hold_fast.json is missing |

## Met (14 figures, 67 built)

### Figures met (14)

| figure | what | measured | target | unit | specification | measured by (source, key) |
|---|---|---|---|---|---|---|
| cells_area_vs_kit | worst cell area / its kit twin's, over the cells with a twin (to 4 decimals) | 1.3333 | <= 1.3333 | x | 3.1 | make report: `build/results/kit_bench.json` worst.area_ratio |
| and_crosspoint | AND-plane crosspoint (one input, both lines, by one product term) | 0.9324 | <= 1 | um2 | 4.1 | make testarray: `build/results/tiles.json` and_crosspoint_um2 |
| condeval_delay_cost | conditional evaluation delay over Blair-style, extracted critical path, tt | 9.92 | <= 10 | % | 4.2 | make array: `build/array/results.json` delay_cost_pct.typ_1p20V_25C |
| chain_margin | delay-chain stages shipped over the fewest that pass the critical-path bench at ss (extracted) | 1 | >= 1 | stages | 4.2 | make array: `build/array/results.json` chain_margin_stages |
| shapes_built | fraction of the shapes inside the stated limits that build and sign off (shape sweep) | 1 | >= 1 | fraction | 7.2 | make sweep: `reports/sweep.json` built_fraction |
| char_sweep_pass | fraction of the characterisation sweep's personalities that pass `zapla build --signoff --char` (every truth-table row at tt and ss after extraction, a Liberty per corner) | 1 | >= 1 | fraction | 10.1 | make char-sweep: `reports/char_sweep.json` pass_fraction |
| condeval_power_50mhz | 6/6/38 macro active power against Blair-style, 50 MHz, tt | -92.21 | <= -80 | % | 10.2 | make macro-power: `reports/pla_power.json` ess6x6_38.change_pct.50 |
| macro_um2_4x4x12 | 4/4/12 macro area with TMR outputs | 1655.3 | <= 1700 | um2 | 10.5 | make macros: `build/macros/results.json` ess4x4_12.areas.total |
| ci_2cores | clean-clone `bash .ci/run` on 2 cores | 37.9 | <= 45 | min | 12 | .ci/run: `reports/ci_time_2cores.json` wall_min |
| ci_8cores | clean-clone `bash .ci/run` on 8 cores | 13.4 | <= 20 | min | 12 | .ci/run: `reports/ci_time_8cores.json` wall_min |
| block_utilisation | block row utilisation (row cells, taps in, fillers out) | 0.8084 | >= 0.5 | fraction | 13 | make block: `build/block/summary.json` utilisation |
| block_2cores | `make block` on 2 cores | 1.76 | <= 5 | min | 14 | make bench: `reports/bench.json` block_2cores_min |
| generation_6x6x38 | personality -> GDS, LEF, Verilog for 6/6/38 with TMR (wall, one process) | 4.1 | < 10 | s | 14 | make bench: `reports/bench.json` generation_6x6x38_s |
| minimise_10x4 | minimiser on a 10-input 4-output function (the slower of cmp5 and rand10x4s1, CPU) | 0.118 | < 1 | s | 14 | make bench: `reports/bench.json` minimise_10x4_s |

### Built (67)

| row | kind | what | specification | evidence missing |
|---|---|---|---|---|
| zapla_inv_1 | cell | row cell zapla_inv_1 | 3.1 | built |
| zapla_inv_2 | cell | row cell zapla_inv_2 | 3.1 | built |
| zapla_buf_1 | cell | row cell zapla_buf_1 | 3.1 | built |
| zapla_buf_2 | cell | row cell zapla_buf_2 | 3.1 | built |
| zapla_nand2_1 | cell | row cell zapla_nand2_1 | 3.1 | built |
| zapla_nor2_1 | cell | row cell zapla_nor2_1 | 3.1 | built |
| zapla_inbuf | cell | row cell zapla_inbuf | 3.1 | built |
| zapla_dlychain | cell | row cell zapla_dlychain | 3.1 | built |
| zapla_pdrv | cell | row cell zapla_pdrv | 3.3 | built |
| zapla_pdrv_blair | cell | row cell zapla_pdrv_blair | 3.3 | built |
| zapla_condeval | cell | row cell zapla_condeval | 3.3 | built |
| zapla_ifc | cell | row cell zapla_ifc | 3.1 | built |
| zapla_outbuf | cell | row cell zapla_outbuf | 3.3 | built |
| zapla_tiehi | cell | row cell zapla_tiehi | 3.2 | built |
| zapla_tielo | cell | row cell zapla_tielo | 3.2 | built |
| zapla_tap | cell | row cell zapla_tap | 3.2 | built |
| zapla_fill_1 | cell | row cell zapla_fill_1 | 3.2 | built |
| zapla_fill_2 | cell | row cell zapla_fill_2 | 3.2 | built |
| zapla_fill_4 | cell | row cell zapla_fill_4 | 3.2 | built |
| zapla_fill_8 | cell | row cell zapla_fill_8 | 3.2 | built |
| zapla_dff | cell | row cell zapla_dff | 3.5 | built |
| zapla_maj3 | cell | row cell zapla_maj3 | 3.6 | built |
| zapla_setf | cell | row cell zapla_setf | 3.6 | built |
| zapla_tmrdff | cell | row cell zapla_tmrdff | 3.6 | built |
| zapla_and_1 | cell | crosspoint tile zapla_and_1 | 3.4 | built |
| zapla_and_0 | cell | crosspoint tile zapla_and_0 | 3.4 | built |
| zapla_and_x | cell | crosspoint tile zapla_and_x | 3.4 | built |
| zapla_or_1 | cell | crosspoint tile zapla_or_1 | 3.4 | built |
| zapla_or_0 | cell | crosspoint tile zapla_or_0 | 3.4 | built |
| zapla_drv | cell | driver-column tile zapla_drv | 3.4 | built |
| zapla_drv_blair | cell | driver-column tile zapla_drv_blair | 3.4 | built |
| conditional_evaluation | feature | dynamic NOR-NOR array with conditional evaluation (the default variant), both macro cases proven | 4.2 | built |
| blair | feature | Blair-style variant for comparison: test array signed off, critical path and power sweep | 4.3 | built |
| harden_level_1 | feature | hardening level 1: SET filter, three flop copies and voter on every output, both cases proven through the TMR outputs | 5.2 | built |
| pla_input | feature | Berkeley PLA input: read, errors with file:line, built into macros | 6.1 | built |
| equations_input | feature | Boolean equations input (`zapla equations`) | 6.2 | built |
| minimiser | feature | minimiser and exhaustive verifier (`zapla minimise`, `zapla verify`) | 6.3 | built |
| shape_sweep | feature | every personality inside the limits builds and signs off (`make sweep`; a fixed subset in CI) | 7.2 | built |
| char_sweep | feature | every personality works after extraction: `zapla build --signoff --char` on an output always 0 or always 1, one term, one input, an output that changes once, both drivers with and without TMR, and random shapes (`make char-sweep`; eight in CI) | 10.1 | built |
| library_views | feature | library LEF, Liberty and Verilog with specify, regenerated equal to the committed files | 8 | built |
| macro_views | feature | macro views: GDS, CDL, block LEF, Liberty and Verilog per case | 8 | built |
| critical_path | feature | the critical path of both drivers at tt and ss on extracted netlists, 200 MHz | 10.1 | built |
| seu_cells | feature | critical charge per storage node of the flops and the array's dynamic nodes, single-copy injection (`make seu`) | 10.3 | built |
| block | feature | a block with its PLA macro placed, routed and signed off | 13 | built |
| fault_drc_metal1_space | fault | a Metal1 shape 0.12 um from a strap (M1.b 0.18): kit DRC fails, charged to that cell alone | 11 | built |
| fault_lvs_contact | fault | the poly contact of inv_1's input removed: LVS fails | 11 | built |
| fault_lvs_inner_node | fault | buf_1's inner node cut: LVS fails | 11 | built |
| fault_lvs_width | fault | a wrong W in a schematic: LVS fails, not a warning | 11 | built |
| fault_lvs_w_above | fault | one device's W one grid step (0.005 um) above, and just past the tolerance: LVS fails on that device alone | 11 | built |
| fault_lvs_w_below | fault | one device's W one grid step below, and just past the tolerance: LVS fails on that device alone | 11 | built |
| fault_lvs_l_longer | fault | one device's L one grid step longer, and just past the tolerance: LVS fails on that device alone | 11 | built |
| fault_lvs_port_swap | fault | two ports swapped in a cell's .SUBCKT line only (A and Y of zapla_inv_1, CLK and D of zapla_dff): LVS fails | 11 | built |
| fault_lvs_port_missing | fault | a schematic port missing from the layout: the LVS wrapper's own check fails | 11 | built |
| fault_lvs_unnamed_net | fault | a port net matched to an unnamed layout net: the LVS wrapper's own check fails | 11 | built |
| fault_xor_kit_copy | fault | a renamed and a mirrored kit cell: the XOR finds them | 11 | built |
| fault_lef_pin | fault | a LEF pin moved off its shape, a pin removed: the LEF check fails | 11 | built |
| fault_liberty_halved | fault | a Liberty delay halved: the table check fails | 11 | built |
| fault_verilog_function | fault | a Verilog model with a wrong function: the truth-table check fails | 11 | built |
| fault_record_moved_shape | fault | one shape of one cell moved: make test refuses that cell's characterisation record, naming it | 11 | built |
| fault_and_plane | fault | an AND-plane '1' made '-' (a patch on a copy): the macro's truth table fails | 11 | built |
| fault_tmr_clock_cut | fault | one zapla_tmrdff copy's clock tied to VSS in its layout (a patch on a copy): the logic test passes, single-copy injection flags it | 11 | built |
| fault_kit_netlist | fault | one output of the kit-cell alternative inverted: its netlist check fails | 11 | built |
| fault_minimiser | fault | a damaged cover: the verifier finds the differing row | 11 | built |
| fault_figure_regress | fault | a met figure moved past its target: the figures audit fails | 11 | built |
| fault_row_evidence | fault | a built cell's MACRO removed from the LEF: its row returns to the not-met table | 11 | built |
| fault_one_corner_arc | fault | one arc's slow-corner fall delay at +10.5 % and at -10.5 %, the other corners exact: the table check fails | 11 | built |
| fault_one_figure_past | fault | one figure of the list just past its target, the rest met: it alone moves to the not-met table | 11 | built |
