# Crossing sweep table

Written by `make crossings` (sweeps/crossings.toml) on commit
b7488ac, SIGNOFF PASS, 379 s of the sign-off's spec check on 8
cores. The table is copied unchanged from the run's spec/table.md. The core
and the bias are extracted, and the sources, R1 with the Q word and the
arrays are schematics. Every row holds at all 60 crossings, the stretch rows
too.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| centre frequency after both production trims | at least 96, at most 104 | 101.36 | kHz | sf_hi_m40c_1v98 | 98.685 | 101.36 | met on the schematic |
| quality factor after both production trims | at least 3, at most 5.5 | 3.9132 |  | tt_typ_m40c_1v62 | 3.9132 | 4.0835 | met on the schematic |
| from the supply crossing 90% of vdd until the supply current settles at its forced-on value | at most 50 | 36.073 | us | sf_lo_m40c_1v62 ramp_us=1000 | 0 | 36.073 | met on the schematic |
| OUTPB over OUTPA small-signal current gain at 1 kHz, each output held at its operating voltage | at least 1.98, at most 2.02 | 1.9972 |  | fs_hi_m40c_1v62 | 1.9972 | 1.9991 | met on the schematic |
| OUTPB over OUTPA, outputs held, design target of 2 within 0.3% | at least 1.994, at most 2.006 | 1.9972 |  | fs_hi_m40c_1v62 | 1.9972 | 1.9991 | met on the schematic (stretch) |
| quality factor after both trims, design target | at least 3.6, at most 4.4 | 3.9132 |  | tt_typ_m40c_1v62 | 3.9132 | 4.0835 | met on the schematic (stretch) |
