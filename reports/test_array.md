# PLA test array (specification 4.1)

`tests/cases/test_array_4x6x3.pla` (4 inputs, 6 product terms, 3 outputs; '1', '0' and '-' mixed) tiled by `zapla.pla.tiler` with its input buffers, drivers, delay chain, OR plane, output buffers, taps and supplies (docs/array.md, Floorplan). Kit DRC (`--no_density`) on the whole array; kit LVS (deep mode) against a netlist written from the personality and the cells' independently written schematics. Written by `make testarray`.

| driver | size um | area um2 | band rows x slots | DRC | LVS |
|---|---|---|---|---|---|
| condeval | 47.52 x 21.62 | 1027.38 | 2 x 4 | 0 items | match |
| blair | 34.08 x 21.2 | 722.5 | 2 x 4 | 0 items | match |

Generation of both layouts and netlists: 3.4 s.
