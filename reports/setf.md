## SET filter width (zapla_setf)

`zapla_setf` as shipped (delay inverters L 0.3 um, keeper L 0.5 um), extracted (klayout-pex 2.5D RC), 10 fF on Y. A pulse of width w (50 %-50 %, 20 ps edges) is *filtered* when Y stays within 10% of VDD of its rail; bisection to 5 ps gives the widest filtered pulse, and a pulse 1.5 x that wide must reach the other rail (within 10%). Positive: A low-high-low; negative: A high-low-high. Written by `python -m zapla.char.setf_bench`.

| corner | polarity | widest filtered pulse ps | narrowest passing ps | 1.5 x passes |
|---|---|---|---|---|
| typ_1p20V_25C | positive | 230.0 | 233.8 | yes (345.0 ps) |
| typ_1p20V_25C | negative | 297.5 | 301.2 | yes (446.2 ps) |
| slow_1p08V_125C | positive | 368.8 | 372.5 | yes (553.1 ps) |
| slow_1p08V_125C | negative | 436.2 | 440.0 | yes (654.4 ps) |

Filter width (the narrower polarity): typ_1p20V_25C 230 ps; slow_1p08V_125C 369 ps.
