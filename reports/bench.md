# zapla benchmarks

Written by `make bench` (flow/bench.py); the figures list (reports/figures.md) reads reports/bench.json. Measured on Intel(R) Xeon(R) Processor, 8 cores, one run; nothing else ran beside it.

| benchmark | measured |
|---|---|
| `zapla build` of ess6x6_38.pla with TMR (GDS, CDL, LEF, Verilog, PNG) | 4.1 s wall, 4.09 s CPU |
| minimiser, 10 inputs 4 outputs | cmp5 0.118 s, rand10x4s1 0.068 s CPU |
| characterisation, zapla_inv_1 7 x 7 at typ | 0.161 s ngspice CPU per point (49 points, 7.89 s) |
| `flow/run_block.py` on 2 CPUs | 1.76 min wall |
