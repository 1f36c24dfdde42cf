# Crossing sweep table

Written by `signoff run` of the crossing configuration in the
`bash .ci/run` of commit b03e202 on a fresh clone, 2026-12-25, where the
sweep still ran in CI as signoff/crossings.toml (2043 s on 8 cores, SIGNOFF
PASS). It now runs as `make crossings` (sweeps/crossings.toml). The table is
copied unchanged from the run's spec/table.md. The core and the bias are
extracted, and the sources, the Q word, R1 and the arrays are schematics.
Every row that gates holds at all 60 crossings, and the stretch row for the
ratio target is missed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| centre frequency after both production trims | at least 96, at most 104 | 101.55 | kHz | ff_hi_85c_1v98 | 98.784 | 101.55 | met on the schematic |
| quality factor after both production trims | at least 3, at most 5.5 | 3.9316 |  | sf_hi_85c_1v62 | 3.9316 | 4.073 | met on the schematic |
| from the supply crossing 90% of vdd until the supply current settles at its forced-on value | at most 50 | 35.911 | us | sf_lo_m40c_1v62 ramp_us=1000 | 0 | 35.911 | met on the schematic |
| OUTPB over OUTPA small-signal current gain at 1 kHz, each output held at its operating voltage | at least 1.98, at most 2.02 | 1.9826 |  | ff_hi_m40c_1v62 | 1.9826 | 2.0151 | met on the schematic |
| OUTPB over OUTPA, outputs held, design target of 2 within 0.3% | at least 1.994, at most 2.006 | 1.9826 |  | ff_hi_m40c_1v62 | 1.9826 | 2.0151 | missed on the schematic (stretch) |
| quality factor after both trims, design target | at least 3.6, at most 4.4 | 4.073 |  | ss_lo_85c_1v62 | 3.9316 | 4.073 | met on the schematic (stretch) |
