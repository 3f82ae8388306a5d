# The block flow (specification 13)

`make block` takes a small control block from Verilog to a signed-off layout on zapla cells and a
zapla PLA macro. Numbers are in `reports/block.md`, written by the flow itself.

## The design (`flow/block.v`)

A scrub sequencer: on `start` it requests the bus, waits for `ack` (with a timeout), walks an
address counter through 16 words, counts `err` and ends in DONE or FAULT.

- **Next-state and output logic: the PLA macro** `zapla_block_fsm`, built by `zapla build` from
  `tests/cases/block_fsm.pla` (written directly as a PLA, not generated: 9 inputs, 7 outputs, 11 terms) with TMR outputs.
  Its zapla_tmrdff (one per output, clocked by the block clock) are the **state register**:
  OUT0-2 are the state and feed back to IN0-2; req/busy/done/fault leave the macro registered.
- Glue in the rows: address and timeout counters (zapla_dff by `dfflibmap`, logic by `abc` from
  zapla_inv_1 and zapla_condeval), the error count as two zapla_tmrdff, zapla_setf on the
  asynchronous inputs, zapla_inbuf on rst, zapla_maj3 as an AND with one input tied low,
  zapla_buf_2 / zapla_inv_2 driving the outputs, tie cells for a constant id.
- A replica lane of the PLA's dynamic cells (zapla_dlychain, zapla_condeval, zapla_pdrv,
  zapla_pdrv_blair, zapla_outbuf, zapla_ifc) on `rep[2:0]`, so that every row cell is placed and
  routed at least once. These cells have no Liberty: STA does not time that lane.

## The flow (`flow/run_block.py`, `flow/block.tcl`)

1. Macro: `zapla build` into `build/block/pla/` (GDS, CDL, LEF, Verilog). Its Liberty comes from
   `zapla build --char` (extraction, the 512-row truth table at tt and ss: 42 min on 4 cores), so it is committed
   as `flow/zapla_block_fsm_<corner>.lib` with the personality's sha256 in the first line. A
   personality that no longer matches is refused before anything runs; after changing it, run
   `.venv/bin/python flow/run_block.py --char` and commit the two Liberty files.
   The macro's copies of our cells must equal `build/gds/` (`make cells`): the merge reads both.
2. Yosys (`flow/synth.ys`): the macro read as a black box from its Verilog.
3. OpenROAD: die sized from Yosys' area; the macro at a fixed place with its lower VDD rail on a
   VDD row boundary, so the end taps of the rows left of it abut its VDD and VSS rails (that is its
   supply); rows under it cut with no halo; PDN, placement, CTS, `repair_timing -hold`, fillers,
   `global_connect` again (CTS and repair add cells), routing on Metal2-Metal5; DEF, netlists,
   then `extract_parasitics` and SPEF (after the DEF: KIT.md).
4. Merge: the kit flow's `def2stream.py` under KLayout with a tech from `generate_klayout_tech.py`.
5. Kit DRC (`--no_density`) and kit LVS (`--run_mode=deep`) side by side. The LVS netlist is the
   routed Verilog with each cell's independently written schematic and the macro's CDL; taps and fillers
   (no devices) are left out. zapla_tmrdff is drawn flat, so its schematic (setf, three dff, maj3)
   is written flat: deep LVS pairs a schematic subckt with a layout cell of the same name, and
   zapla_dff is one.
6. OpenSTA per corner (typ 1.20 V 25 C, slow 1.08 V 125 C) with our Liberty, the macro's, the
   routed netlist, the SPEF and `flow/block.sdc`. One RC extraction serves both corners.

## Measured pitfalls

- The macro's Liberty holds every input a quarter of its 5 ns bench period (1.25 ns) after CLK
  rises: a margin its truth-table run proves, not a minimum. The state fed back from the macro's
  own outputs misses it by about 1 ns; `repair_timing -hold` with zapla_buf_1 only took 114
  buffers, with zapla_setf allowed (its delay line is the library's longest delay per area)
  26 more zapla_setf (29 placed, 3 of them instanced in the netlist itself). Once zapla_nand2_1/nor2_1 made the glue
  faster, one `repair_timing -hold` stopped 0.32 ns short (RSZ-0064, whatever -max_passes or
  -max_buffer_percent); a second estimate-and-repair pass closes it (10 + 4 hold buffers).
- The macro LEF must name, for a Metal1 pin, the Metal2/Metal3 joined to it through the macro's
  own vias: its CLK line on Metal2 lies over the CLK pin, and as OBS it gave two Metal2 shorts
  the router could not remove (27 stubborn-tile iterations, 5 min).
- KLayout reads LEF `FOREIGN name x y` as the LEF origin in the GDS cell's coordinates: with the
  sign the other way the merged macro landed 41 um low, and DRC showed 484 items.
- `check_antennas` uses the gate and diffusion areas lef/zapla.lef gives each signal pin (flooded from the drawing by `zapla.views.lef._antenna`, gate areas checked against the schematics); the routed block has 0 violations, and with the gate areas cut 10000-fold the same routing has 141 (tests/test_block.py).
