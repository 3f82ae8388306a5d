# Driver column sign-off

Written by `make drvcol` (zapla.pla.column). Slices of 16 and of 17 product lines: the AND plane (3 inputs, pins on top), the driver column (zapla.cells.column: pair tiles between tap rows level with the AND plane's; 17 lines cross a tap row and end in the one-line tile) and the OR plane (2 outputs), every product line told apart by its crosspoints. Kit DRC (`--no_density`) and kit LVS (deep) against the netlist written from the slice's personality and the tiles' schematics (schematics/zapla_drv*.cdl); klayout-pex (2.5D, C only) of the 16-line slices; the XOR of every tile against the kit's standard cells.

| slice | DRC | LVS | extraction |
|---|---|---|---|
| condeval_16 | 0 items | match | 222 devices of 222 |
| condeval_17 | 0 items | match | - |
| blair_16 | 0 items | match | 142 devices of 142 |
| blair_17 | 0 items | match | - |

| tile | size um | um2 per product line | equal kit cells |
|---|---|---|---|
| zapla_drv | 17.16 x 1.68 | 14.414 | none |
| zapla_drv_1 | - | - | none |
| zapla_drv_blair | 11.66 x 1.68 | 9.794 | none |
| zapla_drv_blair_1 | - | - | none |
| zapla_drv_blair_tap | - | - | none |
| zapla_drv_tap | - | - | none |

Run time: 147 s on 3 workers.
