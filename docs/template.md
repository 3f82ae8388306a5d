# The zapla row template (SG13G2)

All numbers in um, in cell coordinates: x = 0 is the cell's left side, y = 0 the centre of the VSS
rail, y = 5.04 the centre of the VDD rail. The code that holds them is `zapla/tech.py`; rule values
are the kit deck's (`sg13g2_tech_default.json`, `docs/*_rules.md` beside `run_drc.py`).

## Row and tracks
| item | value | set by |
|---|---|---|
| site | 0.48 x 5.04 | vertical (Metal2) track pitch; 12 horizontal tracks |
| horizontal tracks | y = 0.42 k, k = 0..12 | 0.42 pitch; rails on tracks 0 and 12 |
| cell width | a whole number of sites | placement on the site grid (checked: `DesignError`) |
| prBoundary (189/4) | 0..W x 0..5.04 | |
| grid | 0.005 | manufacturing grid; every edge is checked on it |

## Rails and rail tie strips
| item | y | set by |
|---|---|---|
| VSS rail, Metal1 (pin 8/2, label 8/25) | -0.22..0.22 (0.44 wide) | half in each row; OpenROAD follow-pins of 0.44 |
| VDD rail, Metal1 (pin 8/2, label 8/25) | 4.82..5.26 | same |
| ptap strip, Activ under VSS, full cell width | -0.15..0.15 | Cnt.a 0.16 + 2 x Cnt.c 0.07 = 0.30 |
| its pSD | -0.18..0.18, 0.03 past both cell sides | pSD.c1 0.03 (also at a row's open end); height 0.36 >= pSD.a 0.31 |
| ntap strip, Activ under VDD, no pSD | 4.89..5.19 | as the ptap strip |
| strip Cont | one per site, at x = 0.24 + 0.48 k | Cnt.b: 0.32 apart across any abutment |

Every row cell carries both strips, so every cell is tapped by itself, as the kit's are: each
transistor lies within 1.9 um of a tie, far inside LU.a / LU.b (20 um).

## Wells and implants
| edge | y / x | set by |
|---|---|---|
| NWell lower edge | 2.31 | >= NMOS Activ top 1.46 + NW.d 0.31 = 1.77 and >= tap ptap top 1.86 + NW.f 0.24 = 2.10; <= PMOS Activ bottom 2.74 - NW.c 0.31 = 2.43 |
| NWell upper edge | 5.43 (0.39 above the cell) | ntap strip top 5.19 + NW.e 0.24 |
| NWell past the cell sides | 0.24 | NW.e 0.24 round the ntap strip, which reaches the sides |
| PMOS pSD | 2.31..4.86, x 0..W | lower edge with the NWell; upper edge: ntap Cont 4.96 - Cnt.g1 0.09 = 4.87 and ntap Activ 4.89 - pSD.d1 0.03 |
| nSD | not drawn | N+ is the default where pSD is absent |

A mirrored row above shares the VDD rail, ntap strip and NWell (same net, NWell overlaps merge);
a mirrored row below shares the VSS rail, ptap strip and its pSD. Alternate rows mirror about
their shared rail; the abutment array of `make drc` proves it.

## Where transistors may lie
| zone | y | set by |
|---|---|---|
| NMOS Activ | 0.48..1.46, top-aligned at 1.46 (W <= 0.98) | bottom: ptap pSD 0.18 + pSD.j 0.30 (pSD to NFET gate), also >= strip Activ 0.15 + Act.b 0.21; top: low lane 1.68 - Cont 0.08 - Cnt.e 0.14 |
| gap | 1.46..2.74 | holds the two lanes; NWell edge 2.31 is >= 1.46 + NW.d 0.31 and <= 2.74 - NW.c 0.31; pSD edge 2.31 is >= 1.46 + pSD.j 0.30 and <= 2.74 - pSD.i 0.30 |
| PMOS Activ | 2.74..4.56, bottom-aligned at 2.74 (W <= 1.82) | bottom: high lane 2.52 + 0.08 + Cnt.e 0.14; top: pSD 4.86 - pSD.i 0.30 (pSD round PFET gate), and ntap Activ 4.89 - Act.b 0.21 = 4.68 |
| NMOS Cont | top <= 1.32 | low-lane bar bottom 1.55 - M1.b 0.18 - M1.c1 0.05, so a source strap under a lane bar keeps M1.b |
| PMOS Cont | bottom >= 2.88 | high-lane bar top 2.65 + M1.b 0.18 + M1.c1 0.05 |
| transistor Activ to the cell side | >= 0.18 | pSD.c 0.18 (PMOS pSD ends at the side); >= Act.b / 2 |
| PFET gate to the cell side | >= 0.30 | pSD.i 0.30 |
| GatPoly / Metal1 (not rails) to the side | >= 0.09 | Gat.b / 2, M1.b / 2 |

Devices hug the gap: NMOS Activ is top-aligned, PMOS Activ bottom-aligned, so drain straps and
gate poly, the switched capacitance, are as short as the lanes allow; the long straps are the
supply ones, which switch nothing. A switching drain column carries at most two Cont rows, next to
the gap (about 10 ohm on salicided Activ), which halves its strap again. Poly end caps: Gat.c 0.18
past Activ.

## Lanes and pins
Poly contacts (Cont on a 0.30 GatPoly pad, Cnt.d 0.07) sit on two lanes in the gap:
| lane | y | needs |
|---|---|---|
| low, track 4 | 1.68 | NMOS Activ top <= 1.68 - 0.08 - Cnt.e 0.14 = 1.46 |
| high, track 6 | 2.52 | PMOS Activ bottom >= 2.52 + 0.08 + Cnt.e 0.14 = 2.74 |

The lanes are two tracks apart because pads on neighbouring tracks would be 0.12 apart, under
Gat.b 0.18. Inputs are Metal1 bars 0.26 tall on a lane (Cont with the M1.c1 0.05 end cap above and
below; area >= M1.d 0.09); outputs are the vertical drain strap joining NMOS and PMOS drains. All
pins are Metal1 (`Metal1.pin` 8/2 with a `Metal1.text` 8/25 label); Metal1 inside cells keeps
M1.b 0.18 (M1.e 0.22 next to the rails).

## Exceptions: a third gap track and internal Metal2 (zapla_dff)
`zapla_dff` (zapla/cells/seq.py) needs more gap wiring than two lanes give:
| item | value | set by |
|---|---|---|
| MID track, Metal1 0.16 wide, no pads | y 2.10 (2.02..2.18) | 0.21 from a low-lane bar (top 1.81) and a high-lane bar (bottom 2.39), >= M1.b 0.18 |
| clkb line, Metal2 0.20 wide | y 0.84 (track 2), stubs up to Via1 on the lanes | Mn.a 0.20; stubs of different nets 0.41 apart centre to centre (Mn.b 0.21) |
| CLK line, Metal2 0.20 wide | y 3.36 (track 8), stubs down to Via1 on the lanes | same |
| Via1 on a lane | Metal1 pad 0.29 along the lane x 0.26 | V1.a 0.19, V1.c1 0.05 on the two lane-wise sides, V1.c 0.01 across |
| Metal2 past a stub's Via1 | 0.05 at the stub's end, 0.005 at its sides | Vn.c1 / Mn.c |

Internal Metal2 is allowed in zapla_dff and in zapla_tmrdff, which is built from it (zapla_tmrdff
also uses Metal3 risers; see docs/hardening.md). Their pins stay Metal1 (CLK, D on lanes, Q a drain
strap). zapla_dff's Metal2 stays 0.28 um inside the cell sides. The LEF writer
(zapla/views/lef.py) writes their Metal2 and Metal3 as OBS, so a router keeps off them.
