# PLA test array (specification 4.1)

`tests/cases/test_array_4x6x3.pla` (4 inputs, 6 product terms, 3 outputs; '1', '0' and '-' mixed) tiled by `zapla.pla.tiler` with its input buffers, drivers, delay chain, OR plane, output buffers, taps and supplies (docs/array.md, Floorplan). Kit DRC (`--no_density`) on the whole array; kit LVS (deep mode) against a netlist written from the personality and the cells' independently written schematics. Written by `make testarray`.

| driver | size um | area um2 | driver column um (um2 per line) | DRC | LVS |
|---|---|---|---|---|---|
| condeval | 31.2 x 20.36 | 635.23 | 17.16 (14.414) | 0 items | match |
| blair | 24.0 x 19.52 | 468.48 | 11.66 (9.794) | 0 items | match |

Generation of both layouts and netlists: 2.8 s.
