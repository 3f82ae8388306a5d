# Hardening cells: zapla_dff, zapla_maj3, zapla_setf, zapla_tmrdff

## Circuits (schematics in schematics/, written independently of the layout)
- `zapla_dff`: positive-edge static master-slave flop of clocked inverters (clkb from a local
  inverter). Both latches hold through clocked feedback inverters, so every storage node is driven
  in both clock phases: a strike must overpower a driver, never only discharge a floating node.
- `zapla_maj3`: self-dual mirror gate `yb = !maj(A,B,C)` plus an output inverter (12 devices; the
  kit's cheapest equivalent is nand2(nand2(a,b), o21ai(a,b,c)), 23.59 um2).
- `zapla_setf`: delay-and-guard-gate filter. Two long-channel inverters (L 0.30) delay A to Ad; an
  inverting C-element (guard gate) drives gb only while A and Ad agree; an output inverter and a
  weak keeper (L 0.50) hold Y meanwhile. A pulse on A narrower than the delay never reaches Y. The
  drawing function's `ld` sets the delay channel length (filter width).
- `zapla_tmrdff`: D -> setf -> three dff copies -> maj3 -> Q. The filter in front keeps a transient
  on D from being captured by all three copies at one edge; the voter masks an upset in one copy.

## Why the TMR register resets synchronously (and zapla_dffr stays outside it)
A state machine does need a known start, but zapla gives it one synchronously, through the
personality: `rst` is one more PLA input whose term sends every state to IDLE
(`tests/cases/block_fsm.pla`, `flow/block.v`). An asynchronous reset would be the one net that
reaches all three copies of every `zapla_tmrdff` without passing the SET filter or the voter: a
single transient on it clears all three copies at once, which is the common-mode upset TMR exists to
exclude. A synchronous reset reaches the copies only through the PLA and the SET filter in front of
them, costs no extra device in the flop, and keeps `zapla_dff` at 7.20 um (the kit's `dfrbp_1` with
its reset is 52.62 um2 against our 36.29). A user who needs power-on reset before the first clock
edge should hold `rst` through one edge. `zapla_dffr` (asynchronous active-low reset,
promised in specification 3.5, not drawn yet) is for a block's registers outside the TMR path.

## zapla_tmrdff floorplan (zapla/cells/tmr.py)
`[maj3][dff 0][setf][dff 1][fill_4][dff 2]`, one 5.04 um row cell, flattened, with only its own
pins (CLK, D, Q on Metal1; VDD, VSS rails).
- The copies are apart by a whole cell (setf) and by a filler: the Activ gap between neighbouring
  copies is measured on the layout (`tmr.spacing`, reports/cells.md, reports/seu.md).
- CLK is zapla_dff's own Metal2 line at y 3.36, joined straight across the filter and the filler.
  The voter sits at the row end because its A and B pins lie above and below the gap (poly bars
  over and under its stack), where no CLK line may pass.
- df, q0, q1, q2 run on Metal2 tracks where zapla_dff has none (y 0.42 below its clkb line; 3.78,
  4.20, 4.62 above its CLK line); a pin reaches its track through Via1, a 0.24 x 0.61 Metal2 pad
  (Mn.d), Via2 and a Metal3 riser, or through Metal2 straight on when it is too close to the
  track for two Via2. The generator refuses two nets that would meet on one track, and pads that
  would come within Mn.b of a cell's own Metal2.
- Area 32.16 x 5.04 = 162.09 um2 with voter and filter, against 181.44 um2 for the kit's
  3 x sg13g2_dfrbp_1 + MAJ3 (170.55 with dfrbpq_1).
- The next area step, tried and not landed (2026-12-16): `[dff 0][maj3][dff 1][setf][dff 2]`
  needs no filler, 30.24 um (152.41 um2, -6 %), with the copies further apart (4.39 and 5.35 um,
  against 5.35 and 2.47). It drew DRC-clean with the CLK line over the voter, but LVS found df
  shorted to a q net: with the voter inside, df's track (3.78) runs over it, and the landing of
  its A pin (high, like the track) has nowhere to go: every y above the CLK line is within Mn.b
  of df's or q2's track. It needs the voter's A pin reachable between y 0.94 and 3.26 (a redrawn
  zapla_maj3), then zapla_tmrdff's full characterisation, the SEU report and the macros again.

## Characterisation of the flops (zapla/char/seqbench.py)
CLK->Q 7 x 7 (CLK slew x load) like the combinational tables; setup and hold 2 x 2 (CLK slew x D
slew at 0.0966 and 1.263 ns) by bisection to 10 ps: setup is the least D-before-CLK time with which
Q still takes the new value within 1.10 x the long-settled CLK->Q delay; hold the least D-after-CLK
time with which Q keeps the old value (never crossing 50 %). Leakage per stored state is the
supply current averaged over 300-400 ns: the clocked inverters' series nodes settle through leakage
alone, and a single time point carried the integration's ringing (+-20 nA with CLK parked high).
The functional check clocks a bit pattern through and toggles D once in each clock phase without an
edge. zapla_tmrdff (90 devices, 3745 R and C) is characterised on a smaller grid (seqbench.GRIDS:
CLK->Q 3 x 3, constraints at one point); its filter moves the sampling window before the edge
(setup 0.51 ns, hold -0.43 ns at tt). Like every cell's, its tables live in committed records
(lib/char/, written by make char-full); make test takes them while their key is the rebuilt cell's
and re-simulates CLK->Q at one point off the grid and one setup point at typ and slow against them
(zapla/char/verify.py).
